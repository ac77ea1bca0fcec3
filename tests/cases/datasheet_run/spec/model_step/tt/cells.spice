* The cells of bench model_step
* lna_core, extracted by Magic
.subckt lna_core inp inn outp outn
.ends
