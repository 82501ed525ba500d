Pegrin LNA bench
* LNA and follower with the gain switch and the bias cell as transistors, AC over every code.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp

* the code pins' high level, for the control section
.csparam high={vdd}

.include $ROOT/benches/host.sp
.include $ROOT/benches/lna_load.sp

vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

* 100 ohm differential port, 1 V of EMF
vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  let level0 = (code - 2*floor(code/2))*high
  let level1 = (floor(code/2) - 2*floor(code/4))*high
  let level2 = (floor(code/4) - 2*floor(code/8))*high
  let level3 = floor(code/8)*high
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac lin 101 2e9 12e9
  let vpin = v(rf_p) - v(rf_n)
  let vout = v(follower_p) - v(follower_n)
  let gpin_db = db(vout/vpin)
  let gemf_db = db(vout/0.5)
  let s11 = 2*vpin - 1
  let s11_re = real(s11)
  let s11_im = imag(s11)
  wrdata lna_code{$&code}.txt gpin_db gemf_db s11_re s11_im
  let code = code + 1
end
.endc
.end
