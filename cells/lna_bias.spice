.subckt lna_bias iref vg1 vg2 rd rd_sense vdd vss

* IREF MIRRORS
* Unit n is w=2u l=1u at 10 uA, the unit that the detector also mirrors from the iref node.
xn0a iref iref vss vss sg13_lv_nmos w=2u l=1u   $ iref diode, five units for 50 uA
xn0b iref iref vss vss sg13_lv_nmos w=2u l=1u
xn0c iref iref vss vss sg13_lv_nmos w=2u l=1u
xn0d iref iref vss vss sg13_lv_nmos w=2u l=1u
xn0e iref iref vss vss sg13_lv_nmos w=2u l=1u
xn1a n1d iref vss vss sg13_lv_nmos w=2u l=1u    $ 50 uA into the PMOS diode
xn1b n1d iref vss vss sg13_lv_nmos w=2u l=1u
xn1c n1d iref vss vss sg13_lv_nmos w=2u l=1u
xn1d n1d iref vss vss sg13_lv_nmos w=2u l=1u
xn1e n1d iref vss vss sg13_lv_nmos w=2u l=1u

* CASCODE OF THE 50 UA COPY
* Without it the copy's drain sits 0.5 V above the diode's and the core current reads 12 % high at ff_cold.
* The bias stack is two units at 10 uA, so the cascode's source lands on the iref diode's own voltage.
xn1ca pd vcas n1d vss sg13_lv_nmos w=2u l=1u
xn1cb pd vcas n1d vss sg13_lv_nmos w=2u l=1u
xn1cc pd vcas n1d vss sg13_lv_nmos w=2u l=1u
xn1cd pd vcas n1d vss sg13_lv_nmos w=2u l=1u
xn1ce pd vcas n1d vss sg13_lv_nmos w=2u l=1u
xncas vcas vcas ncas vss sg13_lv_nmos w=2u l=1u   $ upper diode of the stack
xncab ncas ncas vss vss sg13_lv_nmos w=2u l=1u    $ lower diode of the stack
xpcas vcas pd vdd vdd sg13_lv_pmos w=12.8u l=1u ng=2   $ one fifth of the PMOS diode, 10 uA

* START-UP
* The PMOS diode and the cascode stack also balance at zero current, with pd at vdd and vcas at
* vss, and the replica then never draws. xsup pulls pd down until the stack has a gate voltage,
* and the stack then holds the start-up gate low. Only the pull-up's 1 to 2.6 uA remains.
xsul startup vss vdd vdd sg13_lv_pmos w=0.5u l=10u    $ weak pull-up
xsus startup vcas vss vss sg13_lv_nmos w=1u l=0.5u    $ on once vcas passes a Vt
xsup pd startup vss vss sg13_lv_nmos w=1u l=0.5u      $ start-up sink on the PMOS diode

* PMOS COPY INTO THE REPLICA
* Seven units into six replica fingers, so each replica finger and each core finger carries 58.3 uA.
* Wide for 0.22 V of Vsd, and 1 um long so that the copies at 0.22 V match the diode at 0.5 V.
* Every unit is drawn as two halves, so that the diode's halves can sit crossed about the centroid.
xp0a pd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4    $ diode, 50 uA in two halves
xp0b pd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1a rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4     $ 14 halves, 7 x 50 uA into rd
xp1b rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1c rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1d rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1e rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1f rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1g rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1h rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1i rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1j rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1k rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1l rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1m rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xp1n rd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* REPLICA HALF-STACK, 6/58 OF ONE CORE HALF
* Three two-finger instances of each core device, drawn as those of lna_core.
xm2ra rd vg2 src2r vss sg13_lv_nmos w=4u l=0.13u ng=2    $ M2 instances
xm2rb rd vg2 src2r vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2rc rd vg2 src2r vss sg13_lv_nmos w=4u l=0.13u ng=2
xrl1 src2r d1r vss rppd w=20u l=0.75u b=0             $ 13.2 ohm, 58/6 x the 1.37 ohm DC resistance of L1
xm1ra d1r vg1o s1r vss sg13_lv_nmos w=8u l=0.13u ng=2    $ M1 instances
xm1rb d1r vg1o s1r vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1rc d1r vg1o s1r vss sg13_lv_nmos w=8u l=0.13u ng=2
xrls s1r vss vss rppd w=20u l=0.69u b=0               $ 12.5 ohm, 58/6 x the 1.30 ohm DC resistance of Ls

* TAP 0.22 V BELOW VDD
xrtap vdd tap vss rppd w=0.5u l=43u b=0              $ 22 kohm at 10 uA
xntap tap iref vss vss sg13_lv_nmos w=2u l=1u        $ one 10 uA unit

* OTA
* Symmetrical OTA, so that VG1 can sit below the input common mode at ff_cold.
xnt ts iref vss vss sg13_lv_nmos w=2u l=1u ng=1     $ tail, 2 units
xnt2 ts iref vss vss sg13_lv_nmos w=2u l=1u
xna1 pa rd_sense ts vss sg13_lv_nmos w=2u l=0.5u    $ input pair in halves, drawn ABBA
xnb1 pb tap ts vss sg13_lv_nmos w=2u l=0.5u
xnb2 pb tap ts vss sg13_lv_nmos w=2u l=0.5u
xna2 pa rd_sense ts vss sg13_lv_nmos w=2u l=0.5u
xpa pa pa vdd vdd sg13_lv_pmos w=2u l=0.5u
xpb pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u
xpa2 vg1o pa vdd vdd sg13_lv_pmos w=2u l=0.5u       $ sources into VG1 when rd rises
xpb2 px pb vdd vdd sg13_lv_pmos w=2u l=0.5u
xnx px px vss vss sg13_lv_nmos w=2u l=1u
xnx2 vg1o px vss vss sg13_lv_nmos w=2u l=1u

* LOOP COMPENSATION
* Miller capacitor across the replica stage splits the OTA output pole from the rd pole.
xcc vg1o rd cap_cmim w=26u l=26u                     $ 1 pF

* VG1 AND VG2 FILTERS
xrf1 vg1o vg1 vss rppd w=0.5u l=80u b=0               $ 42 kohm
xcf1 vg1 vss cap_cmim w=36u l=36u                     $ 2 pF
xrf2 vdd vg2 vss rppd w=0.5u l=40u b=0
xcf2 vg2 vss cap_cmim w=36u l=36u
.ends lna_bias
