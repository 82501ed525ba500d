v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: drawn by xschem/bias.py, change that script and run make schematics} -600 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=pd}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=pdx}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=pdb}
C {iopin.sym} -600 -820 0 0 {name=p5 lab=vb_ce}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=v_on}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=v_off}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=vb_mix}
C {iopin.sym} -600 -740 0 0 {name=p9 lab=vb_quad}
C {iopin.sym} -600 -720 0 0 {name=p10 lab=vb_buf}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=vmid}
C {iopin.sym} -600 -680 0 0 {name=p12 lab=vcc}
C {iopin.sym} -600 -660 0 0 {name=p13 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=pdn}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vcc}
T {input inverter, small} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MND1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=pdn}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=gnd}
T {input inverter, small} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPD2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 780 400 0 0 {name=l10 lab=pdn}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=pdx}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vcc}
T {drives about 1.5 pF of switch gates} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MND2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=pdx}
C {lab_pin.sym} 1180 400 0 0 {name=l14 lab=pdn}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=gnd}
T {drives about 1.5 pF of switch gates} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPD3 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1580 400 0 0 {name=l18 lab=pdx}
C {lab_pin.sym} 1620 430 0 1 {name=l19 lab=pdb}
C {lab_pin.sym} 1620 400 0 1 {name=l20 lab=vcc}
T {drives about 1.5 pF of switch gates} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MND3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l21 lab=pdb}
C {lab_pin.sym} 1980 400 0 0 {name=l22 lab=pdx}
C {lab_pin.sym} 2020 430 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 2020 400 0 1 {name=l24 lab=gnd}
T {drives about 1.5 pF of switch gates} 2040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RGSW w=1e-6 l=96.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 1 {name=l25 lab=pdx}
C {lab_pin.sym} 2400 430 0 1 {name=l26 lab=gsw}
T {delays the slow rail behind the fast one} 2440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CGSW model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 1 {name=l27 lab=gsw}
C {lab_pin.sym} 2800 430 0 1 {name=l28 lab=gnd}
T {with RGSW, delays the slow rail} 2840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSW l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=gsw}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=vsw}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vcc}
T {header of the slow rail: CE line pull-up and vb_mix buffer} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MSWL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=vsw}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=gsw}
C {lab_pin.sym} 420 630 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=gnd}
T {holds the internal rail at gnd in power-down} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RGSWF w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l37 lab=pdx}
C {lab_pin.sym} 800 630 0 1 {name=l38 lab=gswf}
T {fast rail turns on first} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MSWF l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 1180 600 0 0 {name=l40 lab=gswf}
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=vswf}
C {lab_pin.sym} 1220 600 0 1 {name=l42 lab=vcc}
T {header of the fast rail: divider, replicas and on-rail loop} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MSWFL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l43 lab=vswf}
C {lab_pin.sym} 1580 600 0 0 {name=l44 lab=gswf}
C {lab_pin.sym} 1620 630 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 1620 600 0 1 {name=l46 lab=gnd}
T {holds the fast rail at gnd in power-down} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPASSP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l47 lab=iref}
C {lab_pin.sym} 1980 600 0 0 {name=l48 lab=pdx}
C {lab_pin.sym} 2020 630 0 1 {name=l49 lab=ref}
C {lab_pin.sym} 2020 600 0 1 {name=l50 lab=vcc}
T {pass gate from iref to the reference} 2040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MPASSN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l51 lab=iref}
C {lab_pin.sym} 2380 600 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 2420 630 0 1 {name=l53 lab=ref}
C {lab_pin.sym} 2420 600 0 1 {name=l54 lab=gnd}
T {pass gate from iref to the reference, needed at a 1.2 V pin} 2440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RDUM w=1e-6 l=44.225e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 1 {name=l55 lab=iref}
C {lab_pin.sym} 2800 630 0 1 {name=l56 lab=dum}
T {dummy load, holds the pin near its 1.15 V operating level} 2840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MDIV l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=dum}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=pdx}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=gnd}
T {diverts iref into the dummy in power-down} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 1 {name=l61 lab=ref}
C {lab_pin.sym} 380 800 0 0 {name=l62 lab=ref}
C {lab_pin.sym} 420 830 0 1 {name=l63 lab=eref}
C {lab_pin.sym} 420 800 0 1 {name=l64 lab=gnd}
T {reference diode at iref, its node sets vb_mix} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RREF w=1e-6 l=13.271e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 1 {name=l65 lab=eref}
C {lab_pin.sym} 800 830 0 1 {name=l66 lab=gnd}
T {0.35 V of degeneration at 100 uA} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CREF model=cap_cmim w=40.82e-6 l=40.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l67 lab=ref}
C {lab_pin.sym} 1200 830 0 1 {name=l68 lab=gnd}
T {sets the tail ramp on wake-up} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MREFH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l69 lab=ref}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=pdx}
C {lab_pin.sym} 1620 830 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 1620 800 0 1 {name=l72 lab=gnd}
T {base hold} 1640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 770 0 1 {name=l73 lab=x2}
C {lab_pin.sym} 1980 800 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 2020 830 0 1 {name=l75 lab=ek}
C {lab_pin.sym} 2020 800 0 1 {name=l76 lab=gnd}
T {mirror sink, 3.75 x iref at the reference density} 2040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RK w=1e-6 l=3.598e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 1 {name=l77 lab=ek}
C {lab_pin.sym} 2400 830 0 1 {name=l78 lab=gnd}
T {3.5 k / 3.75, trimmed for the floor current and the pair offset} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RD1 w=1e-6 l=19.849e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 1 {name=l79 lab=vswf}
C {lab_pin.sym} 2800 830 0 1 {name=l80 lab=vcas}
T {divider top, vcas high enough that QCA stays under 1.45 V while it is still off} 2840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RD2 w=1e-6 l=16.754e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l81 lab=vcas}
C {lab_pin.sym} 0 1030 0 1 {name=l82 lab=vref}
T {divider middle} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RD3 w=1e-6 l=39.969e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 400 1030 0 1 {name=l84 lab=gnd}
T {divider bottom, vref = 0.52 vcc, the CE collector level} 440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MCASH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l85 lab=vcas}
C {lab_pin.sym} 780 1000 0 0 {name=l86 lab=pdx}
C {lab_pin.sym} 820 1030 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 820 1000 0 1 {name=l88 lab=gnd}
T {base hold} 840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MVREFH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l89 lab=vref}
C {lab_pin.sym} 1180 1000 0 0 {name=l90 lab=pdx}
C {lab_pin.sym} 1220 1030 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 1220 1000 0 1 {name=l92 lab=gnd}
T {base hold} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1000 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 970 0 1 {name=l93 lab=vswf}
C {lab_pin.sym} 1580 1000 0 0 {name=l94 lab=von}
C {lab_pin.sym} 1620 1030 0 1 {name=l95 lab=xt}
C {lab_pin.sym} 1620 1000 0 1 {name=l96 lab=gnd}
T {steering unit replica at 0.375 mA} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=RX w=1e-6 l=1.795e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 1 {name=l97 lab=xt}
C {lab_pin.sym} 2000 1030 0 1 {name=l98 lab=x}
T {0.2 V sense drop at 375 uA} 2040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1000 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 970 0 1 {name=l99 lab=x}
C {lab_pin.sym} 2380 1000 0 0 {name=l100 lab=rce}
C {lab_pin.sym} 2420 1030 0 1 {name=l101 lab=ere}
C {lab_pin.sym} 2420 1000 0 1 {name=l102 lab=gnd}
T {CE replica, one of 16 emitters} 2440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1000 0 0 {name=RRB w=1e-6 l=24.492e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 970 0 1 {name=l103 lab=vb_ce}
C {lab_pin.sym} 2800 1030 0 1 {name=l104 lab=rce}
T {16 x the 400 ohm base feed of the CE} 2840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=RRE w=1e-6 l=5.627e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l105 lab=ere}
C {lab_pin.sym} 0 1230 0 1 {name=l106 lab=gnd}
T {16 x the 3 ohm emitter resistor of the CE} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 1 {name=l107 lab=vswf}
C {lab_pin.sym} 380 1200 0 0 {name=l108 lab=von}
C {lab_pin.sym} 420 1230 0 1 {name=l109 lab=x2t}
C {lab_pin.sym} 420 1200 0 1 {name=l110 lab=gnd}
T {matched to QS, carries the mirrored 375 uA} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RX2 w=1e-6 l=1.795e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l111 lab=x2t}
C {lab_pin.sym} 800 1230 0 1 {name=l112 lab=x2}
T {matched to RX} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RBL w=0.5e-6 l=583.574e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l113 lab=x2}
C {lab_pin.sym} 1200 1230 0 1 {name=l114 lab=gnd}
T {small floor, keeps the CE loop defined at zero command} 1240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MXTH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l115 lab=xt}
C {lab_pin.sym} 1580 1200 0 0 {name=l116 lab=pdx}
C {lab_pin.sym} 1620 1230 0 1 {name=l117 lab=gnd}
C {lab_pin.sym} 1620 1200 0 1 {name=l118 lab=gnd}
T {base hold} 1640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MXH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l119 lab=x}
C {lab_pin.sym} 1980 1200 0 0 {name=l120 lab=pdx}
C {lab_pin.sym} 2020 1230 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 2020 1200 0 1 {name=l122 lab=gnd}
T {base hold} 2040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MX2H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l123 lab=x2}
C {lab_pin.sym} 2380 1200 0 0 {name=l124 lab=pdx}
C {lab_pin.sym} 2420 1230 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 2420 1200 0 1 {name=l126 lab=gnd}
T {base hold} 2440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 1200 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1170 0 1 {name=l127 lab=ca}
C {lab_pin.sym} 2780 1200 0 0 {name=l128 lab=vref}
C {lab_pin.sym} 2820 1230 0 1 {name=l129 lab=e1}
C {lab_pin.sym} 2820 1200 0 1 {name=l130 lab=gnd}
T {on-rail error pair} 2840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1370 0 1 {name=l131 lab=cb}
C {lab_pin.sym} -20 1400 0 0 {name=l132 lab=xt}
C {lab_pin.sym} 20 1430 0 1 {name=l133 lab=e1}
C {lab_pin.sym} 20 1400 0 1 {name=l134 lab=gnd}
T {on-rail error pair} 40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RT1 w=1e-6 l=4.372e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l135 lab=e1}
C {lab_pin.sym} 400 1430 0 1 {name=l136 lab=gnd}
T {error pair tail} 440 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1400 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1370 0 1 {name=l137 lab=acol}
C {lab_pin.sym} 780 1400 0 0 {name=l138 lab=vcas}
C {lab_pin.sym} 820 1430 0 1 {name=l139 lab=ca}
C {lab_pin.sym} 820 1400 0 1 {name=l140 lab=gnd}
T {cascode, keeps QA under 1.45 V} 840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RCA w=1e-6 l=11.337e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l141 lab=vswf}
C {lab_pin.sym} 1200 1430 0 1 {name=l142 lab=acol}
T {keeps QCA under 1.45 V} 1240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1400 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1370 0 1 {name=l143 lab=von}
C {lab_pin.sym} 1580 1400 0 0 {name=l144 lab=vcas}
C {lab_pin.sym} 1620 1430 0 1 {name=l145 lab=cb}
C {lab_pin.sym} 1620 1400 0 1 {name=l146 lab=gnd}
T {cascode, keeps QB under 1.45 V} 1640 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1400 0 0 {name=RON w=1e-6 l=3.598e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1370 0 1 {name=l147 lab=vswf}
C {lab_pin.sym} 2000 1430 0 1 {name=l148 lab=von}
T {on-rail pull-up} 2040 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MVONL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l149 lab=von}
C {lab_pin.sym} 2380 1400 0 0 {name=l150 lab=pdx}
C {lab_pin.sym} 2420 1430 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 2420 1400 0 1 {name=l152 lab=gnd}
T {base hold} 2440 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1400 0 0 {name=MVON l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l153 lab=von}
C {lab_pin.sym} 2780 1400 0 0 {name=l154 lab=pdx}
C {lab_pin.sym} 2820 1430 0 1 {name=l155 lab=v_on}
C {lab_pin.sym} 2820 1400 0 1 {name=l156 lab=vcc}
T {pass switch, opens in power-down} 2840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MVONK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l157 lab=v_on}
C {lab_pin.sym} -20 1600 0 0 {name=l158 lab=pdx}
C {lab_pin.sym} 20 1630 0 1 {name=l159 lab=vmid}
C {lab_pin.sym} 20 1600 0 1 {name=l160 lab=gnd}
T {keeper to vmid in power-down} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CVON model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l161 lab=v_on}
C {lab_pin.sym} 400 1630 0 1 {name=l162 lab=gnd}
T {local decoupling} 440 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=ROF1 w=1e-6 l=15.98e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 1 {name=l163 lab=v_on}
C {lab_pin.sym} 800 1630 0 1 {name=l164 lab=v_off}
T {off rail 0.4 V below the on rail} 840 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=ROF2 w=1e-6 l=65.506e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 1 {name=l165 lab=v_off}
C {lab_pin.sym} 1200 1630 0 1 {name=l166 lab=vof}
T {off rail divider bottom} 1240 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MOFF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l167 lab=vof}
C {lab_pin.sym} 1580 1600 0 0 {name=l168 lab=pdb}
C {lab_pin.sym} 1620 1630 0 1 {name=l169 lab=gnd}
C {lab_pin.sym} 1620 1600 0 1 {name=l170 lab=gnd}
T {footer} 1640 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1600 0 0 {name=MVOFFK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l171 lab=v_off}
C {lab_pin.sym} 1980 1600 0 0 {name=l172 lab=pdx}
C {lab_pin.sym} 2020 1630 0 1 {name=l173 lab=vmid}
C {lab_pin.sym} 2020 1600 0 1 {name=l174 lab=gnd}
T {keeper to vmid in power-down} 2040 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CVOFF model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l175 lab=v_off}
C {lab_pin.sym} 2400 1630 0 1 {name=l176 lab=gnd}
T {local decoupling} 2440 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 1600 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1570 0 1 {name=l177 lab=bsh}
C {lab_pin.sym} 2780 1600 0 0 {name=l178 lab=x}
C {lab_pin.sym} 2820 1630 0 1 {name=l179 lab=e2}
C {lab_pin.sym} 2820 1600 0 1 {name=l180 lab=gnd}
T {CE loop error pair} 2840 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 1 {name=l181 lab=ca}
C {lab_pin.sym} -20 1800 0 0 {name=l182 lab=x2}
C {lab_pin.sym} 20 1830 0 1 {name=l183 lab=e2}
C {lab_pin.sym} 20 1800 0 1 {name=l184 lab=gnd}
T {CE loop error pair, collector shares the QCA cascode} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=RT2 w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 1 {name=l185 lab=e2}
C {lab_pin.sym} 400 1830 0 1 {name=l186 lab=gnd}
T {error pair tail} 440 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RBSH w=1e-6 l=22.171e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l187 lab=x2t}
C {lab_pin.sym} 800 1830 0 1 {name=l188 lab=bsh}
T {error pair load, fed from x2t so its current follows the tail over corners} 840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CBSH model=cap_cmim w=30.55e-6 l=30.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l189 lab=bsh}
C {lab_pin.sym} 1200 1830 0 1 {name=l190 lab=vsw}
T {CE loop pole, tied to the rail so the shunt starts on} 1240 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CBSH2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l191 lab=bsh}
C {lab_pin.sym} 1600 1830 0 1 {name=l192 lab=gnd}
T {CE loop pole} 1640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1800 0 0 {name=QSH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1770 0 1 {name=l193 lab=vb_ce}
C {lab_pin.sym} 1980 1800 0 0 {name=l194 lab=bsh}
C {lab_pin.sym} 2020 1830 0 1 {name=l195 lab=esh}
C {lab_pin.sym} 2020 1800 0 1 {name=l196 lab=gnd}
T {shunt regulator of vb_ce} 2040 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=RSE w=1e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l197 lab=esh}
C {lab_pin.sym} 2400 1830 0 1 {name=l198 lab=gnd}
T {shunt degeneration} 2440 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=RPU w=1e-6 l=11.337e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1770 0 1 {name=l199 lab=vsw}
C {lab_pin.sym} 2800 1830 0 1 {name=l200 lab=vb_ce}
T {vb_ce pull-up, replica current plus CE base currents plus shunt margin} 2840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1970 0 1 {name=l201 lab=vb_ce}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=fb}
C {lab_pin.sym} 20 2030 0 1 {name=l203 lab=fe}
C {lab_pin.sym} 20 2000 0 1 {name=l204 lab=gnd}
T {diode-connected CE replica, keeps vb_ce a low-impedance line} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=RFB w=1e-6 l=24.492e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1970 0 1 {name=l205 lab=vb_ce}
C {lab_pin.sym} 400 2030 0 1 {name=l206 lab=fb}
T {16 x the 400 ohm base feed of the CE} 440 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 2000 0 0 {name=RFE w=1e-6 l=5.627e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1970 0 1 {name=l207 lab=fe}
C {lab_pin.sym} 800 2030 0 1 {name=l208 lab=gnd}
T {16 x the 3 ohm emitter resistor of the CE} 840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MBSHH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l209 lab=bsh}
C {lab_pin.sym} 1180 2000 0 0 {name=l210 lab=pdx}
C {lab_pin.sym} 1220 2030 0 1 {name=l211 lab=gnd}
C {lab_pin.sym} 1220 2000 0 1 {name=l212 lab=gnd}
T {base hold} 1240 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=MBSHU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l213 lab=vswf}
C {lab_pin.sym} 1580 2000 0 0 {name=l214 lab=gsw}
C {lab_pin.sym} 1620 2030 0 1 {name=l215 lab=bsh}
C {lab_pin.sym} 1620 2000 0 1 {name=l216 lab=gnd}
T {keeps the shunt on until the slow rail is up, so the CE loop cannot wind up} 1640 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2000 0 0 {name=MCEH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l217 lab=vb_ce}
C {lab_pin.sym} 1980 2000 0 0 {name=l218 lab=pdx}
C {lab_pin.sym} 2020 2030 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 2020 2000 0 1 {name=l220 lab=gnd}
T {vb_ce to gnd in power-down} 2040 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 2000 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1970 0 1 {name=l221 lab=by}
C {lab_pin.sym} 2380 2000 0 0 {name=l222 lab=ref}
C {lab_pin.sym} 2420 2030 0 1 {name=l223 lab=e3}
C {lab_pin.sym} 2420 2000 0 1 {name=l224 lab=gnd}
T {mixer line error pair} 2440 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 2000 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1970 0 1 {name=l225 lab=vb_mix}
C {lab_pin.sym} 2780 2000 0 0 {name=l226 lab=vb_mix}
C {lab_pin.sym} 2820 2030 0 1 {name=l227 lab=e3}
C {lab_pin.sym} 2820 2000 0 1 {name=l228 lab=gnd}
T {mixer line error pair} 2840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RT3 w=1e-6 l=14.045e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l229 lab=e3}
C {lab_pin.sym} 0 2230 0 1 {name=l230 lab=gnd}
T {error pair tail, about 100 uA} 40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2200 0 0 {name=RBY w=1e-6 l=123.545e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2170 0 1 {name=l231 lab=vsw}
C {lab_pin.sym} 400 2230 0 1 {name=l232 lab=by}
T {error pair load} 440 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 2200 0 0 {name=QY model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2170 0 1 {name=l233 lab=vb_mix}
C {lab_pin.sym} 780 2200 0 0 {name=l234 lab=by}
C {lab_pin.sym} 820 2230 0 1 {name=l235 lab=ey}
C {lab_pin.sym} 820 2200 0 1 {name=l236 lab=gnd}
T {shunt regulator of vb_mix} 840 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RYE w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 1 {name=l237 lab=ey}
C {lab_pin.sym} 1200 2230 0 1 {name=l238 lab=gnd}
T {shunt degeneration} 1240 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2200 0 0 {name=RPM w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2170 0 1 {name=l239 lab=vsw}
C {lab_pin.sym} 1600 2230 0 1 {name=l240 lab=vb_mix}
T {vb_mix pull-up} 1640 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2200 0 0 {name=CMIX model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 1 {name=l241 lab=vmix_zero}
C {lab_pin.sym} 2000 2230 0 1 {name=l242 lab=gnd}
T {vb_mix decoupling} 2040 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2200 0 0 {name=RMIX w=2e-6 l=3.588e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2170 0 1 {name=l243 lab=vb_mix}
C {lab_pin.sym} 2400 2230 0 1 {name=l244 lab=vmix_zero}
T {zero with CMIX near 160 MHz; takes the loop's decay ratio from up to 18% to under 6%} 2440 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2200 0 0 {name=MBYH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2170 0 1 {name=l245 lab=by}
C {lab_pin.sym} 2780 2200 0 0 {name=l246 lab=pdx}
C {lab_pin.sym} 2820 2230 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 2820 2200 0 1 {name=l248 lab=gnd}
T {base hold} 2840 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MMIXH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l249 lab=vb_mix}
C {lab_pin.sym} -20 2400 0 0 {name=l250 lab=pdx}
C {lab_pin.sym} 20 2430 0 1 {name=l251 lab=gnd}
C {lab_pin.sym} 20 2400 0 1 {name=l252 lab=gnd}
T {vb_mix to gnd in power-down} 40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MQH l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l253 lab=vcc}
C {lab_pin.sym} 380 2400 0 0 {name=l254 lab=pdx}
C {lab_pin.sym} 420 2430 0 1 {name=l255 lab=vqt}
C {lab_pin.sym} 420 2400 0 1 {name=l256 lab=vcc}
T {header, wide because its drop moves vb_quad} 440 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RQT w=1e-6 l=13.368e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 1 {name=l257 lab=vqt}
C {lab_pin.sym} 800 2430 0 1 {name=l258 lab=qtap}
T {divider top, 1.2 k at the tap keeps the source under 2 k} 840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RQB w=1e-6 l=6.771e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 1 {name=l259 lab=qtap}
C {lab_pin.sym} 1200 2430 0 1 {name=l260 lab=vqf}
T {divider bottom; the tap is set a little high because the diode current lowers its share of Vbe} 1240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MQF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l261 lab=vqf}
C {lab_pin.sym} 1580 2400 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 1620 2430 0 1 {name=l263 lab=gnd}
C {lab_pin.sym} 1620 2400 0 1 {name=l264 lab=gnd}
T {footer} 1640 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=RQD w=1e-6 l=22.945e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l265 lab=vqt}
C {lab_pin.sym} 2000 2430 0 1 {name=l266 lab=vb_quad}
T {about 0.1 mA into the diode} 2040 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 2400 0 0 {name=QQ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 2370 0 1 {name=l267 lab=vb_quad}
C {lab_pin.sym} 2380 2400 0 0 {name=l268 lab=qb}
C {lab_pin.sym} 2420 2430 0 1 {name=l269 lab=qtap}
C {lab_pin.sym} 2420 2400 0 1 {name=l270 lab=gnd}
T {Vbe at 0.1 mA on the tap, the quad sees the same device} 2440 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2400 0 0 {name=RQC w=0.5e-6 l=11.404e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2370 0 1 {name=l271 lab=vb_quad}
C {lab_pin.sym} 2800 2430 0 1 {name=l272 lab=qb}
T {1.2 Vbe, undoes the share of Vbe that the tap loses to the diode current} 2840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RQE w=0.5e-6 l=58.112e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l273 lab=qb}
C {lab_pin.sym} 0 2630 0 1 {name=l274 lab=qtap}
T {1.2 Vbe multiplier} 40 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MQQH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l275 lab=qb}
C {lab_pin.sym} 380 2600 0 0 {name=l276 lab=pdx}
C {lab_pin.sym} 420 2630 0 1 {name=l277 lab=qtap}
C {lab_pin.sym} 420 2600 0 1 {name=l278 lab=gnd}
T {base hold} 440 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MQK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l279 lab=vb_quad}
C {lab_pin.sym} 780 2600 0 0 {name=l280 lab=pdx}
C {lab_pin.sym} 820 2630 0 1 {name=l281 lab=vmid}
C {lab_pin.sym} 820 2600 0 1 {name=l282 lab=gnd}
T {keeper to vmid in power-down} 840 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2600 0 0 {name=RB1 w=1e-6 l=2.631e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2570 0 1 {name=l283 lab=vcc}
C {lab_pin.sym} 1200 2630 0 1 {name=l284 lab=vb_buf}
T {0.15 V drop, under 1 k of source} 1240 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2600 0 0 {name=RB2 w=1e-6 l=50.803e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2570 0 1 {name=l285 lab=vb_buf}
C {lab_pin.sym} 1600 2630 0 1 {name=l286 lab=vbf}
T {divider bottom} 1640 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2600 0 0 {name=MBF l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l287 lab=vbf}
C {lab_pin.sym} 1980 2600 0 0 {name=l288 lab=pdb}
C {lab_pin.sym} 2020 2630 0 1 {name=l289 lab=gnd}
C {lab_pin.sym} 2020 2600 0 1 {name=l290 lab=gnd}
T {footer} 2040 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2600 0 0 {name=RM1 w=0.5e-6 l=4865.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2570 0 1 {name=l291 lab=vcc}
C {lab_pin.sym} 2400 2630 0 1 {name=l292 lab=vmid}
T {0.5 uA keeper divider} 2440 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2600 0 0 {name=RM2 w=0.5e-6 l=4865.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2570 0 1 {name=l293 lab=vmid}
C {lab_pin.sym} 2800 2630 0 1 {name=l294 lab=gnd}
T {0.5 uA keeper divider} 2840 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CMID model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l295 lab=vmid}
C {lab_pin.sym} 0 2830 0 1 {name=l296 lab=gnd}
T {holds vmid against switching charge} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2800 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 2770 0 1 {name=l297 lab=v_on}
C {lab_pin.sym} 400 2830 0 1 {name=l298 lab=gnd}
T {rail to the LNA} 440 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2800 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l299 lab=v_off}
C {lab_pin.sym} 800 2830 0 1 {name=l300 lab=gnd}
T {rail to the LNA} 840 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2800 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 1 {name=l301 lab=vb_ce}
C {lab_pin.sym} 1200 2830 0 1 {name=l302 lab=gnd}
T {line to the LNA} 1240 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2800 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 2770 0 1 {name=l303 lab=vb_mix}
C {lab_pin.sym} 1600 2830 0 1 {name=l304 lab=gnd}
T {line to the mixer} 1640 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2800 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 2770 0 1 {name=l305 lab=vb_quad}
C {lab_pin.sym} 2000 2830 0 1 {name=l306 lab=gnd}
T {line to the mixer} 2040 2790 0 0 0.2 0.2 {}
