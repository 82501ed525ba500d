Pegrin LNA noise bench
* LNA and follower at code 15, .noise at 6 GHz, source resistors at 290 K. The post command prints each group of
* contributors as its share of the noise factor, so 1 plus every share gives the noise factor.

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

* ngspice runs no .noise under KLU, which the configuration selects for every other bench
.option sparse

.control
noise v(follower_p, follower_n) vrf lin 1 6e9 6e9 1
setplot noise1

let source = onoise_rrf_p^2 + onoise_rrf_n^2
let total = onoise_spectrum^2
let nf_db = 10*log10(total/source)

* every contributor, for the post command to group
write noise.raw

print nf_db

* noise figure across the band, for the datasheet
noise v(follower_p, follower_n) vrf lin 21 2e9 12e9 1
setplot noise2
let source = onoise_rrf_p^2 + onoise_rrf_n^2
let nf_band_db = 10*log10(onoise_spectrum^2/source)
set wr_singlescale
set wr_vecnames
wrdata noise_band.txt nf_band_db
.endc
.end
