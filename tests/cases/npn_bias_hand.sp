npn13G2 devices at fixed biases in the ff_hot models and 105 C, written by hand
* Known answers of tests/run.tcl: Vbe 0.72 V and Vce 1.8 V with the emitter at 0.3 V, then Vbe 0 and Vce 2.6 V
* with the emitter at ground, then the first bias with Nx=1, the substrate at ground in all three. Run with
* ngspice -b npn_bias_hand.sp. The 1 Tohm shunt on every node is the one the benches and the lone-device run use;
* it adds about 10 pA to the leakage.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.temp 105
.option rshunt=1e12
vc c 0 2.1
vb b 0 1.02
ve e 0 0.3
xq c b e 0 npn13G2 Nx=2
vc2 c2 0 2.6
vb2 b2 0 0
xq2 c2 b2 0 0 npn13G2 Nx=2
vc3 c3 0 2.1
xq3 c3 b e 0 npn13G2 Nx=1
.control
op
let first = -i(vc)
let second = -i(vc2)
let third = -i(vc3)
print first second third
.endc
.end
