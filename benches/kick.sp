Pegrin loop kick bench
* LNA, follower and mixer input with the bias cell at code 15, as the lna bench holds them. From the operating point,
* 10 uA is stepped into one loop node with a 20 ps edge, from 1 V across 100 kohm whose other end sits at the node's
* own level. The node is numbered by kick_node (v_on, vb_ce, vb_mix, the bit 3 main and dump lines), one run each, and
* its waveform goes to kick_NODE.txt for measure.tcl.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/lna.sp

.include $ROOT/benches/host.sp
.include $ROOT/benches/lna_load.sp

* The kicked nodes move by well under a millivolt, so the solver must resolve far less than the project's reltol,
* and the truncation tolerance stays at ngspice's own factor
.option reltol=1e-6 trtol=7

vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}

rrf_p rf_p 0 50
rrf_n rf_n 0 50

.param which=0 t_kick=1e-9 t_edge=20e-12 r_kick=100e3 i_kick=10e-6 t_stop=201e-9
.param hold1=0 hold2=0 hold3=0 hold4=0 hold5=0
.csparam run_stop={t_stop}
.csparam kicked={kick_node}

* one source a node; only the one numbered by which steps
vkick1 kick1 0 pwl(0 {hold1} {t_kick} {hold1} {t_kick+t_edge} {hold1+(which==1)*i_kick*r_kick})
vkick2 kick2 0 pwl(0 {hold2} {t_kick} {hold2} {t_kick+t_edge} {hold2+(which==2)*i_kick*r_kick})
vkick3 kick3 0 pwl(0 {hold3} {t_kick} {hold3} {t_kick+t_edge} {hold3+(which==3)*i_kick*r_kick})
vkick4 kick4 0 pwl(0 {hold4} {t_kick} {hold4} {t_kick+t_edge} {hold4+(which==4)*i_kick*r_kick})
vkick5 kick5 0 pwl(0 {hold5} {t_kick} {hold5} {t_kick+t_edge} {hold5+(which==5)*i_kick*r_kick})
rkick1 kick1 v_on {r_kick}
rkick2 kick2 vb_ce {r_kick}
rkick3 kick3 vb_mix {r_kick}
rkick4 kick4 xlna.main3 {r_kick}
rkick5 kick5 xlna.dump3 {r_kick}

.save v(v_on) v(vb_ce) v(vb_mix) v(xlna.main3) v(xlna.dump3)

.control
set wr_singlescale
set wr_vecnames

* Each source is set to its node's level; twice, because the first guess draws current through r_kick.
foreach pass 1 2
  op
  let level1 = v(v_on)
  let level2 = v(vb_ce)
  let level3 = v(vb_mix)
  let level4 = v(xlna.main3)
  let level5 = v(xlna.dump3)
  alterparam hold1 = $&level1
  alterparam hold2 = $&level2
  alterparam hold3 = $&level3
  alterparam hold4 = $&level4
  alterparam hold5 = $&level5
  reset
end
destroy all

* The run lasts twice the 100 ns ring-down limit. A slow loop then shows as a long ring-down, instead of being
* judged against a final value taken while the node still moves. Steps of up to 0.5 ns read every ring at tt within
* 0.23 % and every ring-down within 0.3 ns of a run with steps of up to 50 ps.
let which = 1
foreach node v_on vb_ce vb_mix xlna.main3 xlna.dump3
  if which = kicked
    alterparam which = $&which
    reset
    tran 500p $&run_stop
    let voltage = v($node)
    wrdata kick_{$node}.txt voltage
    destroy all
  end
  let which = which + 1
end
.endc
.end
