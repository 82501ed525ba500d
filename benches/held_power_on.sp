Pegrin held power-on bench
* Power-on with pd held high: the supply, the code pins and pd rise from 0 to vdd in ramp_ns with every capacitor
* empty, pd falls hold_ns after the end of the ramp, and the run ends t_after later. RF and LO carry no signal. The
* post command takes Vce and the lowest terminal of every npn13G2 from the release on.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/reference.sp
.include $ROOT/benches/channel.sp

.param rload=100 a_lo=0 f_lo=3e9 t_edge=100e-12 t_after=200e-9
.param ramp_time={ramp_ns}
.param hold_time={hold_ns}
.param t_ramp={ramp_time*1e-9}
.param t_release={t_ramp+hold_time*1e-9}
.csparam t_stop={t_release+t_after}

vvcc vcc 0 pwl(0 0 {t_ramp} {vdd})

* the host drives code and pd from the same supply, so both rise with it
vcode code_a 0 pwl(0 0 {t_ramp} {vdd})
vpd pd_a 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+t_edge} 0)

rrf_p rf_p 0 50
rrf_n rf_n 0 50

.save v(pd) v(xdut.vmid) i(vvcc)

.control
* With no signal the steps are the solver's own. They are held to 1 ns so that the wake-up after the release is
* resolved.
tran 10p $&t_stop 0 1n uic
write held.raw
.endc
.end
