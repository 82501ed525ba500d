v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer: drawn by xschem/mixer.py, change that script and run make schematics} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -600 -820 0 0 {name=p5 lab=if_p}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=if_n}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=vb_mix}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=vb_quad}
C {iopin.sym} -600 -740 0 0 {name=p9 lab=vmid}
C {iopin.sym} -600 -720 0 0 {name=p10 lab=pdx}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=pdb}
C {iopin.sym} -600 -680 0 0 {name=p12 lab=vcc}
C {iopin.sym} -600 -660 0 0 {name=p13 lab=gnd}
T {Gilbert mixer} -600 -1000 0 0 0.3 0.3 {}
T {loads} -60 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=4e-6 l=2.78e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=if_p}
T {200 ohm, 0.5 V drop at 2.5 mA} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -600 0 0 {name=R2 w=4e-6 l=2.78e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -630 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 420 -570 0 1 {name=l4 lab=if_n}
T {200 ohm, 0.5 V drop at 2.5 mA} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -600 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -630 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 840 -570 0 1 {name=l6 lab=if_p}
T {150 fF, LO roll-off near 3 GHz} 880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -600 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -630 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 1260 -570 0 1 {name=l8 lab=if_n}
T {150 fF, LO roll-off near 3 GHz} 1300 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 1 {name=l9 lab=if_p}
C {lab_pin.sym} 1680 -570 0 1 {name=l10 lab=gnd}
T {wiring to the IF buffer} 1720 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -600 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 1 {name=l11 lab=if_n}
C {lab_pin.sym} 2100 -570 0 1 {name=l12 lab=gnd}
T {wiring to the IF buffer} 2140 -610 0 0 0.2 0.2 {}
T {switching quad} -60 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=if_n}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=quad_base_p}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=quad_emitter_p}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=gnd}
T {1.25 mA in one emitter, near peak fT} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -330 0 1 {name=l17 lab=if_p}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=quad_base_n}
C {lab_pin.sym} 440 -270 0 1 {name=l19 lab=quad_emitter_p}
C {lab_pin.sym} 440 -300 0 1 {name=l20 lab=gnd}
T {1.25 mA in one emitter, near peak fT} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 -300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -330 0 1 {name=l21 lab=if_p}
C {lab_pin.sym} 820 -300 0 0 {name=l22 lab=quad_base_p}
C {lab_pin.sym} 860 -270 0 1 {name=l23 lab=quad_emitter_n}
C {lab_pin.sym} 860 -300 0 1 {name=l24 lab=gnd}
T {1.25 mA in one emitter, near peak fT} 880 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 -300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -330 0 1 {name=l25 lab=if_n}
C {lab_pin.sym} 1240 -300 0 0 {name=l26 lab=quad_base_n}
C {lab_pin.sym} 1280 -270 0 1 {name=l27 lab=quad_emitter_n}
C {lab_pin.sym} 1280 -300 0 1 {name=l28 lab=gnd}
T {1.25 mA in one emitter, near peak fT} 1300 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 1 {name=l29 lab=quad_emitter_p}
C {lab_pin.sym} 1680 -270 0 1 {name=l30 lab=gnd}
T {quad emitter wiring} 1720 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l31 lab=quad_emitter_n}
C {lab_pin.sym} 2100 -270 0 1 {name=l32 lab=gnd}
T {quad emitter wiring} 2140 -310 0 0 0.2 0.2 {}
T {LO termination and coupling} -60 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=8e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l33 lab=lo_p}
C {lab_pin.sym} 0 30 0 1 {name=l34 lab=gnd}
T {50 ohm, half the LO termination} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R4 w=8e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l35 lab=lo_n}
C {lab_pin.sym} 420 30 0 1 {name=l36 lab=gnd}
T {50 ohm, half the LO termination} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l37 lab=lo_p}
C {lab_pin.sym} 840 30 0 1 {name=l38 lab=quad_base_p}
T {1 pF, 12 ohm at 13 GHz} 880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l39 lab=lo_n}
C {lab_pin.sym} 1260 30 0 1 {name=l40 lab=quad_base_n}
T {1 pF, 12 ohm at 13 GHz} 1300 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R5 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l41 lab=vb_quad}
C {lab_pin.sym} 1680 30 0 1 {name=l42 lab=quad_base_p}
T {1 kohm, 1 ns with C7 on release} 1720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R6 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l43 lab=vb_quad}
C {lab_pin.sym} 2100 30 0 1 {name=l44 lab=quad_base_n}
T {1 kohm, 1 ns with C8 on release} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l45 lab=lo_p}
C {lab_pin.sym} 2520 30 0 1 {name=l46 lab=gnd}
T {LO pad routing} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 0 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l47 lab=lo_n}
C {lab_pin.sym} 2940 30 0 1 {name=l48 lab=gnd}
T {LO pad routing} 2980 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3360 0 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l49 lab=quad_base_p}
C {lab_pin.sym} 3360 30 0 1 {name=l50 lab=gnd}
T {quad base wiring} 3400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3780 0 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3780 -30 0 1 {name=l51 lab=quad_base_n}
C {lab_pin.sym} 3780 30 0 1 {name=l52 lab=gnd}
T {quad base wiring} 3820 -10 0 0 0.2 0.2 {}
T {RF pair} -60 130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C13 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l53 lab=rf_p}
C {lab_pin.sym} 0 330 0 1 {name=l54 lab=rf_base_p}
T {0.5 pF, 0.5 ns with R7 for code steps} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=C14 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l55 lab=rf_n}
C {lab_pin.sym} 420 330 0 1 {name=l56 lab=rf_base_n}
T {0.5 pF, 0.5 ns with R8 for code steps} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R7 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 1 {name=l57 lab=vb_mix}
C {lab_pin.sym} 840 330 0 1 {name=l58 lab=rf_base_p}
T {1 kohm, 5 mV of base current drop} 880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=R8 w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 270 0 1 {name=l59 lab=vb_mix}
C {lab_pin.sym} 1260 330 0 1 {name=l60 lab=rf_base_n}
T {1 kohm, 5 mV of base current drop} 1300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1700 270 0 1 {name=l61 lab=quad_emitter_p}
C {lab_pin.sym} 1660 300 0 0 {name=l62 lab=rf_base_p}
C {lab_pin.sym} 1700 330 0 1 {name=l63 lab=rf_emitter_p}
C {lab_pin.sym} 1700 300 0 1 {name=l64 lab=gnd}
T {2.5 mA, four emitters for a low re} 1720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 270 0 1 {name=l65 lab=quad_emitter_n}
C {lab_pin.sym} 2080 300 0 0 {name=l66 lab=rf_base_n}
C {lab_pin.sym} 2120 330 0 1 {name=l67 lab=rf_emitter_n}
C {lab_pin.sym} 2120 300 0 1 {name=l68 lab=gnd}
T {2.5 mA, four emitters for a low re} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 300 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l69 lab=rf_base_p}
C {lab_pin.sym} 2520 330 0 1 {name=l70 lab=gnd}
T {RF base wiring} 2560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 300 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2940 270 0 1 {name=l71 lab=rf_base_n}
C {lab_pin.sym} 2940 330 0 1 {name=l72 lab=gnd}
T {RF base wiring} 2980 290 0 0 0.2 0.2 {}
T {degeneration and tail} -60 430 0 0 0.3 0.3 {}
T {The tail is rppd like the reference resistor behind vb_mix, so the current follows iref.} -60 465 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R9 w=10e-6 l=0.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l73 lab=rf_emitter_p}
C {lab_pin.sym} 0 630 0 1 {name=l74 lab=tail}
T {24 ohm, sets the gain} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=R10 w=10e-6 l=0.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 1 {name=l75 lab=rf_emitter_n}
C {lab_pin.sym} 420 630 0 1 {name=l76 lab=tail}
T {24 ohm, sets the gain} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=R11 w=20e-6 l=2.86e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 840 630 0 1 {name=l78 lab=gnd}
T {41 ohm, 5 mA from vb_mix} 880 590 0 0 0.2 0.2 {}
T {quad emitter keepers} -60 730 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R12 w=0.5e-6 l=94.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l79 lab=quad_emitter_p}
C {lab_pin.sym} 0 930 0 1 {name=l80 lab=keeper_p}
T {50 kohm, hides the capacitance of R14} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=R13 w=0.5e-6 l=94.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 870 0 1 {name=l81 lab=quad_emitter_n}
C {lab_pin.sym} 420 930 0 1 {name=l82 lab=keeper_n}
T {50 kohm, hides the capacitance of R15} 460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=R14 w=0.5e-6 l=1800e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 1 {name=l83 lab=keeper_p}
C {lab_pin.sym} 840 930 0 1 {name=l84 lab=vmid}
T {950 kohm to vmid} 880 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 900 0 0 {name=R15 w=0.5e-6 l=1800e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 870 0 1 {name=l85 lab=keeper_n}
C {lab_pin.sym} 1260 930 0 1 {name=l86 lab=vmid}
T {950 kohm to vmid} 1300 890 0 0 0.2 0.2 {}
T {power-down holds} -60 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M1 l=0.45u w=250u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l87 lab=lo_p}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=pdx}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=lo_n}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=gnd}
T {about 7 ohm LO short} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l91 lab=quad_base_p}
C {lab_pin.sym} 400 1200 0 0 {name=l92 lab=pdx}
C {lab_pin.sym} 440 1230 0 1 {name=l93 lab=quad_emitter_p}
C {lab_pin.sym} 440 1200 0 1 {name=l94 lab=gnd}
T {Q3 base to emitter} 460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l95 lab=quad_base_n}
C {lab_pin.sym} 820 1200 0 0 {name=l96 lab=pdx}
C {lab_pin.sym} 860 1230 0 1 {name=l97 lab=quad_emitter_p}
C {lab_pin.sym} 860 1200 0 1 {name=l98 lab=gnd}
T {Q4 base to emitter} 880 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l99 lab=quad_base_p}
C {lab_pin.sym} 1240 1200 0 0 {name=l100 lab=pdx}
C {lab_pin.sym} 1280 1230 0 1 {name=l101 lab=quad_emitter_n}
C {lab_pin.sym} 1280 1200 0 1 {name=l102 lab=gnd}
T {Q5 base to emitter} 1300 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l103 lab=quad_base_n}
C {lab_pin.sym} 1660 1200 0 0 {name=l104 lab=pdx}
C {lab_pin.sym} 1700 1230 0 1 {name=l105 lab=quad_emitter_n}
C {lab_pin.sym} 1700 1200 0 1 {name=l106 lab=gnd}
T {Q6 base to emitter} 1720 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l107 lab=rf_base_p}
C {lab_pin.sym} 2080 1200 0 0 {name=l108 lab=pdx}
C {lab_pin.sym} 2120 1230 0 1 {name=l109 lab=rf_emitter_p}
C {lab_pin.sym} 2120 1200 0 1 {name=l110 lab=gnd}
T {Q1 base to emitter} 2140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1200 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 1 {name=l111 lab=rf_base_n}
C {lab_pin.sym} 2500 1200 0 0 {name=l112 lab=pdx}
C {lab_pin.sym} 2540 1230 0 1 {name=l113 lab=rf_emitter_n}
C {lab_pin.sym} 2540 1200 0 1 {name=l114 lab=gnd}
T {Q2 base to emitter} 2560 1190 0 0 0.2 0.2 {}
