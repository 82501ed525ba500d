Pegrin power-down bench
* The channel starts from its operating point with pd high. A quiet run gives the supply current; then the LO runs
* at 3 and at 13 GHz and every base-emitter voltage is read by the post command.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save

.param lo_ghz=3 lo_on=0
.param a_lo={sqrt(800*1e-3)}

vvcc vcc 0 {vdd}

* host reference: 100 uA from the host's own 5 V supply through its own resistance, 2 pF on the pin
vhost host 0 5
rhost host iref 38.5k
chost iref 0 2p

* RF port terminated by its 100 ohm source
rrf_p rf_p 0 50
rrf_n rf_n 0 50

vlo_p lo_a_p 0 dc 0 sin(0 {lo_on*a_lo/2} {lo_ghz*1e9})
vlo_n lo_a_n 0 dc 0 sin(0 {-lo_on*a_lo/2} {lo_ghz*1e9})
rlo_p lo_a_p lo_p 50
rlo_n lo_a_n lo_n 50

vcode code_a 0 {vdd}
rcode0 code_a code0 100
rcode1 code_a code1 100
rcode2 code_a code2 100
rcode3 code_a code3 100
vpd pd_a 0 {vdd}
rpd pd_a pd 100

rload if_p if_n 100

xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 pegrin

.save i(vvcc) v(iref) v(if_p) v(if_n)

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
