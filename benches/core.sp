Pegrin LNA core bench
* The drawn core with its coils, bypass, gain switch and bias cell, loaded by the follower and the mixer input as
* the lna bench holds them. AC at codes 15 and 0; S11 by a 100 ohm differential port.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/build/netlist/lna_bypass.spice
.include $ROOT/build/netlist/gain_switch.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/follower.spice
.include $ROOT/build/netlist/mixer.spice
.include $ROOT/benches/host.sp
.include $ROOT/benches/lna_load.sp

vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}

vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

.control
ac lin 51 2e9 12e9
let s11_full = 2*(v(rf_p) - v(rf_n)) - 1
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
ac lin 51 2e9 12e9
let s11_zero = 2*(v(rf_p) - v(rf_n)) - 1
let s11_full_db = db(vecmax(mag(ac1.s11_full)))
let s11_zero_db = db(vecmax(mag(s11_zero)))
let s11_max_db = s11_full_db*(s11_full_db ge s11_zero_db) + s11_zero_db*(s11_full_db lt s11_zero_db)
let s11_shift = vecmax(mag(ac1.s11_full - s11_zero))
print s11_full_db s11_zero_db s11_max_db s11_shift
.endc
.end
