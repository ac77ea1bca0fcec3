.include lna_core.spice
.include lna_bias.spice
.include lna_switch.spice

.subckt lna_amp rf_inp rf_inn rf_outp rf_outn gain_hi iref rd rd_sense vdd vddd vss

* CORE AND ITS TEN INDUCTORS
xcore rf_inp rf_inn rf_outp rf_outn cinp cinn g1p g1n s1p s1n d1p d1n src2p src2n c2p c2n g2p g2n
+ d2p d2n vg1 vg2 vss lna_core
xlgp cinp g1p vss ind_q10 l=3n
xlgn cinn g1n vss ind_q10 l=3n
xlsp s1p vss vss ind_q10 l=1.8n
xlsn s1n vss vss ind_q10 l=1.8n
xl1p d1p src2p vss ind_q10 l=1.9n
xl1n d1n src2n vss ind_q10 l=1.9n
xl2p c2p g2p vss ind_q10 l=1n
xl2n c2n g2n vss ind_q10 l=1n
xl3p vdd d2p vss ind_q10 l=1.45n
xl3n vdd d2n vss ind_q10 l=1.45n

* BIAS AND GAIN SWITCH
xbias iref vg1 vg2 rd rd_sense vdd vss lna_bias
xswitch d2p d2n rf_outp rf_outn gain_hi vddd vdd vss lna_switch

* WIRE LOADS
* Estimates at about 0.2 fF/um for Metal3 to Metal5 over substrate, with the route length in brackets.
cwd2p d2p vss 15f         $ M2 drain to switch and L3 (75 um)
cwd2n d2n vss 15f
cwvg1 vg1 vss 40f         $ bias to core gates (200 um)
cwvg2 vg2 vss 40f
.ends lna_amp
