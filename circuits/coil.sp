* Lumped coil, Q of 10 at 7 GHz, with the substrate capacitance of its winding split between its ends

.subckt coil a b gnd l=200p c=0
L1 a mid {l}
R1 mid b {2*3.14159265*7e9*l/10}
xc_a a gnd cparasitic C={c/2}
xc_b b gnd cparasitic C={c/2}
.ends coil
