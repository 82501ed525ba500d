Pegrin wake-up bench
* The channel starts in a settled power-down (pd high at the operating point) with the LO running. pd falls at
* t_release and the channel must convert 2 GHz at code 15 by the end of the run. The post command takes Vce of every
* npn13G2 from the first step after release, the gain over the last two IF periods and the tails' settling.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/host.sp
.include $ROOT/benches/channel.sp

.param if_hz=1e9 rload=100 pin_dbm=-40 t_release=2e-9 t_stop=252e-9 t_edge=100e-12
.param f_rf={rf_ghz*1e9} f_lo={rf_ghz*1e9+if_hz}
.param a_rf={sqrt(800*pow(10, pin_dbm/10)*1e-3)}
.param a_lo={sqrt(800*1e-3)}

vrf_p rf_a_p 0 dc 0 sin(0 {a_rf/2} {f_rf})
vrf_n rf_a_n 0 dc 0 sin(0 {-a_rf/2} {f_rf})
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

vcode code_a 0 {vdd}
vpd pd_a 0 pwl(0 {vdd} {t_release} {vdd} {t_release+t_edge} 0)

.save v(if_p) v(if_n) i(vvcc)

.include $ROOT/benches/powerdown_guesses.sp
.include $ROOT/build/probes/wakeup_tails.save
.tran 2p {t_stop} 0 {0.05/f_lo}

.control
run
write wakeup.raw
.endc
.end
