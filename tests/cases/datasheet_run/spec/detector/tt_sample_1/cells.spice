* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core inp inn outp outn
.ends
* lna_switch, extracted by Magic
.subckt lna_switch d2p d2n
.ends
