v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_switch: drawn by xschem/gain_switch.py, change that script and run make schematics} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=code0}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=code1}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=code2}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=code3}
C {iopin.sym} -600 -820 0 0 {name=p5 lab=main0}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=main1}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=main2}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=main3}
C {iopin.sym} -600 -740 0 0 {name=p9 lab=dump0}
C {iopin.sym} -600 -720 0 0 {name=p10 lab=dump1}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=dump2}
C {iopin.sym} -600 -680 0 0 {name=p12 lab=dump3}
C {iopin.sym} -600 -660 0 0 {name=p13 lab=v_on}
C {iopin.sym} -600 -640 0 0 {name=p14 lab=v_off}
C {iopin.sym} -600 -620 0 0 {name=p15 lab=vcc}
C {iopin.sym} -600 -600 0 0 {name=p16 lab=gnd}
T {bit 0} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Minvp0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=code0_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
T {inverter, gate load only} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Minvn0 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=code0_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=gnd}
T {inverter} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=Mon_main0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=v_on}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=code0_b}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=main0}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vcc}
T {switch scaled by bit weight (1 units per side)} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=Moff_main0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l13 lab=v_off}
C {lab_pin.sym} 480 500 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 520 530 0 1 {name=l15 lab=main0}
C {lab_pin.sym} 520 500 0 1 {name=l16 lab=vcc}
T {switch scaled by bit weight (1 units per side)} 540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mon_dump0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=v_on}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=code0}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=dump0}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vcc}
T {switch scaled by bit weight (1 units per side)} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=Moff_dump0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l21 lab=v_off}
C {lab_pin.sym} 480 800 0 0 {name=l22 lab=code0_b}
C {lab_pin.sym} 520 830 0 1 {name=l23 lab=dump0}
C {lab_pin.sym} 520 800 0 1 {name=l24 lab=vcc}
T {switch scaled by bit weight (1 units per side)} 540 790 0 0 0.2 0.2 {}
T {bit 1} 1200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Minvp1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=code1}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=code1_b}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vcc}
T {inverter, gate load only} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=Minvn1 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=code1_b}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=code1}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=gnd}
T {inverter} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=Mon_main1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l33 lab=v_on}
C {lab_pin.sym} 1180 500 0 0 {name=l34 lab=code1_b}
C {lab_pin.sym} 1220 530 0 1 {name=l35 lab=main1}
C {lab_pin.sym} 1220 500 0 1 {name=l36 lab=vcc}
T {switch scaled by bit weight (2 units per side)} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 500 0 0 {name=Moff_main1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l37 lab=v_off}
C {lab_pin.sym} 1680 500 0 0 {name=l38 lab=code1}
C {lab_pin.sym} 1720 530 0 1 {name=l39 lab=main1}
C {lab_pin.sym} 1720 500 0 1 {name=l40 lab=vcc}
T {switch scaled by bit weight (2 units per side)} 1740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=Mon_dump1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l41 lab=v_on}
C {lab_pin.sym} 1180 800 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 1220 830 0 1 {name=l43 lab=dump1}
C {lab_pin.sym} 1220 800 0 1 {name=l44 lab=vcc}
T {switch scaled by bit weight (2 units per side)} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 800 0 0 {name=Moff_dump1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l45 lab=v_off}
C {lab_pin.sym} 1680 800 0 0 {name=l46 lab=code1_b}
C {lab_pin.sym} 1720 830 0 1 {name=l47 lab=dump1}
C {lab_pin.sym} 1720 800 0 1 {name=l48 lab=vcc}
T {switch scaled by bit weight (2 units per side)} 1740 790 0 0 0.2 0.2 {}
T {bit 2} 2400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Minvp2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=code2}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=code2_b}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=vcc}
T {inverter, gate load only} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=Minvn2 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l53 lab=code2_b}
C {lab_pin.sym} 2380 200 0 0 {name=l54 lab=code2}
C {lab_pin.sym} 2420 230 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 2420 200 0 1 {name=l56 lab=gnd}
T {inverter} 2440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 500 0 0 {name=Mon_main2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l57 lab=v_on}
C {lab_pin.sym} 2380 500 0 0 {name=l58 lab=code2_b}
C {lab_pin.sym} 2420 530 0 1 {name=l59 lab=main2}
C {lab_pin.sym} 2420 500 0 1 {name=l60 lab=vcc}
T {switch scaled by bit weight (4 units per side)} 2440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 500 0 0 {name=Moff_main2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l61 lab=v_off}
C {lab_pin.sym} 2880 500 0 0 {name=l62 lab=code2}
C {lab_pin.sym} 2920 530 0 1 {name=l63 lab=main2}
C {lab_pin.sym} 2920 500 0 1 {name=l64 lab=vcc}
T {switch scaled by bit weight (4 units per side)} 2940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=Mon_dump2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l65 lab=v_on}
C {lab_pin.sym} 2380 800 0 0 {name=l66 lab=code2}
C {lab_pin.sym} 2420 830 0 1 {name=l67 lab=dump2}
C {lab_pin.sym} 2420 800 0 1 {name=l68 lab=vcc}
T {switch scaled by bit weight (4 units per side)} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 800 0 0 {name=Moff_dump2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l69 lab=v_off}
C {lab_pin.sym} 2880 800 0 0 {name=l70 lab=code2_b}
C {lab_pin.sym} 2920 830 0 1 {name=l71 lab=dump2}
C {lab_pin.sym} 2920 800 0 1 {name=l72 lab=vcc}
T {switch scaled by bit weight (4 units per side)} 2940 790 0 0 0.2 0.2 {}
T {bit 3} 3600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=Minvp3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 3580 0 0 0 {name=l74 lab=code3}
C {lab_pin.sym} 3620 30 0 1 {name=l75 lab=code3_b}
C {lab_pin.sym} 3620 0 0 1 {name=l76 lab=vcc}
T {inverter, gate load only} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=Minvn3 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l77 lab=code3_b}
C {lab_pin.sym} 3580 200 0 0 {name=l78 lab=code3}
C {lab_pin.sym} 3620 230 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 3620 200 0 1 {name=l80 lab=gnd}
T {inverter} 3640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 500 0 0 {name=Mon_main3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=l81 lab=v_on}
C {lab_pin.sym} 3580 500 0 0 {name=l82 lab=code3_b}
C {lab_pin.sym} 3620 530 0 1 {name=l83 lab=main3}
C {lab_pin.sym} 3620 500 0 1 {name=l84 lab=vcc}
T {switch scaled by bit weight (8 units per side)} 3640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 500 0 0 {name=Moff_main3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 470 0 1 {name=l85 lab=v_off}
C {lab_pin.sym} 4080 500 0 0 {name=l86 lab=code3}
C {lab_pin.sym} 4120 530 0 1 {name=l87 lab=main3}
C {lab_pin.sym} 4120 500 0 1 {name=l88 lab=vcc}
T {switch scaled by bit weight (8 units per side)} 4140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 800 0 0 {name=Mon_dump3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l89 lab=v_on}
C {lab_pin.sym} 3580 800 0 0 {name=l90 lab=code3}
C {lab_pin.sym} 3620 830 0 1 {name=l91 lab=dump3}
C {lab_pin.sym} 3620 800 0 1 {name=l92 lab=vcc}
T {switch scaled by bit weight (8 units per side)} 3640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 800 0 0 {name=Moff_dump3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 770 0 1 {name=l93 lab=v_off}
C {lab_pin.sym} 4080 800 0 0 {name=l94 lab=code3_b}
C {lab_pin.sym} 4120 830 0 1 {name=l95 lab=dump3}
C {lab_pin.sym} 4120 800 0 1 {name=l96 lab=vcc}
T {switch scaled by bit weight (8 units per side)} 4140 790 0 0 0.2 0.2 {}
