Pegrin linearity bench

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/host.sp
.include $ROOT/benches/channel.sp
.include $ROOT/build/probes/channel_guesses.sp

.param if_hz=1e9 rload=100

* the compressed waveforms need ngspice's own truncation tolerance; trtol=20 read the 1 dB point 0.3 dB low at
* ss_cold
.option trtol=7

* RF at the row's frequency in GHz
.param rf_in_ghz={rf_ghz}
.param f_rf={rf_in_ghz*1e9} f_lo={f_rf+if_hz}
* LO of 0 dBm into 100 ohm
.param a_lo={sqrt(800*1e-3)}

* Available RF power of each level. The input 1 dB point lies between -22.4 and -19.9 dBm over the five corners,
* so the steps start at -26 dBm. They are 2 dB because linear interpolation across 3 dB steps read it 0.3 dB low at
* tt.
.param levels=9
.param pin0_dbm=-40 pin1_dbm=-26 pin2_dbm=-24 pin3_dbm=-22 pin4_dbm=-20
.param pin5_dbm=-18 pin6_dbm=-16 pin7_dbm=-14 pin8_dbm=-12

* Level k is read over t_first + k t_slot to that plus t_window, and steps up t_settle before its window. Every
* tone is a whole number of GHz, so one IF period is a whole window. At tt, ss_cold and ss_hot the gain over it lay
* within 0.005 dB of that over two periods up to -20 dBm. At ss_cold, where Vce is highest, the largest Vce of each of
* the top three levels over its first 2 ns lay within 0.1 mV of that over 3 ns.
.param t_first=1e-9 t_slot=2e-9 t_settle=1e-9 t_window=1e-9
* the run ends 10 ps after the last window, so that rounding of the stop time can't cut the window short
.param t_stop={t_first+levels*t_slot-t_settle+10e-12}

* peak EMF of a 100 ohm differential source for an available power
.func emf(dbm) {sqrt(800*pow(10, dbm/10)*1e-3)}
* Each step waits for a whole RF period, so it starts in phase with the running tone at a zero crossing. The small
* offset keeps a product that is whole in exact arithmetic from rounding up a period.
.func start(k) {ceil((t_first+k*t_slot-t_settle)*f_rf-1e-3)/f_rf}

* RF as a stack of steps on the p side, mirrored onto the n side, each side through 50 ohm
vlevel0 rf_0 0 dc 0 sin(0 {emf(pin0_dbm)/2} {f_rf})
vlevel1 rf_1 rf_0 dc 0 sin(0 {(emf(pin1_dbm)-emf(pin0_dbm))/2} {f_rf} {start(1)})
vlevel2 rf_2 rf_1 dc 0 sin(0 {(emf(pin2_dbm)-emf(pin1_dbm))/2} {f_rf} {start(2)})
vlevel3 rf_3 rf_2 dc 0 sin(0 {(emf(pin3_dbm)-emf(pin2_dbm))/2} {f_rf} {start(3)})
vlevel4 rf_4 rf_3 dc 0 sin(0 {(emf(pin4_dbm)-emf(pin3_dbm))/2} {f_rf} {start(4)})
vlevel5 rf_5 rf_4 dc 0 sin(0 {(emf(pin5_dbm)-emf(pin4_dbm))/2} {f_rf} {start(5)})
vlevel6 rf_6 rf_5 dc 0 sin(0 {(emf(pin6_dbm)-emf(pin5_dbm))/2} {f_rf} {start(6)})
vlevel7 rf_7 rf_6 dc 0 sin(0 {(emf(pin7_dbm)-emf(pin6_dbm))/2} {f_rf} {start(7)})
vlevel8 rf_8 rf_7 dc 0 sin(0 {(emf(pin8_dbm)-emf(pin7_dbm))/2} {f_rf} {start(8)})
erf_n rf_mirror 0 rf_8 0 -1
rrf_p rf_8 rf_p 50
rrf_n rf_mirror rf_n 50

* code 15, powered up
vcode code_a 0 {vdd}
vpd pd_a 0 0

.save v(if_p) v(if_n)
.tran 1p {t_stop} 0 {0.05/f_lo}

.control
run
write linearity.raw
.endc
.end
