* The cells of bench conversion
* lna_core, extracted by Magic
.subckt lna_core in_p in_n gnd
r1 in_p in_n 100
.ends lna_core
