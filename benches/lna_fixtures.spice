* Bench fixtures of itabi-lna: bondwire, pad, mixer-like load; never part of the IP

* BONDWIRE
* 1 mm of 25 um gold wire: about 1 nH, with 0.3 ohm of skin-effect loss at 5.8 GHz
.subckt bondwire a b
lbw a m 1n
rbw m b 0.3
.ends bondwire

* RF PAD
* 80 um pad on TopMetal2 over substrate, about 50 fF, with the kit's ESD diode pair
.subckt rf_pad pad vdd vss
cpad pad vss 50f
xdp vdd pad vss diodevdd_2kv
xdn vdd pad vss diodevss_2kv
.ends rf_pad

* MIXER-LIKE LOAD
* Input of a single-balanced mixer's transconductor: AC-coupled gate biased at about 0.5 V through rppd
.subckt mixer_load in vdd vss
xcac in g cap_cmim w=20u l=20u
xrb vbias g vss rppd w=0.5u l=40u b=0
xrt vdd vbias vss rppd w=0.5u l=28u b=0
xrbot vbias vss vss rppd w=0.5u l=20u b=0
xgm d g vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrd vdd d vss rppd w=2u l=2u b=0
.ends mixer_load

* SELF-TEST CONTROLS AT REST
* The holds track and the comparator stays reset, so det_out and the RF outputs carry their real load.
* Each line comes through 1 kohm, as from a driver.
.subckt holds_tracking trk_zero trk_zero_b trk_high trk_high_b trk_low trk_low_b share share_b cmp_clk
+ vddd vss
rtz vddd trk_zero 1k
rtzb trk_zero_b vss 1k
rth vddd trk_high 1k
rthb trk_high_b vss 1k
rtl vddd trk_low 1k
rtlb trk_low_b vss 1k
rsh share vss 1k
rshb vddd share_b 1k
rclk cmp_clk vss 1k
.ends holds_tracking

* TESTER DC CHANNEL
* A tester's DC channel on a test pad, cable and pin electronics together.
.subckt tester_dc pin vss
ctester pin vss 50p
rtester pin vss 1meg
.ends tester_dc
