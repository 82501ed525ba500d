* LNA with its coils, input coupling and gain switch

.subckt lna rf_p rf_n out_p out_n code0 code1 code2 code3 vb_ce v_on v_off vmid pdx pdb vcc gnd

* L1 of the pi network, whose pad-side shunt is the bottom plate of Cin in the core
Xl1_p in_p base_p gnd coil l=400p c=34f
Xl1_n in_n base_n gnd coil l=400p c=34f

* drawn core with the input coupling, and the bypass and bleed placed beside it
Xcore rf_p rf_n in_p in_n base_p base_n load_p load_n out_p out_n dload_p dload_n dump_p dump_n
+ main0 main1 main2 main3 dump0 dump1 dump2 dump3 coll_p coll_n vb_ce vmid pdx vcc gnd lna_core
Xbypass main0 main1 main2 main3 dump0 dump1 dump2 dump3 coll_p coll_n pdb gnd lna_bypass

* peaking coils, the dump side equal to the output side
Xpeak_p load_p out_p gnd coil l=550p c=42f
Xpeak_n load_n out_n gnd coil l=550p c=42f
Xpeak_dump_p dload_p dump_p gnd coil l=550p c=42f
Xpeak_dump_n dload_n dump_n gnd coil l=550p c=42f

* routes between the core and its coils, estimated as 100 um of 5 um TopMetal2 each
xroute_in_p in_p gnd cparasitic C=10f
xroute_in_n in_n gnd cparasitic C=10f
xroute_base_p base_p gnd cparasitic C=10f
xroute_base_n base_n gnd cparasitic C=10f
xroute_load_p load_p gnd cparasitic C=10f
xroute_load_n load_n gnd cparasitic C=10f
xroute_out_p out_p gnd cparasitic C=10f
xroute_out_n out_n gnd cparasitic C=10f
xroute_dload_p dload_p gnd cparasitic C=10f
xroute_dload_n dload_n gnd cparasitic C=10f
xroute_dump_p dump_p gnd cparasitic C=10f
xroute_dump_n dump_n gnd cparasitic C=10f

Xswitch code0 code1 code2 code3 main0 main1 main2 main3 dump0 dump1 dump2 dump3 v_on v_off vcc gnd gain_switch

.ends lna
