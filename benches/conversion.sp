Pegrin conversion bench
* The channel converts from its operating point at code 15. Window A (-40 dBm) gives the gain, the LO leakage and
* the power; at t_high the RF steps to -30 dBm and window C gives the gain again. The code then steps 15 to 0 and back
* to 15 with the signal running, and Vce is taken over every npn13G2 through the whole run.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/host.sp
.include $ROOT/benches/channel.sp
.include $ROOT/build/probes/channel_guesses.sp

.param if_hz=1e9 rload=100 pin_dbm=-40 pin_high_dbm=-30
* Every tone is a whole number of GHz, so one IF period is a whole window. From the operating point the gain over
* 0.5 to 1.5 ns reads within 0.03 dB of that over 1 to 2 ns at every corner and RF point, and the model bench's runs
* of the channel at 7 GHz read 1 to 2 ns within 0.001 dB of 1 to 3 ns. At ff_cold and 7 GHz the largest Vce followed
* each code step by under 2.5 ns.
.param win_a_start=1e-9 win_a_stop=2e-9 t_high=2e-9 win_c_start=3e-9 win_c_stop=4e-9
.param t_down=4.2e-9 t_up=7.2e-9 t_stop=10.2e-9 t_edge=50e-12
.param f_rf={rf_ghz*1e9} f_lo={rf_ghz*1e9+if_hz}
* peak EMF of a 100 ohm differential source for a given available power
.param a_low={sqrt(800*pow(10, pin_dbm/10)*1e-3)}
.param a_step={sqrt(800*pow(10, pin_high_dbm/10)*1e-3)-a_low}
* LO of 0 dBm into 100 ohm
.param a_lo={sqrt(800*1e-3)}

* RF, 100 ohm differential; the step source starts in phase because f_rf t_high is whole
vrf_p rf_a_p 0 dc 0 sin(0 {a_low/2} {f_rf})
vrf_n rf_a_n 0 dc 0 sin(0 {-a_low/2} {f_rf})
vstep_p rf_b_p rf_a_p dc 0 sin(0 {a_step/2} {f_rf} {t_high})
vstep_n rf_b_n rf_a_n dc 0 sin(0 {-a_step/2} {f_rf} {t_high})
rrf_p rf_b_p rf_p 50
rrf_n rf_b_n rf_n 50

* code 15, then 0, then 15, with real edges
vcode code_a 0 pwl(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0 {t_up} 0 {t_up+t_edge} {vdd})
vpd pd_a 0 0

.save v(if_p) v(if_n) i(vvcc)
.tran 1p {t_stop} 0 {0.05/f_lo}

.control
run
write conversion.raw
.endc
.end
