* Pegrin receiver channel

.subckt pegrin rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc gnd
xbias iref pd pdx pdb vb_ce v_on v_off vb_mix vb_quad vb_buf vmid vcc gnd bias
xlna rf_p rf_n lna_p lna_n code0 code1 code2 code3 vb_ce v_on v_off vmid pdx pdb vcc gnd lna
xfollower lna_p lna_n follower_p follower_n pdx pdb vcc gnd follower
xmixer follower_p follower_n lo_p lo_n mixer_p mixer_n vb_mix vb_quad vmid pdx pdb vcc gnd mixer
xbuffer mixer_p mixer_n if_p if_n vb_buf pdx pdb vcc gnd if_buffer

* wiring between the blocks, estimated from a 100 um run on Metal5
xwire_lna_p lna_p gnd cparasitic C=10f
xwire_lna_n lna_n gnd cparasitic C=10f
xwire_follower_p follower_p gnd cparasitic C=10f
xwire_follower_n follower_n gnd cparasitic C=10f
xwire_mixer_p mixer_p gnd cparasitic C=10f
xwire_mixer_n mixer_n gnd cparasitic C=10f
.ends pegrin
