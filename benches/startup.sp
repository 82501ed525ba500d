Pegrin start-up bench
* Power-on with pd low and code 15: the supply and the code pins rise from 0 to vdd in ramp_ns with every capacitor
* empty. The LO and a -40 dBm RF tone at 2 GHz fade in over 2 ns from 10 ns before the end. A second run starts the
* same channel from its DC operating point with the same signals for 8 ns, and the post command compares the tails at
* the end of both runs.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/reference.sp
.include $ROOT/benches/channel.sp

.param t_fade=2e-9 if_hz=1e9 rload=100 pin_dbm=-40 t_settle=250e-9 t_signal=10e-9 t_reference=8e-9
.param f_rf={rf_ghz*1e9} f_lo={rf_ghz*1e9+if_hz}
.param a_rf={sqrt(800*pow(10, pin_dbm/10)*1e-3)}

* supply ramp; power_on=0 holds it at vdd for the reference run
.param ramp_time={ramp_ns}
.param power_on=1
.include $ROOT/build/probes/startup_guesses.sp
.param t_ramp={ramp_time*1e-9}
.param v_start={vdd*(1-power_on)}
.param t_on={power_on*(ramp_time*1e-9+t_settle-t_signal)}
.csparam t_stop={ramp_time*1e-9+t_settle}
.csparam t_end={t_reference}
.csparam t_max={0.05/f_lo}

vvcc vcc 0 pwl(0 {v_start} {t_ramp} {vdd})

* the host drives the code pins at vcc levels
vcode code_a 0 pwl(0 {v_start} {t_ramp} {vdd})
vpd pd_a 0 0

brf_p rf_a_p 0 v = {a_rf/2}*sin(6.283185307*{f_rf}*time)*min(1, max(0, (time - {t_on})/{t_fade}))
brf_n rf_a_n 0 v = {-a_rf/2}*sin(6.283185307*{f_rf}*time)*min(1, max(0, (time - {t_on})/{t_fade}))
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

* The LO sources of channel.sp have no delay, so they are held at zero and act as the ground end of the 50 ohm
* source resistors. These current sources, 0 dBm behind the same 50 ohm, start the LO with the RF. Both fade in,
* because a signal that starts at once put a NaN into the IF buffer's self-heating network at some corners.
.param a_lo=0
blo_p 0 lo_p i = {sqrt(800*1e-3)/100}*sin(6.283185307*{f_lo}*time)*min(1, max(0, (time - {t_on})/{t_fade}))
blo_n 0 lo_n i = {-sqrt(800*1e-3)/100}*sin(6.283185307*{f_lo}*time)*min(1, max(0, (time - {t_on})/{t_fade}))

.save v(if_p) v(if_n) i(vvcc)
.include $ROOT/build/probes/wakeup_tails.save

.control
* Power-on: every node and capacitor starts at 0 V. The ramp costs few points, and the LO sets the steps once it
* runs. With steps of up to 1 ns the step just before the signals start shrank to nothing at ss_hot, so they are
* held to 0.25 ns.
tran 10p $&t_stop 0 0.25n uic
write startup.raw

* The same channel from its operating point at full supply, from the scaled guesses. Under KLU every stepping method
* failed to find that operating point at ss_hot, and the Sparse solver finds it.
alterparam power_on=0
reset
option sparse
tran 2p $&t_end 0 $&t_max
write settled.raw
.endc
.end
