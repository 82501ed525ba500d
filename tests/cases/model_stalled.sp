Deck whose transient stops with timestep too small
v1 a 0 pulse(0 1 0 1f 1f 1 2)
r1 a b 1
d1 b 0 dfast
.model dfast d is=1e-30 n=0.01
.control
tran 1n 10n
.endc
.end
