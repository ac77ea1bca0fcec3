* The cells of bench hold
.subckt track_hold det_hold cmp_p cmp_n vdd vss
.ends
