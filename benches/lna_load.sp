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
