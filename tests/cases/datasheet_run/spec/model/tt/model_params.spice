.model itabi_lna_fit itabi_lna
+ r_in=40.4729349
+ gm_high=0.0441575273
+ gm_low=0.0201543558
