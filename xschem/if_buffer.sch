v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF buffer, emitter followers to the IF pads} 0 -300 0 0 0.5 0.5 {}
T {Resistor tails with footers, so no npn sits under an emitter that power-down parks at vcc} 0 -220 0 0 0.3 0.3 {}
T {pdx is not used in this cell} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} 0 200 0 1 {name=p1 lab=in_p}
C {iopin.sym} 2600 200 0 0 {name=p2 lab=in_n}
C {iopin.sym} 800 500 0 0 {name=p3 lab=out_p}
C {iopin.sym} 1800 500 0 1 {name=p4 lab=out_n}
C {iopin.sym} 350 250 0 0 {name=p5 lab=vb_buf}
C {iopin.sym} 0 1000 0 1 {name=p6 lab=pdx}
C {iopin.sym} 440 790 0 1 {name=p7 lab=pdb}
C {iopin.sym} 0 0 0 1 {name=p8 lab=vcc}
C {iopin.sym} 0 900 0 1 {name=p9 lab=gnd}
N 0 0 2080 0 {lab=vcc}
N 0 900 2500 900 {lab=gnd}
T {side p} 100 -80 0 0 0.4 0.4 {}
N 0 200 200 200 {lab=in_p}
N 200 200 200 240 {lab=in_p}
C {sg13g2_pr/cap_cmim.sym} 200 270 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, 32 MHz corner with R1} 170 225 0 1 0.2 0.2 {}
N 200 300 200 400 {lab=base_p}
N 100 400 480 400 {lab=base_p}
C {lab_wire.sym} 270 400 0 0 {name=l1 lab=base_p}
N 350 250 350 300 {lab=vb_buf}
C {sg13g2_pr/rppd.sym} 350 330 0 1 {name=R1 w=1e-6 l=18.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 k, light mixer load} 375 308 0 0 0.2 0.2 {}
N 350 360 350 400 {lab=base_p}
N 100 400 100 440 {lab=base_p}
C {sg13g2_pr/cap_cpara.sym} 100 470 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {base wiring} 110 545 0 0 0.2 0.2 {}
N 100 500 100 900 {lab=gnd}
N 520 0 520 370 {lab=vcc}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
T {6 mA, ten emitters for a low output resistance} 530 428 0 0 0.2 0.2 {}
N 520 400 600 400 {lab=gnd}
C {lab_pin.sym} 600 400 0 1 {name=l2 lab=gnd}
N 520 430 520 640 {lab=out_p}
N 380 400 380 500 {lab=base_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 530 0 1 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Q1 base to emitter, both at vcc} 370 620 0 1 0.2 0.2 {}
N 380 560 380 600 {lab=out_p}
N 380 600 520 600 {lab=out_p}
N 420 530 450 530 {lab=pdb}
C {lab_pin.sym} 450 530 0 1 {name=l3 lab=pdb}
N 380 530 270 530 {lab=vcc}
C {lab_pin.sym} 270 530 0 0 {name=l4 lab=vcc}
N 520 500 800 500 {lab=out_p}
N 700 500 700 540 {lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 700 570 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
T {routing to the IF pad} 710 620 0 0 0.2 0.2 {}
N 700 600 700 900 {lab=gnd}
C {sg13g2_pr/rppd.sym} 520 670 0 0 {name=R3 w=4e-6 l=3.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {225 ohm, 6 mA with the footer} 485 648 0 1 0.2 0.2 {}
N 520 700 520 760 {lab=footer_p}
C {lab_wire.sym} 520 735 0 0 {name=l5 lab=footer_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 790 0 0 {name=M1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 17 ohm on} 530 828 0 0 0.2 0.2 {}
N 520 790 520 820 {lab=gnd}
N 520 820 520 900 {lab=gnd}
N 440 790 480 790 {lab=pdb}
T {side n} 2400 -80 0 0 0.4 0.4 {}
N 2400 200 2600 200 {lab=in_n}
N 2400 200 2400 240 {lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 2400 270 0 1 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, 32 MHz corner with R2} 2430 225 0 0 0.2 0.2 {}
N 2400 300 2400 400 {lab=base_n}
N 2120 400 2500 400 {lab=base_n}
C {lab_wire.sym} 2330 400 0 1 {name=l11 lab=base_n}
N 2250 250 2250 300 {lab=vb_buf}
C {lab_pin.sym} 2250 250 0 0 {name=l12 lab=vb_buf}
C {sg13g2_pr/rppd.sym} 2250 330 0 0 {name=R2 w=1e-6 l=18.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 k, light mixer load} 2225 308 0 1 0.2 0.2 {}
N 2250 360 2250 400 {lab=base_n}
N 2500 400 2500 440 {lab=base_n}
C {sg13g2_pr/cap_cpara.sym} 2500 470 0 1 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {base wiring} 2490 545 0 1 0.2 0.2 {}
N 2500 500 2500 900 {lab=gnd}
N 2080 0 2080 370 {lab=vcc}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
T {6 mA, ten emitters for a low output resistance} 2070 428 0 1 0.2 0.2 {}
N 2080 400 2000 400 {lab=gnd}
C {lab_pin.sym} 2000 400 0 0 {name=l13 lab=gnd}
N 2080 430 2080 640 {lab=out_n}
N 2220 400 2220 500 {lab=base_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 530 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Q2 base to emitter, both at vcc} 2230 620 0 0 0.2 0.2 {}
N 2220 560 2220 600 {lab=out_n}
N 2080 600 2220 600 {lab=out_n}
N 2150 530 2180 530 {lab=pdb}
C {lab_pin.sym} 2150 530 0 0 {name=l14 lab=pdb}
N 2220 530 2330 530 {lab=vcc}
C {lab_pin.sym} 2330 530 0 1 {name=l15 lab=vcc}
N 1800 500 2080 500 {lab=out_n}
N 1900 500 1900 540 {lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1900 570 0 1 {name=C6 model=cparasitic C=30f spiceprefix=X}
T {routing to the IF pad} 1890 620 0 1 0.2 0.2 {}
N 1900 600 1900 900 {lab=gnd}
C {sg13g2_pr/rppd.sym} 2080 670 0 1 {name=R4 w=4e-6 l=3.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {225 ohm, 6 mA with the footer} 2115 648 0 0 0.2 0.2 {}
N 2080 700 2080 760 {lab=footer_n}
C {lab_wire.sym} 2080 735 0 1 {name=l16 lab=footer_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 790 0 1 {name=M2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 17 ohm on} 2070 828 0 1 0.2 0.2 {}
N 2080 790 2080 820 {lab=gnd}
N 2080 820 2080 900 {lab=gnd}
N 2120 790 2160 790 {lab=pdb}
C {lab_pin.sym} 2160 790 0 1 {name=l17 lab=pdb}
