v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain switch with one inverter per code bit and PMOS switches that put each steering line on v_on or v_off} -100 -300 0 0 0.5 0.5 {}
T {1 um of switch per steering unit, so every unit sees the same line impedance} -100 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 400 0 1 {name=p1 lab=code0}
C {iopin.sym} 1300 400 0 1 {name=p2 lab=code1}
C {iopin.sym} 2600 400 0 1 {name=p3 lab=code2}
C {iopin.sym} 3900 400 0 1 {name=p4 lab=code3}
C {iopin.sym} 620 400 0 0 {name=p5 lab=main0}
C {iopin.sym} 1920 400 0 0 {name=p6 lab=main1}
C {iopin.sym} 3220 400 0 0 {name=p7 lab=main2}
C {iopin.sym} 4520 400 0 0 {name=p8 lab=main3}
C {iopin.sym} 970 400 0 0 {name=p9 lab=dump0}
C {iopin.sym} 2270 400 0 0 {name=p10 lab=dump1}
C {iopin.sym} 3570 400 0 0 {name=p11 lab=dump2}
C {iopin.sym} 4870 400 0 0 {name=p12 lab=dump3}
C {iopin.sym} 300 120 0 1 {name=p13 lab=v_on}
C {iopin.sym} 300 680 0 1 {name=p14 lab=v_off}
C {iopin.sym} -100 0 0 1 {name=p15 lab=vcc}
C {iopin.sym} -100 800 0 1 {name=p16 lab=gnd}
N -100 0 4020 0 {lab=vcc}
N -100 800 4020 800 {lab=gnd}
T {bit 0} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=Minvp0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter, gate load only} 130 338 0 0 0.2 0.2 {}
N 120 0 120 270 {lab=vcc}
N 120 270 120 300 {lab=vcc}
N 120 330 120 470 {lab=code0_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=Minvn0 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 130 538 0 0 0.2 0.2 {}
N 120 500 120 530 {lab=gnd}
N 120 530 120 800 {lab=gnd}
N 80 300 80 500 {lab=code0}
N 0 400 80 400 {lab=code0}
N 120 400 220 400 {lab=code0_b}
C {lab_pin.sym} 220 400 0 1 {name=l1 lab=code0_b}
N 300 120 850 120 {lab=v_on}
N 300 680 850 680 {lab=v_off}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 250 0 0 {name=Mon_main0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 unit per side} 510 288 0 0 0.2 0.2 {}
N 500 120 500 220 {lab=v_on}
N 500 280 500 520 {lab=main0}
N 420 250 460 250 {lab=code0_b}
C {lab_pin.sym} 420 250 0 0 {name=l2 lab=code0_b}
N 500 250 610 250 {lab=vcc}
C {lab_pin.sym} 610 250 0 1 {name=l3 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 550 2 1 {name=Moff_main0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 unit per side} 510 600 0 0 0.2 0.2 {}
N 500 580 500 680 {lab=v_off}
N 420 550 460 550 {lab=code0}
C {lab_pin.sym} 420 550 0 0 {name=l4 lab=code0}
N 500 550 610 550 {lab=vcc}
C {lab_pin.sym} 610 550 0 1 {name=l5 lab=vcc}
N 500 400 620 400 {lab=main0}
C {sg13g2_pr/sg13_hv_pmos.sym} 830 250 0 0 {name=Mon_dump0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 unit per side} 860 288 0 0 0.2 0.2 {}
N 850 120 850 220 {lab=v_on}
N 850 280 850 520 {lab=dump0}
N 770 250 810 250 {lab=code0}
C {lab_pin.sym} 770 250 0 0 {name=l6 lab=code0}
N 850 250 960 250 {lab=vcc}
C {lab_pin.sym} 960 250 0 1 {name=l7 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 830 550 2 1 {name=Moff_dump0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 unit per side} 860 600 0 0 0.2 0.2 {}
N 850 580 850 680 {lab=v_off}
N 770 550 810 550 {lab=code0_b}
C {lab_pin.sym} 770 550 0 0 {name=l8 lab=code0_b}
N 850 550 960 550 {lab=vcc}
C {lab_pin.sym} 960 550 0 1 {name=l9 lab=vcc}
N 850 400 970 400 {lab=dump0}
T {bit 1} 1300 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=Minvp1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter, gate load only} 1430 338 0 0 0.2 0.2 {}
N 1420 0 1420 270 {lab=vcc}
N 1420 270 1420 300 {lab=vcc}
N 1420 330 1420 470 {lab=code1_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=Minvn1 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 1430 538 0 0 0.2 0.2 {}
N 1420 500 1420 530 {lab=gnd}
N 1420 530 1420 800 {lab=gnd}
N 1380 300 1380 500 {lab=code1}
N 1300 400 1380 400 {lab=code1}
N 1420 400 1520 400 {lab=code1_b}
C {lab_pin.sym} 1520 400 0 1 {name=l11 lab=code1_b}
N 1600 120 2150 120 {lab=v_on}
C {lab_pin.sym} 1600 120 0 0 {name=l12 lab=v_on}
N 1600 680 2150 680 {lab=v_off}
C {lab_pin.sym} 1600 680 0 0 {name=l13 lab=v_off}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 250 0 0 {name=Mon_main1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 units per side} 1810 288 0 0 0.2 0.2 {}
N 1800 120 1800 220 {lab=v_on}
N 1800 280 1800 520 {lab=main1}
N 1720 250 1760 250 {lab=code1_b}
C {lab_pin.sym} 1720 250 0 0 {name=l14 lab=code1_b}
N 1800 250 1910 250 {lab=vcc}
C {lab_pin.sym} 1910 250 0 1 {name=l15 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 550 2 1 {name=Moff_main1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 units per side} 1810 600 0 0 0.2 0.2 {}
N 1800 580 1800 680 {lab=v_off}
N 1720 550 1760 550 {lab=code1}
C {lab_pin.sym} 1720 550 0 0 {name=l16 lab=code1}
N 1800 550 1910 550 {lab=vcc}
C {lab_pin.sym} 1910 550 0 1 {name=l17 lab=vcc}
N 1800 400 1920 400 {lab=main1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 250 0 0 {name=Mon_dump1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 units per side} 2160 288 0 0 0.2 0.2 {}
N 2150 120 2150 220 {lab=v_on}
N 2150 280 2150 520 {lab=dump1}
N 2070 250 2110 250 {lab=code1}
C {lab_pin.sym} 2070 250 0 0 {name=l18 lab=code1}
N 2150 250 2260 250 {lab=vcc}
C {lab_pin.sym} 2260 250 0 1 {name=l19 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 550 2 1 {name=Moff_dump1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 units per side} 2160 600 0 0 0.2 0.2 {}
N 2150 580 2150 680 {lab=v_off}
N 2070 550 2110 550 {lab=code1_b}
C {lab_pin.sym} 2070 550 0 0 {name=l20 lab=code1_b}
N 2150 550 2260 550 {lab=vcc}
C {lab_pin.sym} 2260 550 0 1 {name=l21 lab=vcc}
N 2150 400 2270 400 {lab=dump1}
T {bit 2} 2600 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 300 0 0 {name=Minvp2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter, gate load only} 2730 338 0 0 0.2 0.2 {}
N 2720 0 2720 270 {lab=vcc}
N 2720 270 2720 300 {lab=vcc}
N 2720 330 2720 470 {lab=code2_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=Minvn2 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 2730 538 0 0 0.2 0.2 {}
N 2720 500 2720 530 {lab=gnd}
N 2720 530 2720 800 {lab=gnd}
N 2680 300 2680 500 {lab=code2}
N 2600 400 2680 400 {lab=code2}
N 2720 400 2820 400 {lab=code2_b}
C {lab_pin.sym} 2820 400 0 1 {name=l31 lab=code2_b}
N 2900 120 3450 120 {lab=v_on}
C {lab_pin.sym} 2900 120 0 0 {name=l32 lab=v_on}
N 2900 680 3450 680 {lab=v_off}
C {lab_pin.sym} 2900 680 0 0 {name=l33 lab=v_off}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 250 0 0 {name=Mon_main2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units per side} 3110 288 0 0 0.2 0.2 {}
N 3100 120 3100 220 {lab=v_on}
N 3100 280 3100 520 {lab=main2}
N 3020 250 3060 250 {lab=code2_b}
C {lab_pin.sym} 3020 250 0 0 {name=l34 lab=code2_b}
N 3100 250 3210 250 {lab=vcc}
C {lab_pin.sym} 3210 250 0 1 {name=l35 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 550 2 1 {name=Moff_main2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units per side} 3110 600 0 0 0.2 0.2 {}
N 3100 580 3100 680 {lab=v_off}
N 3020 550 3060 550 {lab=code2}
C {lab_pin.sym} 3020 550 0 0 {name=l36 lab=code2}
N 3100 550 3210 550 {lab=vcc}
C {lab_pin.sym} 3210 550 0 1 {name=l37 lab=vcc}
N 3100 400 3220 400 {lab=main2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 250 0 0 {name=Mon_dump2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units per side} 3460 288 0 0 0.2 0.2 {}
N 3450 120 3450 220 {lab=v_on}
N 3450 280 3450 520 {lab=dump2}
N 3370 250 3410 250 {lab=code2}
C {lab_pin.sym} 3370 250 0 0 {name=l38 lab=code2}
N 3450 250 3560 250 {lab=vcc}
C {lab_pin.sym} 3560 250 0 1 {name=l39 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 550 2 1 {name=Moff_dump2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 units per side} 3460 600 0 0 0.2 0.2 {}
N 3450 580 3450 680 {lab=v_off}
N 3370 550 3410 550 {lab=code2_b}
C {lab_pin.sym} 3370 550 0 0 {name=l40 lab=code2_b}
N 3450 550 3560 550 {lab=vcc}
C {lab_pin.sym} 3560 550 0 1 {name=l41 lab=vcc}
N 3450 400 3570 400 {lab=dump2}
T {bit 3} 3900 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 300 0 0 {name=Minvp3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter, gate load only} 4030 338 0 0 0.2 0.2 {}
N 4020 0 4020 270 {lab=vcc}
N 4020 270 4020 300 {lab=vcc}
N 4020 330 4020 470 {lab=code3_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 500 0 0 {name=Minvn3 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4030 538 0 0 0.2 0.2 {}
N 4020 500 4020 530 {lab=gnd}
N 4020 530 4020 800 {lab=gnd}
N 3980 300 3980 500 {lab=code3}
N 3900 400 3980 400 {lab=code3}
N 4020 400 4120 400 {lab=code3_b}
C {lab_pin.sym} 4120 400 0 1 {name=l51 lab=code3_b}
N 4200 120 4750 120 {lab=v_on}
C {lab_pin.sym} 4200 120 0 0 {name=l52 lab=v_on}
N 4200 680 4750 680 {lab=v_off}
C {lab_pin.sym} 4200 680 0 0 {name=l53 lab=v_off}
C {sg13g2_pr/sg13_hv_pmos.sym} 4380 250 0 0 {name=Mon_main3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 units per side} 4410 288 0 0 0.2 0.2 {}
N 4400 120 4400 220 {lab=v_on}
N 4400 280 4400 520 {lab=main3}
N 4320 250 4360 250 {lab=code3_b}
C {lab_pin.sym} 4320 250 0 0 {name=l54 lab=code3_b}
N 4400 250 4510 250 {lab=vcc}
C {lab_pin.sym} 4510 250 0 1 {name=l55 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4380 550 2 1 {name=Moff_main3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 units per side} 4410 600 0 0 0.2 0.2 {}
N 4400 580 4400 680 {lab=v_off}
N 4320 550 4360 550 {lab=code3}
C {lab_pin.sym} 4320 550 0 0 {name=l56 lab=code3}
N 4400 550 4510 550 {lab=vcc}
C {lab_pin.sym} 4510 550 0 1 {name=l57 lab=vcc}
N 4400 400 4520 400 {lab=main3}
C {sg13g2_pr/sg13_hv_pmos.sym} 4730 250 0 0 {name=Mon_dump3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 units per side} 4760 288 0 0 0.2 0.2 {}
N 4750 120 4750 220 {lab=v_on}
N 4750 280 4750 520 {lab=dump3}
N 4670 250 4710 250 {lab=code3}
C {lab_pin.sym} 4670 250 0 0 {name=l58 lab=code3}
N 4750 250 4860 250 {lab=vcc}
C {lab_pin.sym} 4860 250 0 1 {name=l59 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4730 550 2 1 {name=Moff_dump3 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 units per side} 4760 600 0 0 0.2 0.2 {}
N 4750 580 4750 680 {lab=v_off}
N 4670 550 4710 550 {lab=code3_b}
C {lab_pin.sym} 4670 550 0 0 {name=l60 lab=code3_b}
N 4750 550 4860 550 {lab=vcc}
C {lab_pin.sym} 4860 550 0 1 {name=l61 lab=vcc}
N 4750 400 4870 400 {lab=dump3}
