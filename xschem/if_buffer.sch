v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if_buffer: drawn by xschem/if_buffer.py, change that script and run make schematics} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=in_p}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=in_n}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=out_p}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=out_n}
C {iopin.sym} -600 -820 0 0 {name=p5 lab=vb_buf}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=pdx}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=pdb}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -740 0 0 {name=p9 lab=gnd}
T {IF buffer} -600 -1000 0 0 0.3 0.3 {}
T {input coupling and bias} -60 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=in_p}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=base_p}
T {1 pF, 32 MHz corner with R1} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -600 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l3 lab=in_n}
C {lab_pin.sym} 420 -570 0 1 {name=l4 lab=base_n}
T {1 pF, 32 MHz corner with R2} 460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -600 0 0 {name=R1 w=1e-6 l=18.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -630 0 1 {name=l5 lab=vb_buf}
C {lab_pin.sym} 840 -570 0 1 {name=l6 lab=base_p}
T {5 kohm, light load on the mixer} 880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -600 0 0 {name=R2 w=1e-6 l=18.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -630 0 1 {name=l7 lab=vb_buf}
C {lab_pin.sym} 1260 -570 0 1 {name=l8 lab=base_n}
T {5 kohm, light load on the mixer} 1300 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -600 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 1 {name=l9 lab=base_p}
C {lab_pin.sym} 1680 -570 0 1 {name=l10 lab=gnd}
T {base wiring} 1720 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 1 {name=l11 lab=base_n}
C {lab_pin.sym} 2100 -570 0 1 {name=l12 lab=gnd}
T {base wiring} 2140 -610 0 0 0.2 0.2 {}
T {followers} -60 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=out_p}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=gnd}
T {6 mA, ten emitters for a low output resistance} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 -330 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=base_n}
C {lab_pin.sym} 440 -270 0 1 {name=l19 lab=out_n}
C {lab_pin.sym} 440 -300 0 1 {name=l20 lab=gnd}
T {6 mA, ten emitters for a low output resistance} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 -300 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 840 -270 0 1 {name=l22 lab=gnd}
T {routing to the IF pad} 880 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 -300 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 1260 -270 0 1 {name=l24 lab=gnd}
T {routing to the IF pad} 1300 -310 0 0 0.2 0.2 {}
T {tails and footers} -60 -170 0 0 0.3 0.3 {}
T {Resistor tails with footers, so no npn sits under an emitter that power-down parks at vcc.} -60 -135 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=4e-6 l=3.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} 0 30 0 1 {name=l26 lab=footer_p}
T {225 ohm, 6 mA with the footer} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R4 w=4e-6 l=3.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 420 30 0 1 {name=l28 lab=footer_n}
T {225 ohm, 6 mA with the footer} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l29 lab=footer_p}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 860 30 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 860 0 0 1 {name=l32 lab=gnd}
T {about 17 ohm on} 880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l33 lab=footer_n}
C {lab_pin.sym} 1240 0 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 1280 30 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=gnd}
T {about 17 ohm on} 1300 -10 0 0 0.2 0.2 {}
T {power-down holds} -60 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=base_p}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=out_p}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=vcc}
T {Q1 base to emitter, both at vcc} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l41 lab=base_n}
C {lab_pin.sym} 400 300 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 440 330 0 1 {name=l43 lab=out_n}
C {lab_pin.sym} 440 300 0 1 {name=l44 lab=vcc}
T {Q2 base to emitter, both at vcc} 460 290 0 0 0.2 0.2 {}
