v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitter followers between the LNA and the mixer} 0 -250 0 0 0.5 0.5 {}
T {pdx is not used in this cell} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=in_p}
C {iopin.sym} 2200 200 0 0 {name=p2 lab=in_n}
C {iopin.sym} 860 300 0 0 {name=p3 lab=out_p}
C {iopin.sym} 1440 300 0 1 {name=p4 lab=out_n}
C {iopin.sym} 0 850 0 1 {name=p5 lab=pdx}
C {iopin.sym} 1000 440 0 1 {name=p6 lab=pdb}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vcc}
C {iopin.sym} 0 700 0 1 {name=p8 lab=gnd}
N 0 0 1980 0 {lab=vcc}
N 0 700 1980 700 {lab=gnd}
T {side p} 100 -80 0 0 0.4 0.4 {}
N 320 0 320 40 {lab=vcc}
C {sg13g2_pr/rppd.sym} 320 70 0 0 {name=Rc_p w=8e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {60 ohm, takes 0.2 V off the Vce so a full swing stays under 1.6 V} 350 48 0 0 0.2 0.2 {}
N 320 100 320 170 {lab=coll_p}
C {lab_wire.sym} 320 150 0 0 {name=l6 lab=coll_p}
N 320 120 440 120 {lab=coll_p}
C {sg13g2_pr/cap_cmim.sym} 440 150 0 0 {name=Cc_p model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {4 pF, holds the collector at RF} 470 140 0 0 0.2 0.2 {}
N 440 180 440 200 {lab=gnd}
C {lab_pin.sym} 440 200 0 0 {name=l5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Qef_p model=npn13G2 spiceprefix=X Nx=4}
T {4 emitters, about 0.75 mA each} 350 228 0 0 0.2 0.2 {}
N 100 200 280 200 {lab=in_p}
N 320 200 400 200 {lab=gnd}
C {lab_pin.sym} 400 200 0 1 {name=l1 lab=gnd}
N 320 230 320 440 {lab=out_p}
N 200 200 200 300 {lab=in_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 330 0 1 {name=Mhold_p l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {base to emitter in power-down} 190 385 0 1 0.2 0.2 {}
N 200 360 200 400 {lab=out_p}
N 200 400 320 400 {lab=out_p}
N 240 330 270 330 {lab=pdb}
C {lab_pin.sym} 270 330 0 1 {name=l2 lab=pdb}
N 200 330 90 330 {lab=vcc}
C {lab_pin.sym} 90 330 0 0 {name=l3 lab=vcc}
C {sg13g2_pr/rppd.sym} 320 470 0 0 {name=Rt_p w=2e-6 l=2.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {360 ohm tail, 3 mA at tt} 285 448 0 1 0.2 0.2 {}
N 320 500 320 560 {lab=foot_p}
C {lab_wire.sym} 320 535 0 0 {name=l4 lab=foot_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 590 0 0 {name=Mfoot_p l=0.45e-6 w=60e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {footer, wide so its drop stays small at ss_hot} 330 628 0 0 0.2 0.2 {}
N 320 590 320 620 {lab=gnd}
N 320 620 320 700 {lab=gnd}
N 240 590 280 590 {lab=foot_gate}
C {lab_pin.sym} 240 590 0 0 {name=l7 lab=foot_gate}
N 320 300 860 300 {lab=out_p}
N 500 300 500 340 {lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 500 370 0 0 {name=Cl_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {C_L of 0.1 pF, the coils do the lift} 510 420 0 0 0.2 0.2 {}
N 500 400 500 700 {lab=gnd}
N 760 300 760 340 {lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 760 370 0 0 {name=Cw_out_p model=cparasitic C=20f spiceprefix=X}
T {line to the mixer} 770 420 0 0 0.2 0.2 {}
N 760 400 760 700 {lab=gnd}
T {footer ramp} 1000 360 0 0 0.4 0.4 {}
T {Switched at once, the outputs fall 0.8 V in 0.5 ns and pull the mixer's RF bases below ground
through its coupling capacitors while vb_mix is still low. The footers also turn off through
this RC, some 100 ns after pd rises.} 1000 750 0 0 0.2 0.2 {}
N 1000 440 1150 440 {lab=pdb}
C {sg13g2_pr/rppd.sym} 1150 470 0 0 {name=Rramp w=0.5e-6 l=116.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {60 k, 75 ns ramp with Cramp and the footer gates} 1180 448 0 0 0.2 0.2 {}
N 1150 500 1150 590 {lab=foot_gate}
C {lab_wire.sym} 1150 545 0 0 {name=l8 lab=foot_gate}
C {sg13g2_pr/cap_cmim.sym} 1150 620 0 0 {name=Cramp model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, three times the footer gates} 1180 610 0 0 0.2 0.2 {}
N 1150 650 1150 700 {lab=gnd}
T {side n} 2000 -80 0 0 0.4 0.4 {}
N 1980 0 1980 40 {lab=vcc}
C {sg13g2_pr/rppd.sym} 1980 70 0 1 {name=Rc_n w=8e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {60 ohm, takes 0.2 V off the Vce so a full swing stays under 1.6 V} 1950 48 0 1 0.2 0.2 {}
N 1980 100 1980 170 {lab=coll_n}
C {lab_wire.sym} 1980 150 0 1 {name=l17 lab=coll_n}
N 1860 120 1980 120 {lab=coll_n}
C {sg13g2_pr/cap_cmim.sym} 1860 150 0 1 {name=Cc_n model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {4 pF, holds the collector at RF} 1830 140 0 1 0.2 0.2 {}
N 1860 180 1860 200 {lab=gnd}
C {lab_pin.sym} 1860 200 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 1 {name=Qef_n model=npn13G2 spiceprefix=X Nx=4}
T {4 emitters, about 0.75 mA each} 1950 228 0 1 0.2 0.2 {}
N 2020 200 2200 200 {lab=in_n}
N 1980 200 1900 200 {lab=gnd}
C {lab_pin.sym} 1900 200 0 0 {name=l11 lab=gnd}
N 1980 230 1980 440 {lab=out_n}
N 2100 200 2100 300 {lab=in_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 330 0 0 {name=Mhold_n l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {base to emitter in power-down} 2110 385 0 0 0.2 0.2 {}
N 2100 360 2100 400 {lab=out_n}
N 1980 400 2100 400 {lab=out_n}
N 2030 330 2060 330 {lab=pdb}
C {lab_pin.sym} 2030 330 0 0 {name=l12 lab=pdb}
N 2100 330 2210 330 {lab=vcc}
C {lab_pin.sym} 2210 330 0 1 {name=l13 lab=vcc}
C {sg13g2_pr/rppd.sym} 1980 470 0 1 {name=Rt_n w=2e-6 l=2.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {360 ohm tail, 3 mA at tt} 2015 448 0 0 0.2 0.2 {}
N 1980 500 1980 560 {lab=foot_n}
C {lab_wire.sym} 1980 535 0 1 {name=l14 lab=foot_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 590 0 1 {name=Mfoot_n l=0.45e-6 w=60e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {footer, wide so its drop stays small at ss_hot} 1970 628 0 1 0.2 0.2 {}
N 1980 590 1980 620 {lab=gnd}
N 1980 620 1980 700 {lab=gnd}
N 2020 590 2060 590 {lab=foot_gate}
C {lab_pin.sym} 2060 590 0 1 {name=l15 lab=foot_gate}
N 1440 300 1980 300 {lab=out_n}
N 1800 300 1800 340 {lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 1800 370 0 1 {name=Cl_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {C_L of 0.1 pF, the coils do the lift} 1790 420 0 1 0.2 0.2 {}
N 1800 400 1800 700 {lab=gnd}
N 1540 300 1540 340 {lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1540 370 0 1 {name=Cw_out_n model=cparasitic C=20f spiceprefix=X}
T {line to the mixer} 1530 420 0 1 0.2 0.2 {}
N 1540 400 1540 700 {lab=gnd}
