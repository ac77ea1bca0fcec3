.subckt ind_q10 a b vss l=1n rdc_scale=1

* SERIES LOSS
* The series loss is omega L / 10 at 5.775 GHz, so Q = 10 there. Only rdc carries the DC current:
* rskin is bypassed by lskin below about 100 MHz, which stands in for the skin effect of the spiral.
.param rac = {6.2832*5.775e9*l/10}
.param rdc = {rdc_scale*0.72*l/1n}                     $ TopMetal2 spiral, hand estimate of 0.72 ohm/nH (1.3 ohm at 1.8 nH)
.param rskin = {(rac-rdc)*(1+57.75*57.75)/(57.75*57.75)}   $ exact rac at 5.775 GHz with the 100 MHz corner
r1 a m1 {rdc}
r2 m1 m2 {rskin}
l2 m1 m2 {rskin/(6.2832*100e6)}
l1 m2 b {l}

* SHUNT C
* Estimate: a TopMetal2 spiral over substrate has about 25 fF per nH in total, split between the ends.
c1 a vss {12.5f*l/1n}
c2 b vss {12.5f*l/1n}
.ends ind_q10
