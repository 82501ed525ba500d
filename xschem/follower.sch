v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower: drawn by xschem/follower.py, change that script and run make schematics} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=in_p}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=in_n}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=out_p}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=out_n}
C {iopin.sym} -600 -820 0 0 {name=p5 lab=pdx}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=pdb}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=vcc}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qef_p model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {4 emitters, about 0.75 mA each} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rt_p w=2e-6 l=2.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=foot_p}
T {360 ohm tail, 3 mA at tt} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cl_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l7 lab=out_p}
C {lab_pin.sym} 700 30 0 1 {name=l8 lab=gnd}
T {C_L of 0.1 pF, the coils do the lift} 740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cw_out_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 1000 30 0 1 {name=l10 lab=gnd}
T {line to the mixer} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=Mfoot_p l=0.45e-6 w=60e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l11 lab=foot_p}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=pdb}
C {lab_pin.sym} 320 330 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 320 300 0 1 {name=l14 lab=gnd}
T {footer, wide so its drop stays small at ss_hot} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mhold_p l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=in_p}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=pdb}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=out_p}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vcc}
T {holds the base to the emitter in power-down} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Qef_n model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=in_n}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=gnd}
T {4 emitters, about 0.75 mA each} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rt_n w=2e-6 l=2.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 1800 30 0 1 {name=l24 lab=foot_n}
T {360 ohm tail, 3 mA at tt} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cl_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 2200 30 0 1 {name=l26 lab=gnd}
T {C_L of 0.1 pF, the coils do the lift} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=Cw_out_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 2500 30 0 1 {name=l28 lab=gnd}
T {line to the mixer} 2540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=Mfoot_n l=0.45e-6 w=60e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=foot_n}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=gnd}
T {footer, wide so its drop stays small at ss_hot} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=Mhold_n l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l33 lab=in_n}
C {lab_pin.sym} 1480 300 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 1520 330 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=vcc}
T {holds the base to the emitter in power-down} 1540 290 0 0 0.2 0.2 {}
