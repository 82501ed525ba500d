Pegrin LNA bench
* LNA and follower with the gain switch and the bias cell as transistors, AC over every code.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp

.param code=15
.param bit0={floor(code/1)%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2}

vvcc vcc 0 {vdd}

* host reference: 100 uA from the host's own 5 V supply through its own resistance, 2 pF on the pin
vhost host 0 5
rhost host iref 38.5k
chost iref 0 2p
vpd pd_a 0 0
rpd pd_a pd 100

xbias iref pd pdx pdb vb_ce v_on v_off vb_mix vb_quad vb_buf vmid vcc 0 bias

vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}

* 100 ohm differential port, 1 V of EMF
vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

xlna rf_p rf_n lna_p lna_n code0 code1 code2 code3 vb_ce v_on v_off vmid pdx pdb vcc 0 lna
xwire_lna_p lna_p 0 cparasitic C=10f
xwire_lna_n lna_n 0 cparasitic C=10f
xfollower lna_p lna_n follower_p follower_n pdx pdb vcc 0 follower

* the mixer loads the follower; its LO port sees the bench's 100 ohm source with no LO
xwire_follower_p follower_p 0 cparasitic C=10f
xwire_follower_n follower_n 0 cparasitic C=10f
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xmixer follower_p follower_n lo_p lo_n mixer_p mixer_n vb_mix vb_quad vmid pdx pdb vcc 0 mixer

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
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
