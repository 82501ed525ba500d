* Lumped coil, Q of 10 at 7 GHz

.subckt coil a b l=200p
L1 a mid {l}
R1 mid b {2*3.14159265*7e9*l/10}
.ends coil
