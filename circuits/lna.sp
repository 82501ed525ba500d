* LNA with its coils, input coupling and gain switch

.subckt lna rf_p rf_n out_p out_n code0 code1 code2 code3 vb_ce v_on v_off vmid pdx pdb vcc gnd

* input coupling and L1 of the pi network
Xcin_p rf_p in_p cap_cmim w=72e-6 l=72e-6 m=1
Xcin_n rf_n in_n cap_cmim w=72e-6 l=72e-6 m=1
Xl1_p in_p base_p coil l=300p
Xl1_n in_n base_n coil l=300p

* drawn core, and the bypass and bleed placed beside it
Xcore in_p in_n base_p base_n load_p load_n out_p out_n dload_p dload_n dump_p dump_n
+ main0 main1 main2 main3 dump0 dump1 dump2 dump3 coll_p coll_n vb_ce vmid pdx vcc gnd lna_core
Xbypass main0 main1 main2 main3 dump0 dump1 dump2 dump3 coll_p coll_n pdb gnd lna_bypass

* peaking coils, the dump side equal to the output side
Xpeak_p load_p out_p coil l=250p
Xpeak_n load_n out_n coil l=250p
Xpeak_dump_p dload_p dump_p coil l=250p
Xpeak_dump_n dload_n dump_n coil l=250p

* The dump nodes carry a capacitor equal to the follower input, so the two
* feedback branches see the same load and the match holds at every code.
Xdummy_p dump_p gnd cap_cmim w=4e-6 l=4e-6 m=1
Xdummy_n dump_n gnd cap_cmim w=4e-6 l=4e-6 m=1

Xswitch code0 code1 code2 code3 main0 main1 main2 main3 dump0 dump1 dump2 dump3 v_on v_off vcc gnd gain_switch

.ends lna
