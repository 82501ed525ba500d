Pegrin LNA noise bench
* LNA and follower at code 15, .noise at 6 GHz, source resistors at 290 K.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp

.include $ROOT/benches/host.sp
.include $ROOT/benches/lna_load.sp

vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}

* 100 ohm differential port at 290 K; rref only gives the floating source a DC path
vrf rf_a_p rf_a_n dc 0 ac 1
rref rf_a_n 0 1g noisy=0
rrf_p rf_a_p rf_p 50 temp=16.85
rrf_n rf_a_n rf_n 50 temp=16.85

.control
noise v(follower_p, follower_n) vrf lin 1 6e9 6e9 1
setplot noise1

let source = onoise_rrf_p^2 + onoise_rrf_n^2
let total = onoise_spectrum^2
let nf_db = 10*log10(total/source)

* output noise power of each group, both sides
let base_resistance = 0
let base_parasitic = 0
let shot = 0
let emitter = 0
let feedback = 0
let loads = 0
let bias_feed = 0
let coils = 0
let follower = 0
foreach side p n
  * the CE is four devices a side; their names hold brackets, so they are quoted
  foreach unit 0 1 2 3
    let base_resistance = base_resistance + "onoise_q.xlna.xcore.xqce_{$side}[$unit].qnpn13g2_rbi"^2 + "onoise_q.xlna.xcore.xqce_{$side}[$unit].qnpn13g2_rb"^2
    let base_parasitic = base_parasitic + "onoise_q.xlna.xcore.xqce_{$side}[$unit].qnpn13g2_rbp"^2
    let shot = shot + "onoise_q.xlna.xcore.xqce_{$side}[$unit].qnpn13g2_ic"^2 + "onoise_q.xlna.xcore.xqce_{$side}[$unit].qnpn13g2_ib"^2
    let emitter = emitter + "onoise_q.xlna.xcore.xqce_{$side}[$unit].qnpn13g2_re"^2
  end
  let emitter = emitter + onoise_n.xlna.xcore.xre_{$side}.nr1^2
  let feedback = feedback + onoise_n.xlna.xcore.xrf1_{$side}.nr1^2 + onoise_n.xlna.xcore.xrf2_{$side}.nr1^2
  let loads = loads + onoise_n.xlna.xcore.xrl_{$side}.nr1^2 + onoise_n.xlna.xcore.xrd_{$side}.nr1^2
  let bias_feed = bias_feed + onoise_n.xlna.xcore.xrbias_{$side}.nr1^2
  let coils = coils + onoise_r.xlna.xl1_{$side}.r1^2 + onoise_r.xlna.xpeak_{$side}.r1^2 + onoise_r.xlna.xpeak_dump_{$side}.r1^2
  let follower = follower + onoise_q.xfollower.xqef_{$side}.qnpn13g2^2
end

* Each group is printed as its share of the noise factor, so 1 plus every
* share gives the noise factor.
let noise_factor_base_resistance = base_resistance/source
let noise_factor_base_parasitic = base_parasitic/source
let noise_factor_shot = shot/source
let noise_factor_emitter = emitter/source
let noise_factor_feedback = feedback/source
let noise_factor_loads = loads/source
let noise_factor_bias_feed = bias_feed/source
let noise_factor_coils = coils/source
let noise_factor_follower = follower/source
* steering devices, switches, bias cell and the mixer load; a negative value
* here means a switch model gives negative noise
let named = base_resistance + base_parasitic + shot + emitter + feedback + loads + bias_feed + coils + follower
let noise_factor_other = (total - source - named)/source

print nf_db
print noise_factor_base_resistance
print noise_factor_base_parasitic
print noise_factor_shot
print noise_factor_emitter
print noise_factor_feedback
print noise_factor_loads
print noise_factor_bias_feed
print noise_factor_coils
print noise_factor_follower
print noise_factor_other
.endc
.end
