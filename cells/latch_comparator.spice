.subckt latch_comparator cmp_p cmp_n cmp_clk cmp_q vdd vss

* FAIL SKEW
* cmp_clk kicks both held inputs up as the comparator fires, cmp_n through about
* 2.7 fF more than cmp_p, so equal held levels decide fail. The skew is 1.5 mV at
* tt and 1.6 mV at ff, 85 C and 1.08 V, about six offset sigmas, and sits near the
* middle of a good part's 3.3 mV held difference there.
xkickp cmp_clk cmp_p cap_cmim w=3u l=2.2u
xkickn cmp_clk cmp_n cap_cmim w=3u l=2.8u

* CLOCK PHASES
* On the rising edge the preamplifier tail and drain resets switch first, the
* drain equaliser one stage later and the latch tail last.
xckn clock_b cmp_clk vss vss sg13_lv_nmos w=1u l=0.13u
xckp clock_b cmp_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1n clock_delayed clock_b vss vss sg13_lv_nmos w=1u l=0.13u
xd1p clock_delayed clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2n equalise clock_delayed vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2p equalise clock_delayed vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3n latch_enable equalise vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3p latch_enable equalise vdd vdd sg13_lv_pmos w=1u l=0.13u

* PREAMPLIFIER
* Both drains integrate up from vss until the latch inputs turn on. The tail is
* a weak switch, which keeps the input pair near moderate inversion.
xtail tail clock_b vdd vdd sg13_lv_pmos w=4u l=2u          $ current limit, about 1.3 pC a decision at tt
xinp drain_p cmp_p tail vdd sg13_lv_pmos w=128u l=2u ng=32  $ 256 um2, 0.19 mV Vt sigma for the pair
xinn drain_n cmp_n tail vdd sg13_lv_pmos w=128u l=2u ng=32
xrdp drain_p clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdn drain_n clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xeq drain_p equalise drain_n vss sg13_lv_nmos w=2u l=0.13u  $ opens after the resets and cancels their injection mismatch

* LATCH
* A StrongARM on the preamplifier drains, so its own offset is divided by the
* preamplifier gain up to the latch input threshold.
xlt latch_tail latch_enable vss vss sg13_lv_nmos w=2u l=0.13u
xsip side_p drain_p latch_tail vss sg13_lv_nmos w=8u l=2u ng=2  $ 2 um long, so the fixed 2 nm L spread stays small
xsin side_n drain_n latch_tail vss sg13_lv_nmos w=8u l=2u ng=2
xlnp latch_p latch_n side_p vss sg13_lv_nmos w=2u l=0.5u
xlnn latch_n latch_p side_n vss sg13_lv_nmos w=2u l=0.5u
xlpp latch_p latch_n vdd vdd sg13_lv_pmos w=4u l=0.5u
xlpn latch_n latch_p vdd vdd sg13_lv_pmos w=4u l=0.5u
xpsp side_p clock_delayed vdd vdd sg13_lv_pmos w=1u l=0.13u
xpsn side_n clock_delayed vdd vdd sg13_lv_pmos w=1u l=0.13u
xplp latch_p clock_delayed vdd vdd sg13_lv_pmos w=1u l=0.13u
xpln latch_n clock_delayed vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT LATCH
* Inverters give both latch nodes the same load whatever state the NOR pair
* holds. clock_b clears cmp_q to fail while cmp_clk is low, so the latch has
* one state at power-up and in every operating point. The sequencer reads
* cmp_q while cmp_clk is still high.
xisn set latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xisp set latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xirn reset latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xirp reset latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xqn1 cmp_q reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn2 cmp_q cmp_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn3 cmp_q clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xqp3 clear_stack clock_b vdd vdd sg13_lv_pmos w=3u l=0.13u   $ three stacked PMOS at 6x
xqp1 q_stack reset clear_stack vdd sg13_lv_pmos w=3u l=0.13u
xqp2 cmp_q cmp_q_b q_stack vdd sg13_lv_pmos w=3u l=0.13u
xqbn1 cmp_q_b set vss vss sg13_lv_nmos w=0.5u l=0.13u
xqbn2 cmp_q_b cmp_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqbp1 qb_stack set vdd vdd sg13_lv_pmos w=2u l=0.13u        $ stacked PMOS at 4x for a balanced NOR
xqbp2 cmp_q_b cmp_q qb_stack vdd sg13_lv_pmos w=2u l=0.13u
.ends latch_comparator
