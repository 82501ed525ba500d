Pegrin LNA core bench
* The drawn core with its coils, bypass, gain switch and bias cell, loaded at the output by a capacitor equal to the
* follower input, as the dump node is. AC at codes 15 and 0; S11 by a 100 ohm differential port.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/build/netlist/lna_bypass.spice
.include $ROOT/build/netlist/gain_switch.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/benches/host.sp

vpd pd_a 0 0
rpd pd_a pd 100
xbias iref pd pdx pdb vb_ce v_on v_off vb_mix vb_quad vb_buf vmid vcc 0 bias
xlna rf_p rf_n lna_p lna_n code0 code1 code2 code3 vb_ce v_on v_off vmid pdx pdb vcc 0 lna

* follower input as the load
xload_p lna_p 0 cap_cmim w=4e-6 l=4e-6 m=1
xload_n lna_n 0 cap_cmim w=4e-6 l=4e-6 m=1

vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}

vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

.nodeset v(v_on)={vdd-0.45} v(v_off)={vdd-0.85} v(vb_ce)=0.87 v(vmid)={vdd/2} v(pdx)=0 v(pdb)={vdd}
+ v(xbias.ref)=1.13 v(xbias.vsw)={vdd} v(xbias.vswf)={vdd} v(xbias.vref)={0.52*vdd} v(xbias.vcas)={0.74*vdd}
+ v(xbias.xt)={0.52*vdd} v(xbias.von)={vdd-0.45} v(xbias.x2t)={0.52*vdd} v(xbias.x)={0.52*vdd-0.2}
+ v(xbias.x2)={0.52*vdd-0.2} v(xlna.coll_p)={vdd-1.3} v(xlna.coll_n)={vdd-1.3} v(xlna.base_p)=0.85
+ v(xlna.base_n)=0.85 v(lna_p)={vdd-0.2} v(lna_n)={vdd-0.2}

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
