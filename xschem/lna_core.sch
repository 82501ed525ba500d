v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core: CE pair with binary steering; FB2 from the dump node keeps the match at every code} -1300 -1150 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -110 0 1 {name=p28 lab=rf_p}
C {iopin.sym} 2400 -110 0 1 {name=p29 lab=rf_n}
C {iopin.sym} -900 -110 0 0 {name=p1 lab=in_p}
C {iopin.sym} 2700 -110 0 0 {name=p2 lab=in_n}
C {iopin.sym} -800 -250 0 0 {name=p3 lab=base_p}
C {iopin.sym} 2800 -250 0 0 {name=p4 lab=base_n}
C {iopin.sym} 200 -760 0 0 {name=p5 lab=load_p}
C {iopin.sym} 3800 -760 0 0 {name=p6 lab=load_n}
C {iopin.sym} 200 -700 0 0 {name=p7 lab=out_p}
C {iopin.sym} 3800 -700 0 0 {name=p8 lab=out_n}
C {iopin.sym} 1450 -760 0 0 {name=p9 lab=dload_p}
C {iopin.sym} 5050 -760 0 0 {name=p10 lab=dload_n}
C {iopin.sym} 1450 -700 0 0 {name=p11 lab=dump_p}
C {iopin.sym} 5050 -700 0 0 {name=p12 lab=dump_n}
C {iopin.sym} -1300 -900 0 0 {name=p13 lab=main0}
C {iopin.sym} -1300 -870 0 0 {name=p14 lab=main1}
C {iopin.sym} -1300 -840 0 0 {name=p15 lab=main2}
C {iopin.sym} -1300 -810 0 0 {name=p16 lab=main3}
C {iopin.sym} -1300 -780 0 0 {name=p17 lab=dump0}
C {iopin.sym} -1300 -750 0 0 {name=p18 lab=dump1}
C {iopin.sym} -1300 -720 0 0 {name=p19 lab=dump2}
C {iopin.sym} -1300 -690 0 0 {name=p20 lab=dump3}
C {iopin.sym} 1600 -380 0 0 {name=p21 lab=coll_p}
C {iopin.sym} 5200 -380 0 0 {name=p22 lab=coll_n}
C {iopin.sym} -1300 -640 0 0 {name=p23 lab=vb_ce}
C {iopin.sym} -1300 -610 0 0 {name=p24 lab=vmid}
C {iopin.sym} -1300 -580 0 0 {name=p25 lab=pdx}
C {iopin.sym} -1300 -500 0 0 {name=p26 lab=vcc}
C {iopin.sym} -1300 -470 0 0 {name=p27 lab=gnd}
T {side p} -900 -1000 0 0 0.5 0.5 {}
C {lab_pin.sym} -600 -900 0 0 {name=lv_p lab=vcc}
N -600 -900 200 -900 {}
N 200 -900 1450 -900 {}
C {sg13g2_pr/rppd.sym} 200 -820 0 0 {name=Rl_p w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {72 ohm, I R_L 0.43 V; rppd keeps the peaking steady over temperature} 240 -860 0 0 0.25 0.25 {}
N 200 -900 200 -850 {}
N 200 -790 200 -760 {}
T {peaking coil (lna) from load_p to out_p} 240 -750 0 0 0.25 0.25 {}
N 200 -700 200 -620 {}
C {sg13g2_pr/rppd.sym} 1450 -820 0 0 {name=Rd_p w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {dump load equal to R_L, so FB2 mirrors FB1} 1490 -860 0 0 0.25 0.25 {}
N 1450 -900 1450 -850 {}
N 1450 -790 1450 -760 {}
N 1450 -700 1450 -560 {}
N 1450 -560 1550 -560 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -530 0 0 {name=Cdummy_p model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {24 fF, equal to the follower input on out_p, so both feedback branches see the same load} 1590 -550 0 0 0.25 0.25 {}
N 1550 -500 1550 -480 {}
C {lab_pin.sym} 1550 -480 0 1 {name=lcd_p lab=gnd}
N -500 -620 120 -620 {}
N 120 -620 200 -620 {}
N 200 -620 470 -620 {}
N 470 -620 820 -620 {}
N 820 -620 1170 -620 {}
N -300 -560 280 -560 {}
N 280 -560 630 -560 {}
N 630 -560 980 -560 {}
N 980 -560 1330 -560 {}
N 1330 -560 1450 -560 {}
T {steering units, 0.4 mA each; bit b has 2^b main and 2^b dump devices} 100 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -80 -450 0 0 {name=Qdummy_p[3:0] model=npn13G2 spiceprefix=X Nx=1}
T {row-end dummies of the steering array, every terminal on gnd} -260 -350 0 0 0.25 0.25 {}
N -60 -480 -60 -450 {}
N -60 -450 -60 -420 {}
N -60 -420 -60 -400 {}
N -100 -450 -100 -400 {}
N -100 -400 -60 -400 {}
C {lab_pin.sym} -60 -400 0 1 {name=ldum_p lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -450 0 0 {name=Qm0_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 260 -450 0 0 {name=Qd0_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 450 -450 0 0 {name=Qm1_p[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 610 -450 0 0 {name=Qd1_p[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 -450 0 0 {name=Qm2_p[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 960 -450 0 0 {name=Qd2_p[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1150 -450 0 0 {name=Qm3_p[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1310 -450 0 0 {name=Qd3_p[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 120 -480 120 -620 {}
N 470 -480 470 -620 {}
N 820 -480 820 -620 {}
N 1170 -480 1170 -620 {}
N 280 -480 280 -560 {}
N 630 -480 630 -560 {}
N 980 -480 980 -560 {}
N 1330 -480 1330 -560 {}
N 120 -420 120 -380 {}
N 280 -420 280 -380 {}
N 470 -420 470 -380 {}
N 630 -420 630 -380 {}
N 820 -420 820 -380 {}
N 980 -420 980 -380 {}
N 1170 -420 1170 -380 {}
N 1330 -420 1330 -380 {}
N 80 -450 60 -450 {}
C {lab_pin.sym} 60 -450 0 0 {name=lm0_p lab=main0}
N 240 -450 220 -450 {}
C {lab_pin.sym} 220 -450 0 0 {name=ld0_p lab=dump0}
N 430 -450 410 -450 {}
C {lab_pin.sym} 410 -450 0 0 {name=lm1_p lab=main1}
N 590 -450 570 -450 {}
C {lab_pin.sym} 570 -450 0 0 {name=ld1_p lab=dump1}
N 780 -450 760 -450 {}
C {lab_pin.sym} 760 -450 0 0 {name=lm2_p lab=main2}
N 940 -450 920 -450 {}
C {lab_pin.sym} 920 -450 0 0 {name=ld2_p lab=dump2}
N 1130 -450 1110 -450 {}
C {lab_pin.sym} 1110 -450 0 0 {name=lm3_p lab=main3}
N 1290 -450 1270 -450 {}
C {lab_pin.sym} 1270 -450 0 0 {name=ld3_p lab=dump3}
N 120 -450 140 -450 {}
C {lab_pin.sym} 140 -450 0 1 {name=lsm0_p lab=gnd}
N 280 -450 300 -450 {}
C {lab_pin.sym} 300 -450 0 1 {name=lsd0_p lab=gnd}
N 470 -450 490 -450 {}
C {lab_pin.sym} 490 -450 0 1 {name=lsm1_p lab=gnd}
N 630 -450 650 -450 {}
C {lab_pin.sym} 650 -450 0 1 {name=lsd1_p lab=gnd}
N 820 -450 840 -450 {}
C {lab_pin.sym} 840 -450 0 1 {name=lsm2_p lab=gnd}
N 980 -450 1000 -450 {}
C {lab_pin.sym} 1000 -450 0 1 {name=lsd2_p lab=gnd}
N 1170 -450 1190 -450 {}
C {lab_pin.sym} 1190 -450 0 1 {name=lsm3_p lab=gnd}
N 1330 -450 1350 -450 {}
C {lab_pin.sym} 1350 -450 0 1 {name=lsd3_p lab=gnd}
N 120 -380 280 -380 {}
N 280 -380 470 -380 {}
N 470 -380 630 -380 {}
N 630 -380 700 -380 {}
N 700 -380 820 -380 {}
N 820 -380 980 -380 {}
N 980 -380 1170 -380 {}
N 1170 -380 1330 -380 {}
N 1330 -380 1500 -380 {}
N 1500 -380 1600 -380 {}
C {lab_wire.sym} 630 -380 0 0 {name=lc_p lab=coll_p}
C {sg13g2_pr/npn13G2.sym} 680 -250 0 0 {name=Qce_p[3:0] model=npn13G2 spiceprefix=X Nx=4}
T {CE, four Nx=4 (the PCell stops at 10), interleaved with the other side; 16 emitters keep r_b near 8 ohm at 6 mA} 720 -300 0 0 0.25 0.25 {}
N 700 -380 700 -280 {}
N 700 -250 720 -250 {}
C {lab_pin.sym} 720 -250 0 1 {name=lsce_p lab=gnd}
N 700 -220 700 -120 {}
N 700 -120 700 -90 {}
C {sg13g2_pr/rsil.sym} 700 -60 0 0 {name=Re_p w=10e-6 l=3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {3 ohm, about 5 ohm with r_e, sets A near 6} 740 -80 0 0 0.25 0.25 {}
N 700 -30 700 0 {}
C {lab_pin.sym} 700 0 0 1 {name=lre_p lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -150 0 0 {name=Mhold_p l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the CE base to its emitter in power-down} 300 -110 0 0 0.25 0.25 {}
N 560 -250 560 -180 {}
N 500 -150 520 -150 {}
C {lab_pin.sym} 500 -150 0 0 {name=lgh_p lab=pdx}
N 560 -150 580 -150 {}
C {lab_pin.sym} 580 -150 0 1 {name=lbh_p lab=gnd}
N 560 -120 630 -120 {}
N 630 -120 700 -120 {}
C {lab_wire.sym} 630 -120 0 0 {name=le_p lab=emit_p}
N -800 -250 -700 -250 {}
N -700 -250 -500 -250 {}
N -500 -250 -300 -250 {}
N -300 -250 560 -250 {}
N 560 -250 660 -250 {}
C {sg13g2_pr/rppd.sym} -700 -320 0 0 {name=Rbias_p w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {400 ohm feed from vb_ce; C_f with its Miller gain sets the wake-up time} -960 -400 0 0 0.25 0.25 {}
N -700 -290 -700 -250 {}
N -700 -350 -700 -370 {}
C {lab_pin.sym} -700 -370 0 0 {name=lvb_p lab=vb_ce}
C {sg13g2_pr/rppd.sym} -500 -370 0 0 {name=Rf1_p w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {FB1, 461 ohm: R_f/(2+A) near 50 ohm} -780 -400 0 0 0.25 0.25 {}
N -500 -620 -500 -520 {}
N -500 -460 -500 -430 {}
N -500 -430 -500 -400 {}
C {lab_wire.sym} -500 -430 0 0 {name=lf1_p lab=fb1_p}
C {sg13g2_pr/cap_cmim.sym} -500 -490 2 0 {name=Cf1_p model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.8 pF, 21 ohm at 2 GHz; bottom plate on the output, so its substrate capacitance stays off the base} -1060 -560 0 0 0.25 0.25 {}
N -500 -340 -500 -250 {}
C {sg13g2_pr/rppd.sym} -300 -370 0 0 {name=Rf2_p w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {FB2 equal to FB1: the base draws (2+A) v/R_f at every code} -260 -380 0 0 0.25 0.25 {}
N -300 -560 -300 -520 {}
N -300 -460 -300 -430 {}
N -300 -430 -300 -400 {}
C {lab_wire.sym} -300 -430 0 0 {name=lf2_p lab=fb2_p}
C {sg13g2_pr/cap_cmim.sym} -300 -490 2 0 {name=Cf2_p model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {C_f equal to FB1} -260 -480 0 0 0.25 0.25 {}
N -300 -340 -300 -250 {}
N -1200 -110 -1130 -110 {}
C {sg13g2_pr/cap_cmim.sym} -1100 -110 3 0 {name=Cin_p model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
T {7.8 pF, 10 ohm at 2 GHz; bottom plate on in_p, where its 48 fF to the substrate is the pad-side shunt of the pi with L1} -1300 -180 0 0 0.25 0.25 {}
N -1070 -110 -900 -110 {}
T {L1 (lna) from in_p to base_p} -860 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -300 0 0 {name=Mmid_p l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the CE collector at vmid in power-down} 1390 -230 0 0 0.25 0.25 {}
N 1500 -380 1500 -330 {}
N 1440 -300 1460 -300 {}
C {lab_pin.sym} 1440 -300 0 0 {name=lgm_p lab=pdx}
N 1500 -300 1520 -300 {}
C {lab_pin.sym} 1520 -300 0 1 {name=lbm_p lab=gnd}
N 1500 -270 1500 -250 {}
C {lab_pin.sym} 1500 -250 0 0 {name=lvm_p lab=vmid}
T {side n} 2700 -1000 0 0 0.5 0.5 {}
C {lab_pin.sym} 3000 -900 0 0 {name=lv_n lab=vcc}
N 3000 -900 3800 -900 {}
N 3800 -900 5050 -900 {}
C {sg13g2_pr/rppd.sym} 3800 -820 0 0 {name=Rl_n w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {72 ohm, I R_L 0.43 V; rppd keeps the peaking steady over temperature} 3840 -860 0 0 0.25 0.25 {}
N 3800 -900 3800 -850 {}
N 3800 -790 3800 -760 {}
T {peaking coil (lna) from load_n to out_n} 3840 -750 0 0 0.25 0.25 {}
N 3800 -700 3800 -620 {}
C {sg13g2_pr/rppd.sym} 5050 -820 0 0 {name=Rd_n w=20e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {dump load equal to R_L, so FB2 mirrors FB1} 5090 -860 0 0 0.25 0.25 {}
N 5050 -900 5050 -850 {}
N 5050 -790 5050 -760 {}
N 5050 -700 5050 -560 {}
N 5050 -560 5150 -560 {}
C {sg13g2_pr/cap_cmim.sym} 5150 -530 0 0 {name=Cdummy_n model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {24 fF, equal to the follower input on out_n, so both feedback branches see the same load} 5190 -550 0 0 0.25 0.25 {}
N 5150 -500 5150 -480 {}
C {lab_pin.sym} 5150 -480 0 1 {name=lcd_n lab=gnd}
N 3100 -620 3720 -620 {}
N 3720 -620 3800 -620 {}
N 3800 -620 4070 -620 {}
N 4070 -620 4420 -620 {}
N 4420 -620 4770 -620 {}
N 3300 -560 3880 -560 {}
N 3880 -560 4230 -560 {}
N 4230 -560 4580 -560 {}
N 4580 -560 4930 -560 {}
N 4930 -560 5050 -560 {}
T {steering units, 0.4 mA each; bit b has 2^b main and 2^b dump devices} 3700 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3520 -450 0 0 {name=Qdummy_n[3:0] model=npn13G2 spiceprefix=X Nx=1}
T {row-end dummies of the steering array, every terminal on gnd} 3340 -350 0 0 0.25 0.25 {}
N 3540 -480 3540 -450 {}
N 3540 -450 3540 -420 {}
N 3540 -420 3540 -400 {}
N 3500 -450 3500 -400 {}
N 3500 -400 3540 -400 {}
C {lab_pin.sym} 3540 -400 0 1 {name=ldum_n lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3700 -450 0 0 {name=Qm0_n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3860 -450 0 0 {name=Qd0_n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4050 -450 0 0 {name=Qm1_n[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4210 -450 0 0 {name=Qd1_n[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4400 -450 0 0 {name=Qm2_n[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4560 -450 0 0 {name=Qd2_n[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4750 -450 0 0 {name=Qm3_n[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4910 -450 0 0 {name=Qd3_n[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 3720 -480 3720 -620 {}
N 4070 -480 4070 -620 {}
N 4420 -480 4420 -620 {}
N 4770 -480 4770 -620 {}
N 3880 -480 3880 -560 {}
N 4230 -480 4230 -560 {}
N 4580 -480 4580 -560 {}
N 4930 -480 4930 -560 {}
N 3720 -420 3720 -380 {}
N 3880 -420 3880 -380 {}
N 4070 -420 4070 -380 {}
N 4230 -420 4230 -380 {}
N 4420 -420 4420 -380 {}
N 4580 -420 4580 -380 {}
N 4770 -420 4770 -380 {}
N 4930 -420 4930 -380 {}
N 3680 -450 3660 -450 {}
C {lab_pin.sym} 3660 -450 0 0 {name=lm0_n lab=main0}
N 3840 -450 3820 -450 {}
C {lab_pin.sym} 3820 -450 0 0 {name=ld0_n lab=dump0}
N 4030 -450 4010 -450 {}
C {lab_pin.sym} 4010 -450 0 0 {name=lm1_n lab=main1}
N 4190 -450 4170 -450 {}
C {lab_pin.sym} 4170 -450 0 0 {name=ld1_n lab=dump1}
N 4380 -450 4360 -450 {}
C {lab_pin.sym} 4360 -450 0 0 {name=lm2_n lab=main2}
N 4540 -450 4520 -450 {}
C {lab_pin.sym} 4520 -450 0 0 {name=ld2_n lab=dump2}
N 4730 -450 4710 -450 {}
C {lab_pin.sym} 4710 -450 0 0 {name=lm3_n lab=main3}
N 4890 -450 4870 -450 {}
C {lab_pin.sym} 4870 -450 0 0 {name=ld3_n lab=dump3}
N 3720 -450 3740 -450 {}
C {lab_pin.sym} 3740 -450 0 1 {name=lsm0_n lab=gnd}
N 3880 -450 3900 -450 {}
C {lab_pin.sym} 3900 -450 0 1 {name=lsd0_n lab=gnd}
N 4070 -450 4090 -450 {}
C {lab_pin.sym} 4090 -450 0 1 {name=lsm1_n lab=gnd}
N 4230 -450 4250 -450 {}
C {lab_pin.sym} 4250 -450 0 1 {name=lsd1_n lab=gnd}
N 4420 -450 4440 -450 {}
C {lab_pin.sym} 4440 -450 0 1 {name=lsm2_n lab=gnd}
N 4580 -450 4600 -450 {}
C {lab_pin.sym} 4600 -450 0 1 {name=lsd2_n lab=gnd}
N 4770 -450 4790 -450 {}
C {lab_pin.sym} 4790 -450 0 1 {name=lsm3_n lab=gnd}
N 4930 -450 4950 -450 {}
C {lab_pin.sym} 4950 -450 0 1 {name=lsd3_n lab=gnd}
N 3720 -380 3880 -380 {}
N 3880 -380 4070 -380 {}
N 4070 -380 4230 -380 {}
N 4230 -380 4300 -380 {}
N 4300 -380 4420 -380 {}
N 4420 -380 4580 -380 {}
N 4580 -380 4770 -380 {}
N 4770 -380 4930 -380 {}
N 4930 -380 5100 -380 {}
N 5100 -380 5200 -380 {}
C {lab_wire.sym} 4230 -380 0 0 {name=lc_n lab=coll_n}
C {sg13g2_pr/npn13G2.sym} 4280 -250 0 0 {name=Qce_n[3:0] model=npn13G2 spiceprefix=X Nx=4}
T {CE, four Nx=4 (the PCell stops at 10), interleaved with the other side; 16 emitters keep r_b near 8 ohm at 6 mA} 4320 -300 0 0 0.25 0.25 {}
N 4300 -380 4300 -280 {}
N 4300 -250 4320 -250 {}
C {lab_pin.sym} 4320 -250 0 1 {name=lsce_n lab=gnd}
N 4300 -220 4300 -120 {}
N 4300 -120 4300 -90 {}
C {sg13g2_pr/rsil.sym} 4300 -60 0 0 {name=Re_n w=10e-6 l=3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {3 ohm, about 5 ohm with r_e, sets A near 6} 4340 -80 0 0 0.25 0.25 {}
N 4300 -30 4300 0 {}
C {lab_pin.sym} 4300 0 0 1 {name=lre_n lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 -150 0 0 {name=Mhold_n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the CE base to its emitter in power-down} 3900 -110 0 0 0.25 0.25 {}
N 4160 -250 4160 -180 {}
N 4100 -150 4120 -150 {}
C {lab_pin.sym} 4100 -150 0 0 {name=lgh_n lab=pdx}
N 4160 -150 4180 -150 {}
C {lab_pin.sym} 4180 -150 0 1 {name=lbh_n lab=gnd}
N 4160 -120 4230 -120 {}
N 4230 -120 4300 -120 {}
C {lab_wire.sym} 4230 -120 0 0 {name=le_n lab=emit_n}
N 2800 -250 2900 -250 {}
N 2900 -250 3100 -250 {}
N 3100 -250 3300 -250 {}
N 3300 -250 4160 -250 {}
N 4160 -250 4260 -250 {}
C {sg13g2_pr/rppd.sym} 2900 -320 0 0 {name=Rbias_n w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {400 ohm feed from vb_ce; C_f with its Miller gain sets the wake-up time} 2640 -400 0 0 0.25 0.25 {}
N 2900 -290 2900 -250 {}
N 2900 -350 2900 -370 {}
C {lab_pin.sym} 2900 -370 0 0 {name=lvb_n lab=vb_ce}
C {sg13g2_pr/rppd.sym} 3100 -370 0 0 {name=Rf1_n w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {FB1, 461 ohm: R_f/(2+A) near 50 ohm} 2820 -400 0 0 0.25 0.25 {}
N 3100 -620 3100 -520 {}
N 3100 -460 3100 -430 {}
N 3100 -430 3100 -400 {}
C {lab_wire.sym} 3100 -430 0 0 {name=lf1_n lab=fb1_n}
C {sg13g2_pr/cap_cmim.sym} 3100 -490 2 0 {name=Cf1_n model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.8 pF, 21 ohm at 2 GHz; bottom plate on the output, so its substrate capacitance stays off the base} 2540 -560 0 0 0.25 0.25 {}
N 3100 -340 3100 -250 {}
C {sg13g2_pr/rppd.sym} 3300 -370 0 0 {name=Rf2_n w=2e-6 l=3.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {FB2 equal to FB1: the base draws (2+A) v/R_f at every code} 3340 -380 0 0 0.25 0.25 {}
N 3300 -560 3300 -520 {}
N 3300 -460 3300 -430 {}
N 3300 -430 3300 -400 {}
C {lab_wire.sym} 3300 -430 0 0 {name=lf2_n lab=fb2_n}
C {sg13g2_pr/cap_cmim.sym} 3300 -490 2 0 {name=Cf2_n model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {C_f equal to FB1} 3340 -480 0 0 0.25 0.25 {}
N 3300 -340 3300 -250 {}
N 2400 -110 2470 -110 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -110 3 0 {name=Cin_n model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
T {7.8 pF, 10 ohm at 2 GHz; bottom plate on in_n, where its 48 fF to the substrate is the pad-side shunt of the pi with L1} 2300 -180 0 0 0.25 0.25 {}
N 2530 -110 2700 -110 {}
T {L1 (lna) from in_n to base_n} 2740 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5080 -300 0 0 {name=Mmid_n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the CE collector at vmid in power-down} 4990 -230 0 0 0.25 0.25 {}
N 5100 -380 5100 -330 {}
N 5040 -300 5060 -300 {}
C {lab_pin.sym} 5040 -300 0 0 {name=lgm_n lab=pdx}
N 5100 -300 5120 -300 {}
C {lab_pin.sym} 5120 -300 0 1 {name=lbm_n lab=gnd}
N 5100 -270 5100 -250 {}
C {lab_pin.sym} 5100 -250 0 0 {name=lvm_n lab=vmid}
