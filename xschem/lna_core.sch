v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: drawn by xschem/lna_core.py, change that script and run make schematics} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=in_p}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=in_n}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=base_p}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=base_n}
C {iopin.sym} -600 -820 0 0 {name=p5 lab=load_p}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=load_n}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=out_p}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=out_n}
C {iopin.sym} -600 -740 0 0 {name=p9 lab=dload_p}
C {iopin.sym} -600 -720 0 0 {name=p10 lab=dload_n}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=dump_p}
C {iopin.sym} -600 -680 0 0 {name=p12 lab=dump_n}
C {iopin.sym} -600 -660 0 0 {name=p13 lab=main0}
C {iopin.sym} -600 -640 0 0 {name=p14 lab=main1}
C {iopin.sym} -600 -620 0 0 {name=p15 lab=main2}
C {iopin.sym} -600 -600 0 0 {name=p16 lab=main3}
C {iopin.sym} -600 -580 0 0 {name=p17 lab=dump0}
C {iopin.sym} -600 -560 0 0 {name=p18 lab=dump1}
C {iopin.sym} -600 -540 0 0 {name=p19 lab=dump2}
C {iopin.sym} -600 -520 0 0 {name=p20 lab=dump3}
C {iopin.sym} -600 -500 0 0 {name=p21 lab=vb_ce}
C {iopin.sym} -600 -480 0 0 {name=p22 lab=vmid}
C {iopin.sym} -600 -460 0 0 {name=p23 lab=pdx}
C {iopin.sym} -600 -440 0 0 {name=p24 lab=pdb}
C {iopin.sym} -600 -420 0 0 {name=p25 lab=vcc}
C {iopin.sym} -600 -400 0 0 {name=p26 lab=gnd}
T {side p} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qce_p model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=coll_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=emit_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {CE, 16 emitters keep r_b near 8 ohm at 6 mA} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=Re_p w=10e-6 l=3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=emit_p}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=gnd}
T {3 ohm, about 5 ohm with re, sets A near 6} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbias_p w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=vb_ce}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=base_p}
T {400 ohm feed from vb_ce, low because C_f with its Miller gain sets the wake-up time; 0.12 of noise factor} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1_p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=in_p}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=gnd}
T {150 fF, pad side of the pi with L1} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rl_p w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 0 330 0 1 {name=l12 lab=load_p}
T {72 ohm, I R_L 0.43 V; rppd keeps the peaking steady over temperature} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rd_p w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 300 330 0 1 {name=l14 lab=dload_p}
T {dump load equal to R_L so FB2 mirrors FB1} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rf1_p w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l15 lab=out_p}
C {lab_pin.sym} 600 330 0 1 {name=l16 lab=fb1_p}
T {461 ohm, R_in = R_f/(2+A) near 50 ohm (FB1)} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=Cf1_p model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l17 lab=fb1_p}
C {lab_pin.sym} 900 330 0 1 {name=l18 lab=base_p}
T {3.8 pF, 21 ohm at 2 GHz} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rf2_p w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l19 lab=dump_p}
C {lab_pin.sym} 1200 330 0 1 {name=l20 lab=fb2_p}
T {FB2 equal to FB1 so the input sees (2+A)/R_f at every code} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Cf2_p model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l21 lab=fb2_p}
C {lab_pin.sym} 1500 330 0 1 {name=l22 lab=base_p}
T {C_f equal to FB1} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=Rbleed_p w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 1 {name=l23 lab=coll_p}
C {lab_pin.sym} 1800 330 0 1 {name=l24 lab=bleed_p}
T {100 kohm bleed keeps the steering emitters from floating up on wake-up} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mhold_p l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=base_p}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=pdx}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=emit_p}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=gnd}
T {holds the CE base to its emitter in power-down} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=Mmid_p l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=coll_p}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=pdx}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=vmid}
C {lab_pin.sym} 420 600 0 1 {name=l32 lab=gnd}
T {parks the CE collector at vmid in power-down} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=Mbleed_p l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l33 lab=bleed_p}
C {lab_pin.sym} 1780 600 0 0 {name=l34 lab=bleed_en}
C {lab_pin.sym} 1820 630 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 1820 600 0 1 {name=l36 lab=gnd}
T {opens the bleed in power-down} 1840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Cw_out_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l37 lab=out_p}
C {lab_pin.sym} 800 630 0 1 {name=l38 lab=gnd}
T {output line to follower and coil} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=Cw_dump_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l39 lab=dump_p}
C {lab_pin.sym} 1000 630 0 1 {name=l40 lab=gnd}
T {dump line, same as output} 1040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw_base_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l41 lab=base_p}
C {lab_pin.sym} 1200 630 0 1 {name=l42 lab=gnd}
T {base node} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=Cw_coll_p model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l43 lab=coll_p}
C {lab_pin.sym} 1400 630 0 1 {name=l44 lab=gnd}
T {steering emitter bus} 1440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=Cw_in_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l45 lab=in_p}
C {lab_pin.sym} 1600 630 0 1 {name=l46 lab=gnd}
T {pad side of L1} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Qm0_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=out_p}
C {lab_pin.sym} -20 900 0 0 {name=l48 lab=main0}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=coll_p}
C {lab_pin.sym} 20 900 0 1 {name=l50 lab=gnd}
T {bit 0 unit, 0.4 mA} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1050 0 0 {name=Qd0_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1020 0 1 {name=l51 lab=dump_p}
C {lab_pin.sym} -20 1050 0 0 {name=l52 lab=dump0}
C {lab_pin.sym} 20 1080 0 1 {name=l53 lab=coll_p}
C {lab_pin.sym} 20 1050 0 1 {name=l54 lab=gnd}
T {bit 0 dump unit, 0.4 mA} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 900 0 0 {name=Qm1_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 870 0 1 {name=l55 lab=out_p}
C {lab_pin.sym} 280 900 0 0 {name=l56 lab=main1}
C {lab_pin.sym} 320 930 0 1 {name=l57 lab=coll_p}
C {lab_pin.sym} 320 900 0 1 {name=l58 lab=gnd}
T {bit 1 unit, 0.4 mA} 340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1050 0 0 {name=Qd1_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1020 0 1 {name=l59 lab=dump_p}
C {lab_pin.sym} 280 1050 0 0 {name=l60 lab=dump1}
C {lab_pin.sym} 320 1080 0 1 {name=l61 lab=coll_p}
C {lab_pin.sym} 320 1050 0 1 {name=l62 lab=gnd}
T {bit 1 dump unit, 0.4 mA} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Qm1_1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 1 {name=l63 lab=out_p}
C {lab_pin.sym} 580 900 0 0 {name=l64 lab=main1}
C {lab_pin.sym} 620 930 0 1 {name=l65 lab=coll_p}
C {lab_pin.sym} 620 900 0 1 {name=l66 lab=gnd}
T {bit 1 unit, 0.4 mA} 640 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1050 0 0 {name=Qd1_1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1020 0 1 {name=l67 lab=dump_p}
C {lab_pin.sym} 580 1050 0 0 {name=l68 lab=dump1}
C {lab_pin.sym} 620 1080 0 1 {name=l69 lab=coll_p}
C {lab_pin.sym} 620 1050 0 1 {name=l70 lab=gnd}
T {bit 1 dump unit, 0.4 mA} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=Qm2_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 870 0 1 {name=l71 lab=out_p}
C {lab_pin.sym} 880 900 0 0 {name=l72 lab=main2}
C {lab_pin.sym} 920 930 0 1 {name=l73 lab=coll_p}
C {lab_pin.sym} 920 900 0 1 {name=l74 lab=gnd}
T {bit 2 unit, 0.4 mA} 940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1050 0 0 {name=Qd2_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1020 0 1 {name=l75 lab=dump_p}
C {lab_pin.sym} 880 1050 0 0 {name=l76 lab=dump2}
C {lab_pin.sym} 920 1080 0 1 {name=l77 lab=coll_p}
C {lab_pin.sym} 920 1050 0 1 {name=l78 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Qm2_1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 870 0 1 {name=l79 lab=out_p}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=main2}
C {lab_pin.sym} 1220 930 0 1 {name=l81 lab=coll_p}
C {lab_pin.sym} 1220 900 0 1 {name=l82 lab=gnd}
T {bit 2 unit, 0.4 mA} 1240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1050 0 0 {name=Qd2_1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1020 0 1 {name=l83 lab=dump_p}
C {lab_pin.sym} 1180 1050 0 0 {name=l84 lab=dump2}
C {lab_pin.sym} 1220 1080 0 1 {name=l85 lab=coll_p}
C {lab_pin.sym} 1220 1050 0 1 {name=l86 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=Qm2_2_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 870 0 1 {name=l87 lab=out_p}
C {lab_pin.sym} 1480 900 0 0 {name=l88 lab=main2}
C {lab_pin.sym} 1520 930 0 1 {name=l89 lab=coll_p}
C {lab_pin.sym} 1520 900 0 1 {name=l90 lab=gnd}
T {bit 2 unit, 0.4 mA} 1540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1050 0 0 {name=Qd2_2_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1020 0 1 {name=l91 lab=dump_p}
C {lab_pin.sym} 1480 1050 0 0 {name=l92 lab=dump2}
C {lab_pin.sym} 1520 1080 0 1 {name=l93 lab=coll_p}
C {lab_pin.sym} 1520 1050 0 1 {name=l94 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=Qm2_3_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 870 0 1 {name=l95 lab=out_p}
C {lab_pin.sym} 1780 900 0 0 {name=l96 lab=main2}
C {lab_pin.sym} 1820 930 0 1 {name=l97 lab=coll_p}
C {lab_pin.sym} 1820 900 0 1 {name=l98 lab=gnd}
T {bit 2 unit, 0.4 mA} 1840 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1050 0 0 {name=Qd2_3_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1020 0 1 {name=l99 lab=dump_p}
C {lab_pin.sym} 1780 1050 0 0 {name=l100 lab=dump2}
C {lab_pin.sym} 1820 1080 0 1 {name=l101 lab=coll_p}
C {lab_pin.sym} 1820 1050 0 1 {name=l102 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=Qm3_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 870 0 1 {name=l103 lab=out_p}
C {lab_pin.sym} 2080 900 0 0 {name=l104 lab=main3}
C {lab_pin.sym} 2120 930 0 1 {name=l105 lab=coll_p}
C {lab_pin.sym} 2120 900 0 1 {name=l106 lab=gnd}
T {bit 3 unit, 0.4 mA} 2140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1050 0 0 {name=Qd3_0_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1020 0 1 {name=l107 lab=dump_p}
C {lab_pin.sym} 2080 1050 0 0 {name=l108 lab=dump3}
C {lab_pin.sym} 2120 1080 0 1 {name=l109 lab=coll_p}
C {lab_pin.sym} 2120 1050 0 1 {name=l110 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Qm3_1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 1 {name=l111 lab=out_p}
C {lab_pin.sym} -20 1300 0 0 {name=l112 lab=main3}
C {lab_pin.sym} 20 1330 0 1 {name=l113 lab=coll_p}
C {lab_pin.sym} 20 1300 0 1 {name=l114 lab=gnd}
T {bit 3 unit, 0.4 mA} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1450 0 0 {name=Qd3_1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1420 0 1 {name=l115 lab=dump_p}
C {lab_pin.sym} -20 1450 0 0 {name=l116 lab=dump3}
C {lab_pin.sym} 20 1480 0 1 {name=l117 lab=coll_p}
C {lab_pin.sym} 20 1450 0 1 {name=l118 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=Qm3_2_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1270 0 1 {name=l119 lab=out_p}
C {lab_pin.sym} 280 1300 0 0 {name=l120 lab=main3}
C {lab_pin.sym} 320 1330 0 1 {name=l121 lab=coll_p}
C {lab_pin.sym} 320 1300 0 1 {name=l122 lab=gnd}
T {bit 3 unit, 0.4 mA} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1450 0 0 {name=Qd3_2_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1420 0 1 {name=l123 lab=dump_p}
C {lab_pin.sym} 280 1450 0 0 {name=l124 lab=dump3}
C {lab_pin.sym} 320 1480 0 1 {name=l125 lab=coll_p}
C {lab_pin.sym} 320 1450 0 1 {name=l126 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1300 0 0 {name=Qm3_3_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1270 0 1 {name=l127 lab=out_p}
C {lab_pin.sym} 580 1300 0 0 {name=l128 lab=main3}
C {lab_pin.sym} 620 1330 0 1 {name=l129 lab=coll_p}
C {lab_pin.sym} 620 1300 0 1 {name=l130 lab=gnd}
T {bit 3 unit, 0.4 mA} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1450 0 0 {name=Qd3_3_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1420 0 1 {name=l131 lab=dump_p}
C {lab_pin.sym} 580 1450 0 0 {name=l132 lab=dump3}
C {lab_pin.sym} 620 1480 0 1 {name=l133 lab=coll_p}
C {lab_pin.sym} 620 1450 0 1 {name=l134 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1300 0 0 {name=Qm3_4_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1270 0 1 {name=l135 lab=out_p}
C {lab_pin.sym} 880 1300 0 0 {name=l136 lab=main3}
C {lab_pin.sym} 920 1330 0 1 {name=l137 lab=coll_p}
C {lab_pin.sym} 920 1300 0 1 {name=l138 lab=gnd}
T {bit 3 unit, 0.4 mA} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1450 0 0 {name=Qd3_4_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1420 0 1 {name=l139 lab=dump_p}
C {lab_pin.sym} 880 1450 0 0 {name=l140 lab=dump3}
C {lab_pin.sym} 920 1480 0 1 {name=l141 lab=coll_p}
C {lab_pin.sym} 920 1450 0 1 {name=l142 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1300 0 0 {name=Qm3_5_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1270 0 1 {name=l143 lab=out_p}
C {lab_pin.sym} 1180 1300 0 0 {name=l144 lab=main3}
C {lab_pin.sym} 1220 1330 0 1 {name=l145 lab=coll_p}
C {lab_pin.sym} 1220 1300 0 1 {name=l146 lab=gnd}
T {bit 3 unit, 0.4 mA} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1450 0 0 {name=Qd3_5_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1420 0 1 {name=l147 lab=dump_p}
C {lab_pin.sym} 1180 1450 0 0 {name=l148 lab=dump3}
C {lab_pin.sym} 1220 1480 0 1 {name=l149 lab=coll_p}
C {lab_pin.sym} 1220 1450 0 1 {name=l150 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1300 0 0 {name=Qm3_6_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1270 0 1 {name=l151 lab=out_p}
C {lab_pin.sym} 1480 1300 0 0 {name=l152 lab=main3}
C {lab_pin.sym} 1520 1330 0 1 {name=l153 lab=coll_p}
C {lab_pin.sym} 1520 1300 0 1 {name=l154 lab=gnd}
T {bit 3 unit, 0.4 mA} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1450 0 0 {name=Qd3_6_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1420 0 1 {name=l155 lab=dump_p}
C {lab_pin.sym} 1480 1450 0 0 {name=l156 lab=dump3}
C {lab_pin.sym} 1520 1480 0 1 {name=l157 lab=coll_p}
C {lab_pin.sym} 1520 1450 0 1 {name=l158 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 1540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1300 0 0 {name=Qm3_7_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1270 0 1 {name=l159 lab=out_p}
C {lab_pin.sym} 1780 1300 0 0 {name=l160 lab=main3}
C {lab_pin.sym} 1820 1330 0 1 {name=l161 lab=coll_p}
C {lab_pin.sym} 1820 1300 0 1 {name=l162 lab=gnd}
T {bit 3 unit, 0.4 mA} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1450 0 0 {name=Qd3_7_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1420 0 1 {name=l163 lab=dump_p}
C {lab_pin.sym} 1780 1450 0 0 {name=l164 lab=dump3}
C {lab_pin.sym} 1820 1480 0 1 {name=l165 lab=coll_p}
C {lab_pin.sym} 1820 1450 0 1 {name=l166 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 1840 1440 0 0 0.2 0.2 {}
T {side n} 3000 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Qce_n model=npn13G2 spiceprefix=X Nx=16}
C {lab_pin.sym} 3020 -30 0 1 {name=l167 lab=coll_n}
C {lab_pin.sym} 2980 0 0 0 {name=l168 lab=base_n}
C {lab_pin.sym} 3020 30 0 1 {name=l169 lab=emit_n}
C {lab_pin.sym} 3020 0 0 1 {name=l170 lab=gnd}
T {CE, 16 emitters keep r_b near 8 ohm at 6 mA} 3040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3300 0 0 0 {name=Re_n w=10e-6 l=3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 1 {name=l171 lab=emit_n}
C {lab_pin.sym} 3300 30 0 1 {name=l172 lab=gnd}
T {3 ohm, about 5 ohm with re, sets A near 6} 3340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=Rbias_n w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l173 lab=vb_ce}
C {lab_pin.sym} 3600 30 0 1 {name=l174 lab=base_n}
T {400 ohm feed from vb_ce, low because C_f with its Miller gain sets the wake-up time; 0.12 of noise factor} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=C1_n model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 1 {name=l175 lab=in_n}
C {lab_pin.sym} 3900 30 0 1 {name=l176 lab=gnd}
T {150 fF, pad side of the pi with L1} 3940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 300 0 0 {name=Rl_n w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 270 0 1 {name=l177 lab=vcc}
C {lab_pin.sym} 3000 330 0 1 {name=l178 lab=load_n}
T {72 ohm, I R_L 0.43 V; rppd keeps the peaking steady over temperature} 3040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 300 0 0 {name=Rd_n w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 270 0 1 {name=l179 lab=vcc}
C {lab_pin.sym} 3300 330 0 1 {name=l180 lab=dload_n}
T {dump load equal to R_L so FB2 mirrors FB1} 3340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=Rf1_n w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 270 0 1 {name=l181 lab=out_n}
C {lab_pin.sym} 3600 330 0 1 {name=l182 lab=fb1_n}
T {461 ohm, R_in = R_f/(2+A) near 50 ohm (FB1)} 3640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 300 0 0 {name=Cf1_n model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 270 0 1 {name=l183 lab=fb1_n}
C {lab_pin.sym} 3900 330 0 1 {name=l184 lab=base_n}
T {3.8 pF, 21 ohm at 2 GHz} 3940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 300 0 0 {name=Rf2_n w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 270 0 1 {name=l185 lab=dump_n}
C {lab_pin.sym} 4200 330 0 1 {name=l186 lab=fb2_n}
T {FB2 equal to FB1 so the input sees (2+A)/R_f at every code} 4240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 300 0 0 {name=Cf2_n model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 270 0 1 {name=l187 lab=fb2_n}
C {lab_pin.sym} 4500 330 0 1 {name=l188 lab=base_n}
T {C_f equal to FB1} 4540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 300 0 0 {name=Rbleed_n w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 270 0 1 {name=l189 lab=coll_n}
C {lab_pin.sym} 4800 330 0 1 {name=l190 lab=bleed_n}
T {100 kohm bleed keeps the steering emitters from floating up on wake-up} 4840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=Mhold_n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l191 lab=base_n}
C {lab_pin.sym} 2980 600 0 0 {name=l192 lab=pdx}
C {lab_pin.sym} 3020 630 0 1 {name=l193 lab=emit_n}
C {lab_pin.sym} 3020 600 0 1 {name=l194 lab=gnd}
T {holds the CE base to its emitter in power-down} 3040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 600 0 0 {name=Mmid_n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=l195 lab=coll_n}
C {lab_pin.sym} 3380 600 0 0 {name=l196 lab=pdx}
C {lab_pin.sym} 3420 630 0 1 {name=l197 lab=vmid}
C {lab_pin.sym} 3420 600 0 1 {name=l198 lab=gnd}
T {parks the CE collector at vmid in power-down} 3440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 600 0 0 {name=Mbleed_n l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l199 lab=bleed_n}
C {lab_pin.sym} 4780 600 0 0 {name=l200 lab=bleed_en}
C {lab_pin.sym} 4820 630 0 1 {name=l201 lab=gnd}
C {lab_pin.sym} 4820 600 0 1 {name=l202 lab=gnd}
T {opens the bleed in power-down} 4840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 600 0 0 {name=Cw_out_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 570 0 1 {name=l203 lab=out_n}
C {lab_pin.sym} 3800 630 0 1 {name=l204 lab=gnd}
T {output line to follower and coil} 3840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 600 0 0 {name=Cw_dump_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4000 570 0 1 {name=l205 lab=dump_n}
C {lab_pin.sym} 4000 630 0 1 {name=l206 lab=gnd}
T {dump line, same as output} 4040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 600 0 0 {name=Cw_base_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 570 0 1 {name=l207 lab=base_n}
C {lab_pin.sym} 4200 630 0 1 {name=l208 lab=gnd}
T {base node} 4240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4400 600 0 0 {name=Cw_coll_n model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4400 570 0 1 {name=l209 lab=coll_n}
C {lab_pin.sym} 4400 630 0 1 {name=l210 lab=gnd}
T {steering emitter bus} 4440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4600 600 0 0 {name=Cw_in_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4600 570 0 1 {name=l211 lab=in_n}
C {lab_pin.sym} 4600 630 0 1 {name=l212 lab=gnd}
T {pad side of L1} 4640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 900 0 0 {name=Qm0_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 870 0 1 {name=l213 lab=out_n}
C {lab_pin.sym} 2980 900 0 0 {name=l214 lab=main0}
C {lab_pin.sym} 3020 930 0 1 {name=l215 lab=coll_n}
C {lab_pin.sym} 3020 900 0 1 {name=l216 lab=gnd}
T {bit 0 unit, 0.4 mA} 3040 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1050 0 0 {name=Qd0_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1020 0 1 {name=l217 lab=dump_n}
C {lab_pin.sym} 2980 1050 0 0 {name=l218 lab=dump0}
C {lab_pin.sym} 3020 1080 0 1 {name=l219 lab=coll_n}
C {lab_pin.sym} 3020 1050 0 1 {name=l220 lab=gnd}
T {bit 0 dump unit, 0.4 mA} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 900 0 0 {name=Qm1_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 870 0 1 {name=l221 lab=out_n}
C {lab_pin.sym} 3280 900 0 0 {name=l222 lab=main1}
C {lab_pin.sym} 3320 930 0 1 {name=l223 lab=coll_n}
C {lab_pin.sym} 3320 900 0 1 {name=l224 lab=gnd}
T {bit 1 unit, 0.4 mA} 3340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1050 0 0 {name=Qd1_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 1020 0 1 {name=l225 lab=dump_n}
C {lab_pin.sym} 3280 1050 0 0 {name=l226 lab=dump1}
C {lab_pin.sym} 3320 1080 0 1 {name=l227 lab=coll_n}
C {lab_pin.sym} 3320 1050 0 1 {name=l228 lab=gnd}
T {bit 1 dump unit, 0.4 mA} 3340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 900 0 0 {name=Qm1_1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 870 0 1 {name=l229 lab=out_n}
C {lab_pin.sym} 3580 900 0 0 {name=l230 lab=main1}
C {lab_pin.sym} 3620 930 0 1 {name=l231 lab=coll_n}
C {lab_pin.sym} 3620 900 0 1 {name=l232 lab=gnd}
T {bit 1 unit, 0.4 mA} 3640 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 1050 0 0 {name=Qd1_1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1020 0 1 {name=l233 lab=dump_n}
C {lab_pin.sym} 3580 1050 0 0 {name=l234 lab=dump1}
C {lab_pin.sym} 3620 1080 0 1 {name=l235 lab=coll_n}
C {lab_pin.sym} 3620 1050 0 1 {name=l236 lab=gnd}
T {bit 1 dump unit, 0.4 mA} 3640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 900 0 0 {name=Qm2_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 870 0 1 {name=l237 lab=out_n}
C {lab_pin.sym} 3880 900 0 0 {name=l238 lab=main2}
C {lab_pin.sym} 3920 930 0 1 {name=l239 lab=coll_n}
C {lab_pin.sym} 3920 900 0 1 {name=l240 lab=gnd}
T {bit 2 unit, 0.4 mA} 3940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 1050 0 0 {name=Qd2_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 1020 0 1 {name=l241 lab=dump_n}
C {lab_pin.sym} 3880 1050 0 0 {name=l242 lab=dump2}
C {lab_pin.sym} 3920 1080 0 1 {name=l243 lab=coll_n}
C {lab_pin.sym} 3920 1050 0 1 {name=l244 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 3940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 900 0 0 {name=Qm2_1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 870 0 1 {name=l245 lab=out_n}
C {lab_pin.sym} 4180 900 0 0 {name=l246 lab=main2}
C {lab_pin.sym} 4220 930 0 1 {name=l247 lab=coll_n}
C {lab_pin.sym} 4220 900 0 1 {name=l248 lab=gnd}
T {bit 2 unit, 0.4 mA} 4240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 1050 0 0 {name=Qd2_1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 1020 0 1 {name=l249 lab=dump_n}
C {lab_pin.sym} 4180 1050 0 0 {name=l250 lab=dump2}
C {lab_pin.sym} 4220 1080 0 1 {name=l251 lab=coll_n}
C {lab_pin.sym} 4220 1050 0 1 {name=l252 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 4240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4500 900 0 0 {name=Qm2_2_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 870 0 1 {name=l253 lab=out_n}
C {lab_pin.sym} 4480 900 0 0 {name=l254 lab=main2}
C {lab_pin.sym} 4520 930 0 1 {name=l255 lab=coll_n}
C {lab_pin.sym} 4520 900 0 1 {name=l256 lab=gnd}
T {bit 2 unit, 0.4 mA} 4540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4500 1050 0 0 {name=Qd2_2_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 1020 0 1 {name=l257 lab=dump_n}
C {lab_pin.sym} 4480 1050 0 0 {name=l258 lab=dump2}
C {lab_pin.sym} 4520 1080 0 1 {name=l259 lab=coll_n}
C {lab_pin.sym} 4520 1050 0 1 {name=l260 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 4540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 900 0 0 {name=Qm2_3_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 870 0 1 {name=l261 lab=out_n}
C {lab_pin.sym} 4780 900 0 0 {name=l262 lab=main2}
C {lab_pin.sym} 4820 930 0 1 {name=l263 lab=coll_n}
C {lab_pin.sym} 4820 900 0 1 {name=l264 lab=gnd}
T {bit 2 unit, 0.4 mA} 4840 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 1050 0 0 {name=Qd2_3_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 1020 0 1 {name=l265 lab=dump_n}
C {lab_pin.sym} 4780 1050 0 0 {name=l266 lab=dump2}
C {lab_pin.sym} 4820 1080 0 1 {name=l267 lab=coll_n}
C {lab_pin.sym} 4820 1050 0 1 {name=l268 lab=gnd}
T {bit 2 dump unit, 0.4 mA} 4840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5100 900 0 0 {name=Qm3_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5120 870 0 1 {name=l269 lab=out_n}
C {lab_pin.sym} 5080 900 0 0 {name=l270 lab=main3}
C {lab_pin.sym} 5120 930 0 1 {name=l271 lab=coll_n}
C {lab_pin.sym} 5120 900 0 1 {name=l272 lab=gnd}
T {bit 3 unit, 0.4 mA} 5140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5100 1050 0 0 {name=Qd3_0_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5120 1020 0 1 {name=l273 lab=dump_n}
C {lab_pin.sym} 5080 1050 0 0 {name=l274 lab=dump3}
C {lab_pin.sym} 5120 1080 0 1 {name=l275 lab=coll_n}
C {lab_pin.sym} 5120 1050 0 1 {name=l276 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 5140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1300 0 0 {name=Qm3_1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1270 0 1 {name=l277 lab=out_n}
C {lab_pin.sym} 2980 1300 0 0 {name=l278 lab=main3}
C {lab_pin.sym} 3020 1330 0 1 {name=l279 lab=coll_n}
C {lab_pin.sym} 3020 1300 0 1 {name=l280 lab=gnd}
T {bit 3 unit, 0.4 mA} 3040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1450 0 0 {name=Qd3_1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1420 0 1 {name=l281 lab=dump_n}
C {lab_pin.sym} 2980 1450 0 0 {name=l282 lab=dump3}
C {lab_pin.sym} 3020 1480 0 1 {name=l283 lab=coll_n}
C {lab_pin.sym} 3020 1450 0 1 {name=l284 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 3040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1300 0 0 {name=Qm3_2_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 1270 0 1 {name=l285 lab=out_n}
C {lab_pin.sym} 3280 1300 0 0 {name=l286 lab=main3}
C {lab_pin.sym} 3320 1330 0 1 {name=l287 lab=coll_n}
C {lab_pin.sym} 3320 1300 0 1 {name=l288 lab=gnd}
T {bit 3 unit, 0.4 mA} 3340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1450 0 0 {name=Qd3_2_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 1420 0 1 {name=l289 lab=dump_n}
C {lab_pin.sym} 3280 1450 0 0 {name=l290 lab=dump3}
C {lab_pin.sym} 3320 1480 0 1 {name=l291 lab=coll_n}
C {lab_pin.sym} 3320 1450 0 1 {name=l292 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 3340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 1300 0 0 {name=Qm3_3_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1270 0 1 {name=l293 lab=out_n}
C {lab_pin.sym} 3580 1300 0 0 {name=l294 lab=main3}
C {lab_pin.sym} 3620 1330 0 1 {name=l295 lab=coll_n}
C {lab_pin.sym} 3620 1300 0 1 {name=l296 lab=gnd}
T {bit 3 unit, 0.4 mA} 3640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 1450 0 0 {name=Qd3_3_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1420 0 1 {name=l297 lab=dump_n}
C {lab_pin.sym} 3580 1450 0 0 {name=l298 lab=dump3}
C {lab_pin.sym} 3620 1480 0 1 {name=l299 lab=coll_n}
C {lab_pin.sym} 3620 1450 0 1 {name=l300 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 3640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 1300 0 0 {name=Qm3_4_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 1270 0 1 {name=l301 lab=out_n}
C {lab_pin.sym} 3880 1300 0 0 {name=l302 lab=main3}
C {lab_pin.sym} 3920 1330 0 1 {name=l303 lab=coll_n}
C {lab_pin.sym} 3920 1300 0 1 {name=l304 lab=gnd}
T {bit 3 unit, 0.4 mA} 3940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 1450 0 0 {name=Qd3_4_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 1420 0 1 {name=l305 lab=dump_n}
C {lab_pin.sym} 3880 1450 0 0 {name=l306 lab=dump3}
C {lab_pin.sym} 3920 1480 0 1 {name=l307 lab=coll_n}
C {lab_pin.sym} 3920 1450 0 1 {name=l308 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 3940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 1300 0 0 {name=Qm3_5_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 1270 0 1 {name=l309 lab=out_n}
C {lab_pin.sym} 4180 1300 0 0 {name=l310 lab=main3}
C {lab_pin.sym} 4220 1330 0 1 {name=l311 lab=coll_n}
C {lab_pin.sym} 4220 1300 0 1 {name=l312 lab=gnd}
T {bit 3 unit, 0.4 mA} 4240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 1450 0 0 {name=Qd3_5_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 1420 0 1 {name=l313 lab=dump_n}
C {lab_pin.sym} 4180 1450 0 0 {name=l314 lab=dump3}
C {lab_pin.sym} 4220 1480 0 1 {name=l315 lab=coll_n}
C {lab_pin.sym} 4220 1450 0 1 {name=l316 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 4240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4500 1300 0 0 {name=Qm3_6_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 1270 0 1 {name=l317 lab=out_n}
C {lab_pin.sym} 4480 1300 0 0 {name=l318 lab=main3}
C {lab_pin.sym} 4520 1330 0 1 {name=l319 lab=coll_n}
C {lab_pin.sym} 4520 1300 0 1 {name=l320 lab=gnd}
T {bit 3 unit, 0.4 mA} 4540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4500 1450 0 0 {name=Qd3_6_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 1420 0 1 {name=l321 lab=dump_n}
C {lab_pin.sym} 4480 1450 0 0 {name=l322 lab=dump3}
C {lab_pin.sym} 4520 1480 0 1 {name=l323 lab=coll_n}
C {lab_pin.sym} 4520 1450 0 1 {name=l324 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 4540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 1300 0 0 {name=Qm3_7_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 1270 0 1 {name=l325 lab=out_n}
C {lab_pin.sym} 4780 1300 0 0 {name=l326 lab=main3}
C {lab_pin.sym} 4820 1330 0 1 {name=l327 lab=coll_n}
C {lab_pin.sym} 4820 1300 0 1 {name=l328 lab=gnd}
T {bit 3 unit, 0.4 mA} 4840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 1450 0 0 {name=Qd3_7_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 1420 0 1 {name=l329 lab=dump_n}
C {lab_pin.sym} 4780 1450 0 0 {name=l330 lab=dump3}
C {lab_pin.sym} 4820 1480 0 1 {name=l331 lab=coll_n}
C {lab_pin.sym} 4820 1450 0 1 {name=l332 lab=gnd}
T {bit 3 dump unit, 0.4 mA} 4840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1700 0 0 {name=Rben w=0.5e-6 l=253e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1670 0 1 {name=l333 lab=pdb}
C {lab_pin.sym} 2000 1730 0 1 {name=l334 lab=bleed_en}
T {130 kohm; an early bleed pulls the steering emitters down faster than the steering rails rise from vmid} 2040 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1700 0 0 {name=Cben model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1670 0 1 {name=l335 lab=bleed_en}
C {lab_pin.sym} 2300 1730 0 1 {name=l336 lab=gnd}
T {0.2 pF, the bleed turns on about 10 ns after release} 2340 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=Cbm0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l337 lab=main0}
C {lab_pin.sym} 0 2030 0 1 {name=l338 lab=gnd}
T {0.22 pF per unit pair, scaled by bit weight} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Cbd0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l339 lab=dump0}
C {lab_pin.sym} 0 2230 0 1 {name=l340 lab=gnd}
T {same as the main line} 40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2000 0 0 {name=Cw_main0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 1 {name=l341 lab=main0}
C {lab_pin.sym} 1400 2030 0 1 {name=l342 lab=gnd}
T {line to gain_switch} 1440 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2200 0 0 {name=Cw_dump0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 2170 0 1 {name=l343 lab=dump0}
C {lab_pin.sym} 1400 2230 0 1 {name=l344 lab=gnd}
T {line to gain_switch} 1440 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=Cbm1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 1 {name=l345 lab=main1}
C {lab_pin.sym} 300 2030 0 1 {name=l346 lab=gnd}
T {0.22 pF per unit pair, scaled by bit weight} 340 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2200 0 0 {name=Cbd1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 1 {name=l347 lab=dump1}
C {lab_pin.sym} 300 2230 0 1 {name=l348 lab=gnd}
T {same as the main line} 340 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2000 0 0 {name=Cw_main1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 1 {name=l349 lab=main1}
C {lab_pin.sym} 1600 2030 0 1 {name=l350 lab=gnd}
T {line to gain_switch} 1640 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=Cw_dump1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 1 {name=l351 lab=dump1}
C {lab_pin.sym} 1600 2230 0 1 {name=l352 lab=gnd}
T {line to gain_switch} 1640 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=Cbm2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l353 lab=main2}
C {lab_pin.sym} 600 2030 0 1 {name=l354 lab=gnd}
T {0.22 pF per unit pair, scaled by bit weight} 640 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=Cbd2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 1 {name=l355 lab=dump2}
C {lab_pin.sym} 600 2230 0 1 {name=l356 lab=gnd}
T {same as the main line} 640 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=Cw_main2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 1 {name=l357 lab=main2}
C {lab_pin.sym} 1800 2030 0 1 {name=l358 lab=gnd}
T {line to gain_switch} 1840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2200 0 0 {name=Cw_dump2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 2170 0 1 {name=l359 lab=dump2}
C {lab_pin.sym} 1800 2230 0 1 {name=l360 lab=gnd}
T {line to gain_switch} 1840 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=Cbm3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 1 {name=l361 lab=main3}
C {lab_pin.sym} 900 2030 0 1 {name=l362 lab=gnd}
T {0.22 pF per unit pair, scaled by bit weight} 940 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2200 0 0 {name=Cbd3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 1 {name=l363 lab=dump3}
C {lab_pin.sym} 900 2230 0 1 {name=l364 lab=gnd}
T {same as the main line} 940 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2000 0 0 {name=Cw_main3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 1 {name=l365 lab=main3}
C {lab_pin.sym} 2000 2030 0 1 {name=l366 lab=gnd}
T {line to gain_switch} 2040 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2200 0 0 {name=Cw_dump3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 1 {name=l367 lab=dump3}
C {lab_pin.sym} 2000 2230 0 1 {name=l368 lab=gnd}
T {line to gain_switch} 2040 2190 0 0 0.2 0.2 {}
