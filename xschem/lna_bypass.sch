v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA steering line bypass and collector bleed, placed beside the drawn core} -450 -500 0 0 0.5 0.5 {}
C {iopin.sym} 800 -330 0 0 {name=p1 lab=main0}
C {iopin.sym} 1050 -330 0 0 {name=p2 lab=main1}
C {iopin.sym} 1300 -330 0 0 {name=p3 lab=main2}
C {iopin.sym} 1550 -330 0 0 {name=p4 lab=main3}
C {iopin.sym} 800 -130 0 0 {name=p5 lab=dump0}
C {iopin.sym} 1050 -130 0 0 {name=p6 lab=dump1}
C {iopin.sym} 1300 -130 0 0 {name=p7 lab=dump2}
C {iopin.sym} 1550 -130 0 0 {name=p8 lab=dump3}
C {iopin.sym} 40 -330 0 0 {name=p9 lab=coll_p}
C {iopin.sym} 440 -330 0 0 {name=p10 lab=coll_n}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=pdb}
C {iopin.sym} -400 100 0 0 {name=p12 lab=gnd}
T {bleed enable, about 10 ns behind pdb} -450 -400 0 0 0.3 0.3 {}
N -400 -300 -300 -300 {}
C {sg13g2_pr/rppd.sym} -300 -270 0 0 {name=Rben w=0.5e-6 l=253e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {130 kohm; an early bleed pulls the steering emitters below the rails still rising from vmid} -460 -250 0 0 0.25 0.25 {}
N -300 -240 -300 -200 {}
N -300 -200 0 -200 {}
N 0 -200 400 -200 {}
C {lab_wire.sym} -150 -200 0 0 {name=lben lab=bleed_en}
N -300 -200 -300 -170 {}
C {sg13g2_pr/cap_cmim.sym} -300 -140 0 0 {name=Cben model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {0.2 pF} -260 -150 0 0 0.25 0.25 {}
N -300 -110 -300 -90 {}
C {lab_pin.sym} -300 -90 0 0 {name=lgben lab=gnd}
T {100 kohm bleeds keep the steering emitters from floating up on wake-up} -20 -420 0 0 0.25 0.25 {}
N 40 -330 40 -300 {}
C {sg13g2_pr/rppd.sym} 40 -270 0 0 {name=Rbleed_p w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 40 -240 40 -210 {}
N 40 -210 40 -180 {}
C {lab_wire.sym} 40 -210 0 1 {name=lbl_p lab=bleed_p}
N 0 -200 0 -150 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -150 0 0 {name=Mbleed_p l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 -150 80 -150 {}
C {lab_pin.sym} 80 -150 0 1 {name=lbb_p lab=gnd}
N 40 -120 40 -100 {}
C {lab_pin.sym} 40 -100 0 1 {name=lsb_p lab=gnd}
N 440 -330 440 -300 {}
C {sg13g2_pr/rppd.sym} 440 -270 0 0 {name=Rbleed_n w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 440 -240 440 -210 {}
N 440 -210 440 -180 {}
C {lab_wire.sym} 440 -210 0 1 {name=lbl_n lab=bleed_n}
N 400 -200 400 -150 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -150 0 0 {name=Mbleed_n l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 -150 480 -150 {}
C {lab_pin.sym} 480 -150 0 1 {name=lbb_n lab=gnd}
N 440 -120 440 -100 {}
C {lab_pin.sym} 440 -100 0 1 {name=lsb_n lab=gnd}
T {0.22 pF per unit on each steering line, scaled by bit weight, with the estimated line to gain_switch} 760 -420 0 0 0.25 0.25 {}
N 800 -330 800 -300 {}
N 800 -300 800 -280 {}
N 800 -300 900 -300 {}
N 900 -300 900 -280 {}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=Cbm0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 0 {name=Cw_main0 model=cparasitic C=10f spiceprefix=X}
N 800 -220 800 -200 {}
N 900 -220 900 -200 {}
N 800 -200 900 -200 {}
C {lab_pin.sym} 800 -200 0 0 {name=lgmain0 lab=gnd}
N 1050 -330 1050 -300 {}
N 1050 -300 1050 -280 {}
N 1050 -300 1150 -300 {}
N 1150 -300 1150 -280 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -250 0 0 {name=Cbm1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1150 -250 0 0 {name=Cw_main1 model=cparasitic C=10f spiceprefix=X}
N 1050 -220 1050 -200 {}
N 1150 -220 1150 -200 {}
N 1050 -200 1150 -200 {}
C {lab_pin.sym} 1050 -200 0 0 {name=lgmain1 lab=gnd}
N 1300 -330 1300 -300 {}
N 1300 -300 1300 -280 {}
N 1300 -300 1400 -300 {}
N 1400 -300 1400 -280 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=Cbm2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 -250 0 0 {name=Cw_main2 model=cparasitic C=10f spiceprefix=X}
N 1300 -220 1300 -200 {}
N 1400 -220 1400 -200 {}
N 1300 -200 1400 -200 {}
C {lab_pin.sym} 1300 -200 0 0 {name=lgmain2 lab=gnd}
N 1550 -330 1550 -300 {}
N 1550 -300 1550 -280 {}
N 1550 -300 1650 -300 {}
N 1650 -300 1650 -280 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -250 0 0 {name=Cbm3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1650 -250 0 0 {name=Cw_main3 model=cparasitic C=10f spiceprefix=X}
N 1550 -220 1550 -200 {}
N 1650 -220 1650 -200 {}
N 1550 -200 1650 -200 {}
C {lab_pin.sym} 1550 -200 0 0 {name=lgmain3 lab=gnd}
N 800 -130 800 -100 {}
N 800 -100 800 -80 {}
N 800 -100 900 -100 {}
N 900 -100 900 -80 {}
C {sg13g2_pr/cap_cmim.sym} 800 -50 0 0 {name=Cbd0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 -50 0 0 {name=Cw_dump0 model=cparasitic C=10f spiceprefix=X}
N 800 -20 800 0 {}
N 900 -20 900 0 {}
N 800 0 900 0 {}
C {lab_pin.sym} 800 0 0 0 {name=lgdump0 lab=gnd}
N 1050 -130 1050 -100 {}
N 1050 -100 1050 -80 {}
N 1050 -100 1150 -100 {}
N 1150 -100 1150 -80 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -50 0 0 {name=Cbd1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1150 -50 0 0 {name=Cw_dump1 model=cparasitic C=10f spiceprefix=X}
N 1050 -20 1050 0 {}
N 1150 -20 1150 0 {}
N 1050 0 1150 0 {}
C {lab_pin.sym} 1050 0 0 0 {name=lgdump1 lab=gnd}
N 1300 -130 1300 -100 {}
N 1300 -100 1300 -80 {}
N 1300 -100 1400 -100 {}
N 1400 -100 1400 -80 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -50 0 0 {name=Cbd2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 -50 0 0 {name=Cw_dump2 model=cparasitic C=10f spiceprefix=X}
N 1300 -20 1300 0 {}
N 1400 -20 1400 0 {}
N 1300 0 1400 0 {}
C {lab_pin.sym} 1300 0 0 0 {name=lgdump2 lab=gnd}
N 1550 -130 1550 -100 {}
N 1550 -100 1550 -80 {}
N 1550 -100 1650 -100 {}
N 1650 -100 1650 -80 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -50 0 0 {name=Cbd3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1650 -50 0 0 {name=Cw_dump3 model=cparasitic C=10f spiceprefix=X}
N 1550 -20 1550 0 {}
N 1650 -20 1650 0 {}
N 1550 0 1650 0 {}
C {lab_pin.sym} 1550 0 0 0 {name=lgdump3 lab=gnd}
