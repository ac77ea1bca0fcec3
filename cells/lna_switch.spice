.subckt lna_switch d2p d2n outp outn gain_hi vddd vdd vss

* SHUNT
* Both M2 drains sit at the same DC level, so the shunt carries no current when on.
xrap d2p xa vss rppd w=8u l=1.8u b=0          $ 67 ohm, half of the shunt resistance, on each side for symmetry
* The PMOS stays in the plain model: in RF mode it stalls the start-up transient of the bias bench
* near vdd = 0.39 V, where its gate sits above its well.
xmsw xa gate xb vdd sg13_lv_pmos w=60u l=0.13u ng=24  $ Ron well below the rppd arms, so the step follows rppd
xran xb d2n vss rppd w=8u l=1.8u b=0

* OUTPUT DAMPING
* The drawn core has more gain than its schematic, and the high-gain output match alone leaves S22
* near -8 dB at ss. 742 ohm beside each L3 sets the output resistance at a small cost in gain step.
* The drains sit within a few mV of vdd through L3, so the resistors carry only microamps.
xrdp d2p vdd vss rppd w=1u l=2.6u b=0           $ 742 ohm
xrdn d2n vdd vss rppd w=1u l=2.6u b=0

* RE-MATCH
* The shunt pulls the drain resistance below 50 ohm, which the series C_out of the L-match cannot
* bring to the port. In the low-gain state each PMOS puts 0.6 pF beside C_out to cancel most of its
* reactance, and its Ron adds the missing series resistance. The cap blocks DC, so no current flows.
xmrp d2p gate ycp vdd sg13_lv_pmos w=40u l=0.13u ng=16   $ small, as its off capacitance detunes the high-gain match
xcrp ycp outp cap_cmim w=20u l=20u
xmrn d2n gate ycn vdd sg13_lv_pmos w=40u l=0.13u ng=16
xcrn ycn outn cap_cmim w=20u l=20u
* Hold each cap's inner node at the drain level while its PMOS is off. Left floating, it stops the
* operating point from converging and the whole-macro transient starts from a dead core.
xrhp d2p ycp vss rppd w=0.5u l=40u b=0        $ 21 kohm, far above the off PMOS reactance
xrhn d2n ycn vss rppd w=0.5u l=40u b=0

* DRIVER FROM VDDD TO VDD
* The switch gate must reach vdd to turn the PMOS devices off, whichever supply is higher, so the
* inverter on vddd feeds a cross-coupled shifter on vdd. Its NMOS pair overpowers the PMOS pair
* with 1.08 V on its gates against 1.32 V of vdd.
xpi nb gain_hi vddd vddd sg13_lv_pmos w=1u l=0.13u
xni nb gain_hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xns shift_b gain_hi vss vss sg13_lv_nmos w=2u l=0.13u
xnr shift nb vss vss sg13_lv_nmos w=2u l=0.13u
xps shift_b shift vdd vdd sg13_lv_pmos w=0.5u l=0.26u
xpr shift shift_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u
xpo gate shift_b vdd vdd sg13_lv_pmos w=2u l=0.13u    $ drives the three switch gates, about 95 fF
xno gate shift_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_switch
