Pegrin transition bench
* The channel converts 2 GHz at code 15 from its operating point. pd then rises and falls as a host may drive it:
* high for t_short, shorter than power-down takes to settle; released, and asserted again in the middle of the
* wake-up (t_mid after release) for t_middle; released and left to convert for t_converting; asserted for t_settled,
* past the 400 ohm entry window at tt and ff (at ss_cold and ss_hot the window, held by the vmid detector, still
* runs at the release; the wakeup bench releases a settled power-down); released, and the run ends converting after
* t_last. The post command takes Vce and the lowest terminal voltage of every npn13G2 over the whole run, and the
* gain over the last two IF periods against the gain over the window from 1 to 2 ns.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/pegrin.sp
.include $ROOT/build/probes/pegrin.save
.include $ROOT/benches/host.sp
.include $ROOT/benches/channel.sp
.include $ROOT/build/probes/channel_guesses.sp

.param if_hz=1e9 rload=100 pin_dbm=-40 t_edge=100e-12
.param win_start=1e-9 win_stop=2e-9
.param t_pd1=2e-9 t_short=10e-9 t_mid=40e-9 t_middle=40e-9 t_converting=80e-9 t_settled=110e-9 t_last=180e-9
.param t_rel1={t_pd1+t_short}
.param t_pd2={t_rel1+t_mid}
.param t_rel2={t_pd2+t_middle}
.param t_pd3={t_rel2+t_converting}
.param t_rel3={t_pd3+t_settled}
.param t_stop={t_rel3+t_last}
.param f_rf={rf_ghz*1e9} f_lo={rf_ghz*1e9+if_hz}
.param a_rf={sqrt(800*pow(10, pin_dbm/10)*1e-3)}
.param a_lo={sqrt(800*1e-3)}

vrf_p rf_a_p 0 dc 0 sin(0 {a_rf/2} {f_rf})
vrf_n rf_a_n 0 dc 0 sin(0 {-a_rf/2} {f_rf})
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50

vcode code_a 0 {vdd}
vpd pd_a 0 pwl(0 0 {t_pd1} 0 {t_pd1+t_edge} {vdd} {t_rel1} {vdd} {t_rel1+t_edge} 0
+ {t_pd2} 0 {t_pd2+t_edge} {vdd} {t_rel2} {vdd} {t_rel2+t_edge} 0
+ {t_pd3} 0 {t_pd3+t_edge} {vdd} {t_rel3} {vdd} {t_rel3+t_edge} 0)

.save v(if_p) v(if_n) i(vvcc) v(pd)
.include $ROOT/build/probes/wakeup_tails.save
.tran 2p {t_stop} 0 {0.05/f_lo}

.control
run
write transition.raw
.endc
.end
