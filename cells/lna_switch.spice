.subckt lna_switch d2p d2n gain_hi vddd vdd vss

* SHUNT
* Both M2 drains sit at the same DC level, so the shunt carries no current when on.
xrap d2p xa vss rppd w=8u l=1.42u b=0         $ 55 ohm, half of the shunt resistance, on each side for symmetry
* The PMOS stays in the plain model: in RF mode it stalls the start-up transient of the bias bench
* near vdd = 0.39 V, where its gate sits above its well.
xmsw xa gate xb vdd sg13_lv_pmos w=60u l=0.13u ng=24  $ Ron well below the rppd arms, so the step follows rppd
xran xb d2n vss rppd w=8u l=1.42u b=0

* DRIVER ON VDDD
xpi nb gain_hi vddd vddd sg13_lv_pmos w=1u l=0.13u
xni nb gain_hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo gate nb vddd vddd sg13_lv_pmos w=2u l=0.13u    $ drives the switch gate, about 40 fF
xno gate nb vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_switch
