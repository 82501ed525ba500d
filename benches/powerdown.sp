Pegrin power-down bench
* The channel starts from its operating point with pd high. A quiet run gives the supply current; then the LO runs
* at 3 and at 13 GHz and every base-emitter voltage is read by the post command.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/host.sp
.include $ROOT/benches/channel.sp

.param lo_ghz=3 lo_on=0 rload=100
.param f_lo={lo_ghz*1e9} a_lo={lo_on*sqrt(800*1e-3)}

* RF port terminated by its 100 ohm source
rrf_p rf_p 0 50
rrf_n rf_n 0 50

vcode code_a 0 {vdd}
vpd pd_a 0 {vdd}

.save i(vvcc) v(iref) v(if_p) v(if_n)

.include $ROOT/benches/powerdown_guesses.sp

.control
* quiet power-down, large steps
tran 20n 4u
meas tran ivcc avg i(vvcc) from=2u to=4u
meas tran viref avg v(iref) from=2u to=4u
let ivcc_ua = -ivcc*1e6
let iref_pin_ua = (5 - viref)/38.5e3*1e6
echo "ivcc_ua = $&ivcc_ua"
echo "iref_pin_v = $&viref"
echo "iref_pin_ua = $&iref_pin_ua"

alterparam lo_on=1
alterparam lo_ghz=3
reset
tran 1p 4n 0 10p
write powerdown_lo3.raw

alterparam lo_ghz=13
reset
tran 0.5p 2n 0 2.5p
write powerdown_lo13.raw
.endc
.end
