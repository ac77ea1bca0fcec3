.subckt peak_detector rf_outp rf_outn det_hold det_out det_ref iref vdd vss

* INPUT COUPLING
xccp rf_outp gp cap_cmim w=14u l=14u          $ 0.29 pF, gate gets 0.92 of rf_out
xccn rf_outn gn cap_cmim w=14u l=14u
xrgp vb gp vss rppd w=0.5u l=40u b=0          $ 21 kohm, far above the coupling cap's 95 ohm
xrgn vb gn vss rppd w=0.5u l=40u b=0          $ and 6 ns with the gate node, so a kick from det_hold settles early

* FOLLOWERS AND HOLD NODE
* Near IC = 0.3 (gm/Id 22 /V) the level follows the square of the gate amplitude up to about 100 mV peak.
* Deeper in weak inversion it rises slower than that, and in strong inversion faster.
xfp vdd gp det_hold vss sg13_lv_nmos w=24u l=0.13u ng=8   $ 40 uA, 3 um fingers
xfn vdd gn det_hold vss sg13_lv_nmos w=24u l=0.13u ng=8
xsa det_hold iref vss vss sg13_lv_nmos w=2u l=1u          $ eight iref units, 80 uA
xsb det_hold iref vss vss sg13_lv_nmos w=2u l=1u          $ 5 ns tail into the 5 pF on det_hold
xsc det_hold iref vss vss sg13_lv_nmos w=2u l=1u
xsd det_hold iref vss vss sg13_lv_nmos w=2u l=1u
xse det_hold iref vss vss sg13_lv_nmos w=2u l=1u
xsf det_hold iref vss vss sg13_lv_nmos w=2u l=1u
xsg det_hold iref vss vss sg13_lv_nmos w=2u l=1u
xsh det_hold iref vss vss sg13_lv_nmos w=2u l=1u
xch det_hold vss cap_cmim w=26u l=26u          $ 1 pF, filters the 11.5 GHz ripple while the holds are open

* REPLICA
xfr vdd vb replica vss sg13_lv_nmos w=12u l=0.13u ng=4   $ follower fingers at the followers' current density
xra replica iref vss vss sg13_lv_nmos w=2u l=1u
xrb replica iref vss vss sg13_lv_nmos w=2u l=1u
xcr replica vss cap_cmim w=18u l=18u          $ 0.5 pF against RF that reaches vb

* GATE BIAS
* vb sits one follower Vgs above lift, so det_hold rests near lift (0.27 to 0.34 V).
xbn pb iref vss vss sg13_lv_nmos w=2u l=1u          $ one unit, 10 uA
xbp0 pb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2        $ wide, 100 mV above Vdsat at 1.08 V and -20 C
xbp1 vb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2        $ two copies, 20 uA into the stack
xbp2 vb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xbd vb vb lift vss sg13_lv_nmos w=12u l=0.13u ng=4       $ as the replica
xbl lift lift vss vss sg13_lv_nmos w=40u l=0.5u ng=4     $ near weak inversion, about 0.25 V
xcb vb vss cap_cmim w=26u l=26u               $ 1 pF on the stack's 5 kohm

* PAD DRIVERS
* A tester channel puts tens of picofarads on the pad, which must never load the hold node.
* Each pad gets a PMOS super source follower that settles 50 pF within 25 ns. The pad sits
* one PMOS Vgs (0.36 to 0.54 V) above the driver's input, and the tester reads every level
* against V0 of the same pin, so the shift and the driver's offset cancel.
xdi drive_x det_hold det_out vdd sg13_lv_pmos w=40u l=0.13u ng=8   $ well on vdd, so the pad carries no well
xdo det_out drive_x vss vss sg13_lv_nmos w=32u l=0.13u ng=8     $ shunt, Vgs near lift's, keeps xdi saturated at ff and 85 C
xdsa drive_x iref vss vss sg13_lv_nmos w=2u l=1u                 $ 20 uA through xdi
xdsb drive_x iref vss vss sg13_lv_nmos w=2u l=1u
xdpa det_out pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2           $ 60 uA, 40 uA of it to charge the pad
xdpb det_out pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xdpc det_out pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xdpd det_out pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xdpe det_out pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xdpf det_out pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2

xri replica_x replica det_ref vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ half of det_out's driver
xro det_ref replica_x vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xrs replica_x iref vss vss sg13_lv_nmos w=2u l=1u
xrpa det_ref pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xrpb det_ref pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xrpc det_ref pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
.ends peak_detector
