Pegrin power-down entry bench
* The channel starts from its operating point at code 15, converting nothing (RF terminated, LO silent). pd rises at
* t_pd and stays high for t_held. The post command takes the mean supply current over the last t_mean of the run,
* when power-down entered from operation must have settled.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/benches/host.sp
.include $ROOT/benches/channel.sp
.include $ROOT/build/probes/channel_guesses.sp

.param rload=100 a_lo=0 f_lo=3e9 t_edge=100e-12
.param t_pd=40e-9 t_held=10e-6 t_mean=5e-6
.csparam t_stop={t_pd+t_held}

rrf_p rf_p 0 50
rrf_n rf_n 0 50

vcode code_a 0 {vdd}
vpd pd_a 0 pwl(0 0 {t_pd} 0 {t_pd+t_edge} {vdd})

.save v(pd) i(vvcc) v(xdut.vmid) v(xdut.xbias.entry_ramp)

.control
* With no signal the steps are the solver's own, at most 20 ns. A 400 ohm window that opens again still reads in mA:
* the bias cell of 799c1ab read 548 uA at ss_cold (988 uA with 2 ns steps), and that of 982e101 0.610 uA at tt with
* either, in a quarter of the CPU time.
tran 1n $&t_stop 0 20n
write entry.raw
.endc
.end
