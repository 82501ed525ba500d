* Starting guesses for the channel's operating point at code 15, as the benches name it (xdut); the lna benches give
* the same ones in lna_load.sp. Without them the operating point under KLU fails at ss_hot. A run with uic must not
* include them, because ngspice then starts from these levels.
.nodeset v(xdut.v_on)={vdd-0.45} v(xdut.v_off)={vdd-0.85} v(xdut.vb_ce)=0.87 v(xdut.vb_mix)=1.13 v(xdut.vb_quad)={0.85+0.44*vdd}
+ v(xdut.vb_buf)={vdd-0.15} v(xdut.vmid)={vdd/2} v(xdut.pdx)=0 v(xdut.pdb)={vdd}
+ v(xdut.xbias.ref)=1.13 v(xdut.xbias.vsw)={vdd} v(xdut.xbias.vswf)={vdd} v(xdut.xbias.vref)={0.52*vdd} v(xdut.xbias.vcas)={0.74*vdd}
+ v(xdut.xbias.xt)={0.52*vdd} v(xdut.xbias.von)={vdd-0.45} v(xdut.xbias.x2t)={0.52*vdd} v(xdut.xbias.x)={0.52*vdd-0.2}
+ v(xdut.xbias.x2)={0.52*vdd-0.2}
+ v(xdut.xlna.coll_p)={vdd-1.3} v(xdut.xlna.coll_n)={vdd-1.3} v(xdut.xlna.base_p)=0.85 v(xdut.xlna.base_n)=0.85
+ v(xdut.xlna.xcore.emit_p)=0.02 v(xdut.xlna.xcore.emit_n)=0.02 v(xdut.lna_p)={vdd-0.2} v(xdut.lna_n)={vdd-0.2}
+ v(xdut.follower_p)={vdd-1.05} v(xdut.follower_n)={vdd-1.05} v(xdut.xfollower.coll_p)={vdd-0.2} v(xdut.xfollower.coll_n)={vdd-0.2}
+ v(xdut.xmixer.rf_emitter_p)=0.27 v(xdut.xmixer.rf_emitter_n)=0.27 v(xdut.xmixer.deg_p)=0.27 v(xdut.xmixer.deg_n)=0.27
