* The cells of bench headroom
* lna_core, extracted by Magic
.subckt lna_core inp inn outp outn
.ends
* lna_bias, extracted by Magic
* lna_switch, extracted by Magic
