* LNA and follower as the lna and noise benches hold them: bias cell, gain switch and the mixer as the load.
* The deck drives code0 to code3 and the RF port rf_p, rf_n.

vpd pd_a 0 0
rpd pd_a pd 100

xbias iref pd pdx pdb vb_ce v_on v_off vb_mix vb_quad vb_buf vmid vcc 0 bias

xlna rf_p rf_n lna_p lna_n code0 code1 code2 code3 vb_ce v_on v_off vmid pdx pdb vcc 0 lna
xwire_lna_p lna_p 0 cparasitic C=10f
xwire_lna_n lna_n 0 cparasitic C=10f
xfollower lna_p lna_n follower_p follower_n pdx pdb vcc 0 follower

* the mixer loads the follower; its LO port sees the bench's 100 ohm source with no LO
xwire_follower_p follower_p 0 cparasitic C=10f
xwire_follower_n follower_n 0 cparasitic C=10f
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xmixer follower_p follower_n lo_p lo_n mixer_p mixer_n vb_mix vb_quad vmid pdx pdb vcc 0 mixer

* Starting guesses for the operating point. Without them the solver's first iterations can reach a NaN in the
* npn13G2 self-heating network, and the operating point fails at some codes, corners and mismatch samples.
.nodeset v(v_on)={vdd-0.45} v(v_off)={vdd-0.85} v(vb_ce)=0.87 v(vb_mix)=1.13 v(vb_quad)={0.85+0.44*vdd}
+ v(vb_buf)={vdd-0.15} v(vmid)={vdd/2} v(pdx)=0 v(pdb)={vdd}
+ v(xbias.ref)=1.13 v(xbias.vsw)={vdd} v(xbias.vswf)={vdd} v(xbias.vref)={0.52*vdd} v(xbias.vcas)={0.74*vdd}
+ v(xbias.xt)={0.52*vdd} v(xbias.von)={vdd-0.45} v(xbias.x2t)={0.52*vdd} v(xbias.x)={0.52*vdd-0.2}
+ v(xbias.x2)={0.52*vdd-0.2}
+ v(xlna.coll_p)={vdd-1.3} v(xlna.coll_n)={vdd-1.3} v(xlna.base_p)=0.85 v(xlna.base_n)=0.85
+ v(xlna.xcore.emit_p)=0.02 v(xlna.xcore.emit_n)=0.02 v(lna_p)={vdd-0.2} v(lna_n)={vdd-0.2}
+ v(follower_p)={vdd-1.05} v(follower_n)={vdd-1.05} v(xfollower.coll_p)={vdd-0.2} v(xfollower.coll_n)={vdd-0.2}
+ v(xmixer.rf_emitter_p)=0.27 v(xmixer.rf_emitter_n)=0.27 v(xmixer.deg_p)=0.27 v(xmixer.deg_n)=0.27
+ v(xbias.pdn)={vdd} v(xbias.power_hold)=0 v(xbias.pd_fast)=0 v(xbias.rail_down)=0
+ v(xbias.entry_ramp)=0 v(xbias.entry_edge)={vdd} v(xbias.entry_shut)=0 v(xbias.entry_open)={vdd}
+ v(xfollower.foot_gate)={vdd} v(xbias.vmid_low)={vdd} v(xbias.vmid_ok)=0 v(xbias.lowp)={vdd}
