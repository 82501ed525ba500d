v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gilbert mixer: RF pair on split resistor tails, switching quad, resistor loads} -1000 -300 0 0 0.5 0.5 {}
T {The tails are rppd like the reference resistor behind vb_mix, so the current follows iref} -1000 -240 0 0 0.3 0.3 {}
T {Each RF emitter has its own tail and the degeneration meets across Ce. A DC imbalance of the RF pair is commuted
by the quad to the LO frequency at the IF, so the pair is split into units and sees 106 ohm of DC degeneration.} -1000 -210 0 0 0.3 0.3 {}
T {pdb is not used in this cell} -1000 -130 0 0 0.3 0.3 {}
C {iopin.sym} 200 740 0 1 {name=p1 lab=rf_p}
C {iopin.sym} 2800 740 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -1000 300 0 1 {name=p3 lab=lo_p}
C {iopin.sym} 4000 300 0 0 {name=p4 lab=lo_n}
C {iopin.sym} 800 200 0 0 {name=p5 lab=if_p}
C {iopin.sym} 2200 200 0 1 {name=p6 lab=if_n}
C {iopin.sym} 520 770 0 0 {name=p7 lab=vb_mix}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vb_quad}
C {iopin.sym} 1100 770 0 0 {name=p9 lab=vmid}
C {iopin.sym} -640 1400 0 1 {name=p10 lab=pdx}
C {iopin.sym} -1000 1550 0 1 {name=p11 lab=pdb}
C {iopin.sym} 0 0 0 1 {name=p12 lab=vcc}
C {iopin.sym} -1000 1200 0 1 {name=p13 lab=gnd}
N 0 0 2600 0 {lab=vcc}
N -1000 1200 3900 1200 {lab=gnd}
T {LO termination and coupling} -1000 180 0 0 0.3 0.3 {}
N -1000 300 -450 300 {lab=lo_p}
N -900 300 -900 340 {lab=lo_p}
C {sg13g2_pr/rppd.sym} -900 370 0 1 {name=R3 w=8e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm, half the LO termination} -875 275 0 0 0.2 0.2 {}
N -900 400 -900 1200 {lab=gnd}
N -700 300 -700 340 {lab=lo_p}
C {sg13g2_pr/cap_cpara.sym} -700 370 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
T {LO pad routing} -690 420 0 0 0.2 0.2 {}
N -700 400 -700 1200 {lab=gnd}
N -450 300 -450 340 {lab=lo_p}
C {sg13g2_pr/cap_cmim.sym} -450 370 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, 12 ohm at 13 GHz} -440 420 0 0 0.2 0.2 {}
N -450 400 -450 450 {lab=quad_base_p}
N -450 450 480 450 {lab=quad_base_p}
C {lab_wire.sym} 200 450 0 0 {name=l1 lab=quad_base_p}
N -200 320 -200 350 {lab=vb_quad}
C {sg13g2_pr/rppd.sym} -200 380 0 0 {name=R5 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 k, 1 ns with C7 on release} -190 475 0 0 0.2 0.2 {}
N -200 410 -200 450 {lab=quad_base_p}
N 100 450 100 490 {lab=quad_base_p}
C {sg13g2_pr/cap_cpara.sym} 100 520 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
T {quad base wiring} 110 575 0 0 0.2 0.2 {}
N 100 550 100 1200 {lab=gnd}
T {side p} 300 -100 0 0 0.4 0.4 {}
N 400 0 400 70 {lab=vcc}
C {sg13g2_pr/rppd.sym} 400 100 0 1 {name=R1 w=4e-6 l=3.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {225 ohm, 0.56 V drop at 2.5 mA} 260 78 0 1 0.2 0.2 {}
N 400 130 400 200 {lab=if_p}
N 550 0 550 70 {lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 550 100 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF, with Cd the load pole} 560 150 0 0 0.2 0.2 {}
N 550 130 550 200 {lab=if_p}
N 400 200 800 200 {lab=if_p}
N 700 200 700 240 {lab=if_p}
C {sg13g2_pr/cap_cpara.sym} 700 270 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {wiring to the IF buffer} 710 345 0 0 0.2 0.2 {}
N 700 300 700 320 {lab=gnd}
C {lab_pin.sym} 700 320 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 450 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {1.25 mA in one emitter, near peak fT} 530 478 0 0 0.2 0.2 {}
N 520 420 520 380 {lab=if_n}
C {lab_pin.sym} 520 380 0 1 {name=l3 lab=if_n}
N 520 450 600 450 {lab=gnd}
C {lab_pin.sym} 600 450 0 1 {name=l4 lab=gnd}
N 520 480 520 520 {lab=quad_emitter_p}
C {sg13g2_pr/npn13G2.sym} 950 450 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {1.25 mA in one emitter, near peak fT} 980 478 0 0 0.2 0.2 {}
N 970 420 970 380 {lab=if_p}
C {lab_pin.sym} 970 380 0 1 {name=l5 lab=if_p}
N 890 450 930 450 {lab=quad_base_n}
C {lab_pin.sym} 890 450 0 0 {name=l6 lab=quad_base_n}
N 970 450 1050 450 {lab=gnd}
C {lab_pin.sym} 1050 450 0 1 {name=l7 lab=gnd}
N 970 480 970 520 {lab=quad_emitter_p}
N 380 520 1100 520 {lab=quad_emitter_p}
C {lab_wire.sym} 1000 520 0 0 {name=l8 lab=quad_emitter_p}
N 380 520 380 560 {lab=quad_emitter_p}
C {sg13g2_pr/cap_cpara.sym} 380 590 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
T {quad emitter wiring} 390 680 0 0 0.2 0.2 {}
N 380 620 380 640 {lab=gnd}
C {lab_pin.sym} 380 640 0 1 {name=l9 lab=gnd}
N 1100 520 1100 560 {lab=quad_emitter_p}
C {sg13g2_pr/rppd.sym} 1100 590 0 1 {name=R12 w=0.5e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 k} 1125 568 0 0 0.2 0.2 {}
N 1100 620 1100 680 {lab=keeper_p}
C {lab_wire.sym} 1100 655 0 0 {name=l10 lab=keeper_p}
C {sg13g2_pr/rppd.sym} 1100 710 0 1 {name=R14 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10 k to vmid, holds the quad emitter near vmid while the RF pair is off} 1125 688 0 0 0.2 0.2 {}
N 1100 740 1100 770 {lab=vmid}
N 670 520 670 870 {lab=quad_emitter_p}
N 200 740 300 740 {lab=rf_p}
N 300 740 300 770 {lab=rf_p}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 1 {name=C13 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {0.5 pF, 0.5 ns with R7} 285 757 0 1 0.2 0.2 {}
N 300 830 300 900 {lab=rf_base_p}
N 300 900 630 900 {lab=rf_base_p}
C {lab_wire.sym} 580 900 0 0 {name=l11 lab=rf_base_p}
N 520 770 520 800 {lab=vb_mix}
C {sg13g2_pr/rppd.sym} 520 830 0 1 {name=R7 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 k, 5 mV base drop} 545 808 0 0 0.2 0.2 {}
N 520 860 520 900 {lab=rf_base_p}
N 380 900 380 940 {lab=rf_base_p}
C {sg13g2_pr/cap_cpara.sym} 380 970 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
T {RF base wiring} 390 1045 0 0 0.2 0.2 {}
N 380 1000 380 1200 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 650 900 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
T {2.5 mA in eight one-emitter units, each its own mismatch draw} 680 928 0 0 0.2 0.2 {}
N 670 900 750 900 {lab=gnd}
C {lab_pin.sym} 750 900 0 1 {name=l12 lab=gnd}
N 670 930 670 960 {lab=rf_emitter_p}
N 670 960 670 1000 {lab=rf_emitter_p}
N 560 960 670 960 {lab=rf_emitter_p}
C {sg13g2_pr/rppd.sym} 560 1030 0 1 {name=Rt_p[63:0] w=2e-6 l=51.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {106 ohm tail as 64 units, 2.5 mA; each unit draws its own sheet resistance} 525 1008 0 1 0.2 0.2 {}
N 560 960 560 1000 {lab=rf_emitter_p}
N 560 1060 560 1200 {lab=gnd}
C {lab_wire.sym} 670 970 0 0 {name=l13 lab=rf_emitter_p}
C {sg13g2_pr/rppd.sym} 670 1030 0 0 {name=R9 w=10e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {25 ohm, with the tails 41 ohm between the emitters, sets the gain} 695 1008 0 0 0.2 0.2 {}
N 670 1060 670 1080 {lab=deg_p}
N 670 1080 1500 1080 {lab=deg_p}
C {lab_wire.sym} 1000 1080 0 0 {name=l14 lab=deg_p}
C {sg13g2_pr/cap_cmim.sym} 1500 1110 0 0 {name=Ce model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {5 pF, 16 ohm at 2 GHz} 1620 1100 0 0 0.2 0.2 {}
N 1500 1140 2330 1140 {lab=deg_n}
C {lab_wire.sym} 2000 1140 0 0 {name=l14b lab=deg_n}
T {side n} 2500 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1500 160 0 0 {name=Cd model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
T {0.2 pF across the loads; with C1 and C2 a pole near 1.2 GHz takes the LO down before the buffer} 1620 150 0 0 0.2 0.2 {}
N 1500 100 1500 130 {lab=if_p}
C {lab_pin.sym} 1500 100 0 0 {name=l70 lab=if_p}
N 1500 190 1500 220 {lab=if_n}
C {lab_pin.sym} 1500 220 0 0 {name=l71 lab=if_n}
N 2600 0 2600 70 {lab=vcc}
C {sg13g2_pr/rppd.sym} 2600 100 0 0 {name=R2 w=4e-6 l=3.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {225 ohm, 0.56 V drop at 2.5 mA} 2740 78 0 0 0.2 0.2 {}
N 2600 130 2600 200 {lab=if_n}
N 2450 0 2450 70 {lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 2450 100 0 1 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF, with Cd the load pole} 2440 150 0 1 0.2 0.2 {}
N 2450 130 2450 200 {lab=if_n}
N 2200 200 2600 200 {lab=if_n}
N 2300 200 2300 240 {lab=if_n}
C {sg13g2_pr/cap_cpara.sym} 2300 270 0 1 {name=C4 model=cparasitic C=20f spiceprefix=X}
T {wiring to the IF buffer} 2290 345 0 1 0.2 0.2 {}
N 2300 300 2300 320 {lab=gnd}
C {lab_pin.sym} 2300 320 0 0 {name=l21 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2500 450 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {1.25 mA in one emitter, near peak fT} 2470 478 0 1 0.2 0.2 {}
N 2480 420 2480 380 {lab=if_n}
C {lab_pin.sym} 2480 380 0 0 {name=l22 lab=if_n}
N 2480 450 2400 450 {lab=gnd}
C {lab_pin.sym} 2400 450 0 0 {name=l23 lab=gnd}
N 2480 480 2480 520 {lab=quad_emitter_n}
C {sg13g2_pr/npn13G2.sym} 2050 450 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {1.25 mA in one emitter, near peak fT} 2020 478 0 1 0.2 0.2 {}
N 2030 420 2030 380 {lab=if_p}
C {lab_pin.sym} 2030 380 0 0 {name=l24 lab=if_p}
N 2070 450 2110 450 {lab=quad_base_p}
C {lab_pin.sym} 2110 450 0 1 {name=l25 lab=quad_base_p}
N 2030 450 1950 450 {lab=gnd}
C {lab_pin.sym} 1950 450 0 0 {name=l26 lab=gnd}
N 2030 480 2030 520 {lab=quad_emitter_n}
N 1900 520 2620 520 {lab=quad_emitter_n}
C {lab_wire.sym} 2000 520 0 1 {name=l27 lab=quad_emitter_n}
N 2620 520 2620 560 {lab=quad_emitter_n}
C {sg13g2_pr/cap_cpara.sym} 2620 590 0 1 {name=C6 model=cparasitic C=5f spiceprefix=X}
T {quad emitter wiring} 2610 680 0 1 0.2 0.2 {}
N 2620 620 2620 640 {lab=gnd}
C {lab_pin.sym} 2620 640 0 0 {name=l28 lab=gnd}
N 1900 520 1900 560 {lab=quad_emitter_n}
C {sg13g2_pr/rppd.sym} 1900 590 0 0 {name=R13 w=0.5e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 k} 1875 568 0 1 0.2 0.2 {}
N 1900 620 1900 680 {lab=keeper_n}
C {lab_wire.sym} 1900 655 0 1 {name=l29 lab=keeper_n}
C {sg13g2_pr/rppd.sym} 1900 710 0 0 {name=R15 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10 k to vmid} 1875 688 0 1 0.2 0.2 {}
N 1900 740 1900 770 {lab=vmid}
C {lab_pin.sym} 1900 770 0 0 {name=l30 lab=vmid}
N 2330 520 2330 870 {lab=quad_emitter_n}
N 2700 740 2800 740 {lab=rf_n}
N 2700 740 2700 770 {lab=rf_n}
C {sg13g2_pr/cap_cmim.sym} 2700 800 0 0 {name=C14 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {0.5 pF, 0.5 ns with R8} 2715 757 0 0 0.2 0.2 {}
N 2700 830 2700 900 {lab=rf_base_n}
N 2370 900 2700 900 {lab=rf_base_n}
C {lab_wire.sym} 2420 900 0 1 {name=l31 lab=rf_base_n}
N 2480 770 2480 800 {lab=vb_mix}
C {lab_pin.sym} 2480 770 0 1 {name=l32 lab=vb_mix}
C {sg13g2_pr/rppd.sym} 2480 830 0 0 {name=R8 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 k, 5 mV base drop} 2455 808 0 1 0.2 0.2 {}
N 2480 860 2480 900 {lab=rf_base_n}
N 2620 900 2620 940 {lab=rf_base_n}
C {sg13g2_pr/cap_cpara.sym} 2620 970 0 1 {name=C16 model=cparasitic C=10f spiceprefix=X}
T {RF base wiring} 2610 1045 0 1 0.2 0.2 {}
N 2620 1000 2620 1200 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2350 900 0 1 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
T {2.5 mA in eight one-emitter units, each its own mismatch draw} 2320 928 0 1 0.2 0.2 {}
N 2330 900 2250 900 {lab=gnd}
C {lab_pin.sym} 2250 900 0 0 {name=l33 lab=gnd}
N 2330 930 2330 960 {lab=rf_emitter_n}
N 2330 960 2330 1000 {lab=rf_emitter_n}
N 2330 960 2440 960 {lab=rf_emitter_n}
C {sg13g2_pr/rppd.sym} 2440 1030 0 0 {name=Rt_n[63:0] w=2e-6 l=51.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {106 ohm tail as 64 units, 2.5 mA; each unit draws its own sheet resistance} 2475 1008 0 0 0.2 0.2 {}
N 2440 960 2440 1000 {lab=rf_emitter_n}
N 2440 1060 2440 1200 {lab=gnd}
C {lab_wire.sym} 2330 970 0 1 {name=l34 lab=rf_emitter_n}
C {sg13g2_pr/rppd.sym} 2330 1030 0 1 {name=R10 w=10e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {25 ohm, sets the gain} 2305 1008 0 1 0.2 0.2 {}
N 2330 1060 2330 1140 {lab=deg_n}
T {LO termination and coupling} 3500 180 0 0 0.3 0.3 {}
N 3450 300 4000 300 {lab=lo_n}
N 3900 300 3900 340 {lab=lo_n}
C {sg13g2_pr/rppd.sym} 3900 370 0 0 {name=R4 w=8e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm, half the LO termination} 3875 275 0 1 0.2 0.2 {}
N 3900 400 3900 1200 {lab=gnd}
N 3700 300 3700 340 {lab=lo_n}
C {sg13g2_pr/cap_cpara.sym} 3700 370 0 1 {name=C10 model=cparasitic C=20f spiceprefix=X}
T {LO pad routing} 3690 420 0 1 0.2 0.2 {}
N 3700 400 3700 1200 {lab=gnd}
N 3450 300 3450 340 {lab=lo_n}
C {sg13g2_pr/cap_cmim.sym} 3450 370 0 1 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, 12 ohm at 13 GHz} 3440 420 0 1 0.2 0.2 {}
N 3450 400 3450 450 {lab=quad_base_n}
N 2520 450 3450 450 {lab=quad_base_n}
C {lab_wire.sym} 2800 450 0 1 {name=l35 lab=quad_base_n}
N 3200 320 3200 350 {lab=vb_quad}
C {lab_pin.sym} 3200 320 0 1 {name=l36 lab=vb_quad}
C {sg13g2_pr/rppd.sym} 3200 380 0 1 {name=R6 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 k, 1 ns with C8 on release} 3190 475 0 1 0.2 0.2 {}
N 3200 410 3200 450 {lab=quad_base_n}
N 2900 450 2900 490 {lab=quad_base_n}
C {sg13g2_pr/cap_cpara.sym} 2900 520 0 1 {name=C12 model=cparasitic C=10f spiceprefix=X}
T {quad base wiring} 2890 575 0 1 0.2 0.2 {}
N 2900 550 2900 1200 {lab=gnd}
T {power-down holds} -700 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 1400 0 0 {name=M1 l=0.45u w=250u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 7 ohm LO short} -640 1310 0 0 0.2 0.2 {}
N -580 1340 -580 1370 {lab=lo_p}
C {lab_pin.sym} -580 1340 0 1 {name=l41 lab=lo_p}
N -580 1430 -580 1460 {lab=lo_n}
C {lab_pin.sym} -580 1460 0 1 {name=l42 lab=lo_n}
N -640 1400 -620 1400 {lab=pdx}
N -580 1400 -470 1400 {lab=gnd}
C {lab_pin.sym} -470 1400 0 1 {name=l43 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1400 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Q3 base to emitter} -240 1310 0 0 0.2 0.2 {}
N -180 1340 -180 1370 {lab=quad_base_p}
C {lab_pin.sym} -180 1340 0 1 {name=l44 lab=quad_base_p}
N -180 1430 -180 1460 {lab=quad_emitter_p}
C {lab_pin.sym} -180 1460 0 1 {name=l45 lab=quad_emitter_p}
N -240 1400 -220 1400 {lab=pdx}
C {lab_pin.sym} -240 1400 0 0 {name=l46 lab=pdx}
N -180 1400 -70 1400 {lab=gnd}
C {lab_pin.sym} -70 1400 0 1 {name=l47 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Q4 base to emitter} 160 1310 0 0 0.2 0.2 {}
N 220 1340 220 1370 {lab=quad_base_n}
C {lab_pin.sym} 220 1340 0 1 {name=l48 lab=quad_base_n}
N 220 1430 220 1460 {lab=quad_emitter_p}
C {lab_pin.sym} 220 1460 0 1 {name=l49 lab=quad_emitter_p}
N 160 1400 180 1400 {lab=pdx}
C {lab_pin.sym} 160 1400 0 0 {name=l50 lab=pdx}
N 220 1400 330 1400 {lab=gnd}
C {lab_pin.sym} 330 1400 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Q5 base to emitter} 560 1310 0 0 0.2 0.2 {}
N 620 1340 620 1370 {lab=quad_base_p}
C {lab_pin.sym} 620 1340 0 1 {name=l52 lab=quad_base_p}
N 620 1430 620 1460 {lab=quad_emitter_n}
C {lab_pin.sym} 620 1460 0 1 {name=l53 lab=quad_emitter_n}
N 560 1400 580 1400 {lab=pdx}
C {lab_pin.sym} 560 1400 0 0 {name=l54 lab=pdx}
N 620 1400 730 1400 {lab=gnd}
C {lab_pin.sym} 730 1400 0 1 {name=l55 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Q6 base to emitter} 960 1310 0 0 0.2 0.2 {}
N 1020 1340 1020 1370 {lab=quad_base_n}
C {lab_pin.sym} 1020 1340 0 1 {name=l56 lab=quad_base_n}
N 1020 1430 1020 1460 {lab=quad_emitter_n}
C {lab_pin.sym} 1020 1460 0 1 {name=l57 lab=quad_emitter_n}
N 960 1400 980 1400 {lab=pdx}
C {lab_pin.sym} 960 1400 0 0 {name=l58 lab=pdx}
N 1020 1400 1130 1400 {lab=gnd}
C {lab_pin.sym} 1130 1400 0 1 {name=l59 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Q1 base to emitter} 1360 1310 0 0 0.2 0.2 {}
N 1420 1340 1420 1370 {lab=rf_base_p}
C {lab_pin.sym} 1420 1340 0 1 {name=l60 lab=rf_base_p}
N 1420 1430 1420 1460 {lab=rf_emitter_p}
C {lab_pin.sym} 1420 1460 0 1 {name=l61 lab=rf_emitter_p}
N 1360 1400 1380 1400 {lab=pdx}
C {lab_pin.sym} 1360 1400 0 0 {name=l62 lab=pdx}
N 1420 1400 1530 1400 {lab=gnd}
C {lab_pin.sym} 1530 1400 0 1 {name=l63 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Q2 base to emitter} 1760 1310 0 0 0.2 0.2 {}
N 1820 1340 1820 1370 {lab=rf_base_n}
C {lab_pin.sym} 1820 1340 0 1 {name=l64 lab=rf_base_n}
N 1820 1430 1820 1460 {lab=rf_emitter_n}
C {lab_pin.sym} 1820 1460 0 1 {name=l65 lab=rf_emitter_n}
N 1760 1400 1780 1400 {lab=pdx}
C {lab_pin.sym} 1760 1400 0 0 {name=l66 lab=pdx}
N 1820 1400 1930 1400 {lab=gnd}
C {lab_pin.sym} 1930 1400 0 1 {name=l67 lab=gnd}
