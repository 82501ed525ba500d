v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias with the power-down logic, supply rails, reference and the lines to the LNA, mixer and IF buffer} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 60 700 0 1 {name=p1 lab=iref}
C {iopin.sym} 60 200 0 1 {name=p2 lab=pd}
C {iopin.sym} 800 260 0 0 {name=p3 lab=pdx}
C {iopin.sym} 1140 200 0 0 {name=p4 lab=pdb}
C {iopin.sym} 2560 3000 0 0 {name=p5 lab=vb_ce}
C {iopin.sym} 4900 2050 0 0 {name=p6 lab=v_on}
C {iopin.sym} 4080 2170 0 0 {name=p7 lab=v_off}
C {iopin.sym} 2350 4200 0 0 {name=p8 lab=vb_mix}
C {iopin.sym} 5100 4190 0 0 {name=p9 lab=vb_quad}
C {iopin.sym} 3650 865 0 0 {name=p10 lab=vb_buf}
C {iopin.sym} 3250 870 0 0 {name=p11 lab=vmid}
C {iopin.sym} 60 0 0 1 {name=p12 lab=vcc}
C {iopin.sym} 60 400 0 1 {name=p13 lab=gnd}
T {power-down logic and rail switches} 0 -120 0 0 0.4 0.4 {}
N 60 0 3270 0 {lab=vcc}
N 60 400 3270 400 {lab=gnd}
N 60 200 180 200 {lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MPD1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input NOR with the power-on hold} 230 68 0 0 0.2 0.2 {}
N 220 0 220 70 {lab=vcc}
N 220 70 220 100 {lab=vcc}
N 220 130 220 140 {lab=pdh}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 170 0 1 {name=MPDH l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 140 220 170 {lab=pdh}
N 220 200 220 270 {lab=pdn}
N 260 170 300 170 {lab=power_hold}
C {lab_pin.sym} 300 170 0 1 {name=l123 lab=power_hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MNDH l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 200 320 270 {lab=pdn}
N 320 300 320 330 {lab=gnd}
N 320 330 320 400 {lab=gnd}
N 260 300 280 300 {lab=power_hold}
C {lab_pin.sym} 260 300 0 0 {name=l124 lab=power_hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MND1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 300 220 330 {lab=gnd}
N 220 330 220 400 {lab=gnd}
N 180 100 180 300 {lab=pd}
N 220 200 580 200 {lab=pdn}
C {lab_wire.sym} 400 200 0 0 {name=l1 lab=pdn}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MPD2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives 1.5 pF of switch gates} 630 138 0 0 0.2 0.2 {}
N 620 0 620 70 {lab=vcc}
N 620 70 620 100 {lab=vcc}
N 620 130 620 270 {lab=pdx}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MND2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives 1.5 pF of switch gates} 630 338 0 0 0.2 0.2 {}
N 620 300 620 330 {lab=gnd}
N 620 330 620 400 {lab=gnd}
N 580 100 580 300 {lab=pdn}
N 620 200 980 200 {lab=pdx}
N 800 200 800 260 {lab=pdx}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MPD3 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives 1.5 pF of switch gates} 1030 138 0 0 0.2 0.2 {}
N 1020 0 1020 70 {lab=vcc}
N 1020 70 1020 100 {lab=vcc}
N 1020 130 1020 270 {lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MND3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives 1.5 pF of switch gates} 1030 338 0 0 0.2 0.2 {}
N 1020 300 1020 330 {lab=gnd}
N 1020 330 1020 400 {lab=gnd}
N 980 100 980 300 {lab=pdx}
N 1020 200 1140 200 {lab=pdb}
C {lab_pin.sym} 1400 90 0 0 {name=l2 lab=pdx}
N 1400 90 1400 120 {lab=pdx}
C {sg13g2_pr/rppd.sym} 1400 150 0 0 {name=RGSW w=1e-6 l=96.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {25 k, slow rail delay} 1365 128 0 1 0.2 0.2 {}
N 1400 180 1400 240 {lab=gsw}
C {sg13g2_pr/cap_cmim.sym} 1400 270 0 0 {name=CGSW model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
T {0.3 pF to vcc, header stays off through a fast supply ramp} 1365 248 0 1 0.2 0.2 {}
N 1400 300 1400 330 {lab=vcc}
C {lab_pin.sym} 1400 330 0 1 {name=l153 lab=vcc}
N 1400 210 2130 210 {lab=gsw}
C {lab_wire.sym} 1800 210 0 0 {name=l3 lab=gsw}
N 2130 100 2130 300 {lab=gsw}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 100 0 0 {name=MSW l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slow rail header} 2180 138 0 0 0.2 0.2 {}
N 2170 0 2170 70 {lab=vcc}
N 2170 70 2170 100 {lab=vcc}
N 2170 130 2170 270 {lab=vsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 300 0 0 {name=MSWL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {rail to gnd in power-down} 2180 338 0 0 0.2 0.2 {}
N 2170 300 2170 330 {lab=gnd}
N 2170 330 2170 400 {lab=gnd}
N 2170 200 2270 200 {lab=vsw}
C {lab_pin.sym} 2270 200 0 1 {name=l4 lab=vsw}
C {lab_pin.sym} 2500 90 0 0 {name=l5 lab=pdx}
N 2500 90 2500 120 {lab=pdx}
C {sg13g2_pr/rppd.sym} 2500 150 0 0 {name=RGSWF w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10 k, fast rail first} 2465 128 0 1 0.2 0.2 {}
N 2500 180 2500 210 {lab=gswf}
N 2500 210 3230 210 {lab=gswf}
C {lab_wire.sym} 2700 210 0 0 {name=l6 lab=gswf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=MGSWFU l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {rail off at once on entry} 2830 48 0 0 0.2 0.2 {}
N 2820 0 2820 70 {lab=vcc}
N 2820 70 2820 100 {lab=vcc}
N 2820 130 2820 210 {lab=gswf}
N 2760 100 2780 100 {lab=pdn}
C {lab_pin.sym} 2760 100 0 0 {name=l126 lab=pdn}
N 3230 100 3230 300 {lab=gswf}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 100 0 0 {name=MSWF l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast rail header} 3280 138 0 0 0.2 0.2 {}
N 3270 0 3270 70 {lab=vcc}
N 3270 70 3270 100 {lab=vcc}
N 3270 130 3270 270 {lab=vswf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 300 0 0 {name=MSWFL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {rail to gnd in power-down} 3280 338 0 0 0.2 0.2 {}
N 3270 300 3270 330 {lab=gnd}
N 3270 330 3270 400 {lab=gnd}
N 3270 200 3370 200 {lab=vswf}
C {lab_pin.sym} 3370 200 0 1 {name=l7 lab=vswf}
T {reference} 0 600 0 0 0.4 0.4 {}
N 60 700 900 700 {lab=iref}
N 60 1300 2000 1300 {lab=gnd}
C {lab_pin.sym} 60 1300 0 0 {name=l8 lab=gnd}
N 300 700 300 760 {lab=iref}
C {sg13g2_pr/rppd.sym} 300 790 0 1 {name=RDUM w=1e-6 l=44.225e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {11.5 k, holds iref near 1.15 V} 325 768 0 0 0.2 0.2 {}
N 300 820 300 900 {lab=dum}
C {lab_wire.sym} 300 860 0 0 {name=l9 lab=dum}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 930 0 0 {name=MDIV l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diverts iref in power-down} 310 968 0 0 0.2 0.2 {}
N 300 930 300 960 {lab=gnd}
N 300 960 300 1300 {lab=gnd}
N 220 930 260 930 {lab=pdx}
C {lab_pin.sym} 220 930 0 0 {name=l10 lab=pdx}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=MPASSP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass gate, iref to reference} 590 838 0 0 0.2 0.2 {}
N 580 700 580 770 {lab=iref}
N 580 830 580 980 {lab=ref}
N 500 800 540 800 {lab=pdx}
C {lab_pin.sym} 500 800 0 0 {name=l11 lab=pdx}
N 580 800 690 800 {lab=vcc}
C {lab_pin.sym} 690 800 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 800 0 0 {name=MPASSN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pass gate, needed at a 1.2 V pin} 910 838 0 0 0.2 0.2 {}
N 900 700 900 770 {lab=iref}
N 900 830 900 980 {lab=ref}
N 800 800 860 800 {lab=pdb}
C {lab_pin.sym} 800 800 0 0 {name=l13 lab=pdb}
N 900 800 1010 800 {lab=gnd}
C {lab_pin.sym} 1010 800 0 1 {name=l14 lab=gnd}
N 580 980 1940 980 {lab=ref}
C {lab_wire.sym} 760 980 0 0 {name=l15 lab=ref}
C {sg13g2_pr/npn13G2.sym} 1080 1060 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
T {reference diode, sets vb_mix} 1110 1088 0 0 0.2 0.2 {}
N 1100 980 1100 1030 {lab=ref}
N 1060 1060 1060 1010 {lab=ref}
N 1060 1010 1100 1010 {lab=ref}
N 1100 1060 1180 1060 {lab=gnd}
C {lab_pin.sym} 1180 1060 0 1 {name=l16 lab=gnd}
N 1100 1090 1100 1140 {lab=eref}
C {lab_wire.sym} 1100 1120 0 0 {name=l17 lab=eref}
C {sg13g2_pr/rppd.sym} 1100 1170 0 1 {name=RREF w=1e-6 l=13.271e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3.5 k, 0.35 V at 100 uA} 1125 1148 0 0 0.2 0.2 {}
N 1100 1200 1100 1300 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=CREF model=cap_cmim w=40.82e-6 l=40.82e-6 m=1 spiceprefix=X}
T {2.5 pF, tail ramp on wake-up} 1410 1150 0 0 0.2 0.2 {}
N 1400 980 1400 1070 {lab=ref}
N 1400 1130 1400 1300 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1060 0 0 {name=MREFH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 1710 1098 0 0 0.2 0.2 {}
N 1700 980 1700 1030 {lab=ref}
N 1700 1060 1700 1090 {lab=gnd}
N 1700 1090 1700 1300 {lab=gnd}
N 1620 1060 1660 1060 {lab=pdx}
C {lab_pin.sym} 1620 1060 0 0 {name=l18 lab=pdx}
C {sg13g2_pr/npn13G2.sym} 1980 1060 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=4}
T {mirror sink, 3.75 x iref} 2010 1088 0 0 0.2 0.2 {}
N 1940 980 1940 1060 {lab=ref}
N 1940 1060 1960 1060 {lab=ref}
N 2000 1030 2000 960 {lab=x2}
C {lab_pin.sym} 2000 960 0 1 {name=l19 lab=x2}
N 2000 1060 2080 1060 {lab=gnd}
C {lab_pin.sym} 2080 1060 0 1 {name=l20 lab=gnd}
N 2000 1090 2000 1140 {lab=ek}
C {lab_wire.sym} 2000 1120 0 0 {name=l21 lab=ek}
C {sg13g2_pr/rppd.sym} 2000 1170 0 0 {name=RK w=1e-6 l=3.598e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3.5 k / 3.75, trimmed} 1965 1148 0 1 0.2 0.2 {}
N 2000 1200 2000 1300 {lab=gnd}
T {vmid and buffer line} 2860 600 0 0 0.4 0.4 {}
N 2860 700 3500 700 {lab=vcc}
C {lab_pin.sym} 2860 700 0 0 {name=l22 lab=vcc}
N 2860 1300 3500 1300 {lab=gnd}
C {lab_pin.sym} 2860 1300 0 0 {name=l23 lab=gnd}
N 2900 700 2900 770 {lab=vcc}
C {sg13g2_pr/rppd.sym} 2900 800 0 1 {name=RM1 w=0.5e-6 l=4865.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2.5 M, 0.5 uA keeper divider} 2925 778 0 0 0.2 0.2 {}
N 2900 830 2900 920 {lab=vmid}
C {sg13g2_pr/rppd.sym} 2900 950 0 1 {name=RM2 w=0.5e-6 l=4865.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2.5 M} 2925 928 0 0 0.2 0.2 {}
N 2900 980 2900 1300 {lab=gnd}
N 2900 870 3250 870 {lab=vmid}
N 3100 870 3100 920 {lab=vmid}
C {sg13g2_pr/cap_cmim.sym} 3100 950 0 0 {name=CMID model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
T {2 pF, holds vmid} 3065 898 0 1 0.2 0.2 {}
N 3100 980 3100 1300 {lab=gnd}
N 3500 700 3500 770 {lab=vcc}
C {sg13g2_pr/rppd.sym} 3500 800 0 0 {name=RB1 w=1e-6 l=2.631e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {750 ohm, under 1 k of source} 3465 778 0 1 0.2 0.2 {}
N 3500 830 3500 900 {lab=vb_buf}
N 3500 865 3650 865 {lab=vb_buf}
C {sg13g2_pr/rppd.sym} 3500 930 0 0 {name=RB2 w=1e-6 l=50.803e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {13.2 k, divider bottom} 3465 908 0 1 0.2 0.2 {}
N 3500 960 3500 1030 {lab=vbf}
C {lab_wire.sym} 3500 995 0 0 {name=l24 lab=vbf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 1060 0 0 {name=MBF l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {footer} 3510 1098 0 0 0.2 0.2 {}
N 3500 1060 3500 1090 {lab=gnd}
N 3500 1090 3500 1300 {lab=gnd}
N 3420 1060 3460 1060 {lab=pdb}
C {lab_pin.sym} 3420 1060 0 0 {name=l25 lab=pdb}
T {LNA rails with divider, replicas and on-rail loop} 0 1500 0 0 0.4 0.4 {}
N 60 1600 3100 1600 {lab=vswf}
C {lab_pin.sym} 60 1600 0 0 {name=l26 lab=vswf}
N 60 2600 4450 2600 {lab=gnd}
C {lab_pin.sym} 60 2600 0 0 {name=l27 lab=gnd}
N 150 1600 150 1670 {lab=vswf}
C {sg13g2_pr/rppd.sym} 150 1700 0 1 {name=RD1 w=1e-6 l=19.849e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5.2 k, keeps QCA under 1.45 V} 175 1678 0 0 0.2 0.2 {}
N 150 1730 150 1820 {lab=vcas}
C {sg13g2_pr/rppd.sym} 150 1850 0 1 {name=RD2 w=1e-6 l=16.754e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4.4 k} 175 1828 0 0 0.2 0.2 {}
N 150 1880 150 1970 {lab=vref}
C {sg13g2_pr/rppd.sym} 150 2000 0 1 {name=RD3 w=1e-6 l=39.969e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10.4 k, vref = 0.52 vcc} 175 2045 0 0 0.2 0.2 {}
N 150 2030 150 2600 {lab=gnd}
N 150 1760 320 1760 {lab=vcas}
C {lab_wire.sym} 240 1760 0 0 {name=l28 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1790 0 0 {name=MCASH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 410 1785 0 0 0.2 0.2 {}
N 320 1790 320 1820 {lab=gnd}
N 320 1820 320 1850 {lab=gnd}
C {lab_pin.sym} 320 1850 0 1 {name=l29 lab=gnd}
N 260 1790 280 1790 {lab=rail_down}
C {lab_pin.sym} 260 1790 0 0 {name=l30 lab=rail_down}
N 150 1940 320 1940 {lab=vref}
C {lab_wire.sym} 240 1940 0 0 {name=l31 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1970 0 0 {name=MVREFH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 410 1965 0 0 0.2 0.2 {}
N 320 1970 320 2000 {lab=gnd}
N 320 2000 320 2030 {lab=gnd}
C {lab_pin.sym} 320 2030 0 1 {name=l32 lab=gnd}
N 260 1970 280 1970 {lab=rail_down}
C {lab_pin.sym} 260 1970 0 0 {name=l33 lab=rail_down}
N 800 1810 800 1840 {lab=vb_ce}
C {lab_pin.sym} 800 1810 0 0 {name=l44 lab=vb_ce}
C {sg13g2_pr/rppd.sym} 800 1870 0 1 {name=RRB w=1e-6 l=24.492e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {6.4 k, 16 x CE feed} 825 1848 0 0 0.2 0.2 {}
N 800 1900 800 1960 {lab=rce}
N 800 1960 960 1960 {lab=rce}
C {lab_wire.sym} 880 1960 0 0 {name=l45 lab=rce}
N 1000 1600 1000 1670 {lab=vswf}
C {sg13g2_pr/npn13G2.sym} 980 1700 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
T {steering replica, 0.375 mA} 1010 1728 0 0 0.2 0.2 {}
N 920 1700 960 1700 {lab=von}
C {lab_pin.sym} 920 1700 0 0 {name=l34 lab=von}
N 1000 1700 1080 1700 {lab=gnd}
C {lab_pin.sym} 1080 1700 0 1 {name=l35 lab=gnd}
N 1000 1730 1000 1800 {lab=xt}
N 1000 1765 1160 1765 {lab=xt}
C {lab_wire.sym} 1080 1765 0 0 {name=l36 lab=xt}
C {sg13g2_pr/rppd.sym} 1000 1830 0 0 {name=RX w=1e-6 l=1.795e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.2 V sense drop at 375 uA} 965 1808 0 1 0.2 0.2 {}
N 1000 1860 1000 1930 {lab=x}
N 1000 1895 1160 1895 {lab=x}
C {lab_wire.sym} 1080 1895 0 0 {name=l37 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1795 0 0 {name=MXTH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 1250 1790 0 0 0.2 0.2 {}
N 1160 1795 1160 1825 {lab=gnd}
N 1160 1825 1160 1845 {lab=gnd}
C {lab_pin.sym} 1160 1845 0 1 {name=l38 lab=gnd}
N 1100 1795 1120 1795 {lab=pdx}
C {lab_pin.sym} 1100 1795 0 0 {name=l39 lab=pdx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1925 0 0 {name=MXH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 1250 1920 0 0 0.2 0.2 {}
N 1160 1925 1160 1955 {lab=gnd}
N 1160 1955 1160 1975 {lab=gnd}
C {lab_pin.sym} 1160 1975 0 1 {name=l40 lab=gnd}
N 1100 1925 1120 1925 {lab=pdx}
C {lab_pin.sym} 1100 1925 0 0 {name=l41 lab=pdx}
C {sg13g2_pr/npn13G2.sym} 980 1960 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
T {CE replica, 1 of 16 emitters} 1010 1988 0 0 0.2 0.2 {}
N 1000 1960 1080 1960 {lab=gnd}
C {lab_pin.sym} 1080 1960 0 1 {name=l42 lab=gnd}
N 1000 1990 1000 2060 {lab=ere}
C {lab_wire.sym} 1000 2030 0 0 {name=l43 lab=ere}
C {sg13g2_pr/rsil.sym} 1000 2090 0 0 {name=RRE w=1e-6 l=5.627e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {48 ohm, 16 x 3 ohm of the CE} 965 2068 0 1 0.2 0.2 {}
N 1000 2120 1000 2600 {lab=gnd}
N 1750 1600 1750 1670 {lab=vswf}
C {sg13g2_pr/npn13G2.sym} 1730 1700 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
T {matched to QS, carries 375 uA} 1760 1728 0 0 0.2 0.2 {}
N 1670 1700 1710 1700 {lab=von}
C {lab_pin.sym} 1670 1700 0 0 {name=l46 lab=von}
N 1750 1700 1830 1700 {lab=gnd}
C {lab_pin.sym} 1830 1700 0 1 {name=l47 lab=gnd}
N 1750 1730 1750 1800 {lab=x2t}
N 1750 1765 1850 1765 {lab=x2t}
C {lab_pin.sym} 1850 1765 0 1 {name=l48 lab=x2t}
C {sg13g2_pr/rppd.sym} 1750 1830 0 0 {name=RX2 w=1e-6 l=1.795e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matched to RX} 1715 1808 0 1 0.2 0.2 {}
N 1750 1860 1750 1960 {lab=x2}
N 1750 1910 1910 1910 {lab=x2}
C {lab_wire.sym} 1830 1910 0 0 {name=l49 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1890 1940 0 0 {name=MX2H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 2000 1935 0 0 0.2 0.2 {}
N 1910 1940 1910 1970 {lab=gnd}
N 1910 1970 1910 1990 {lab=gnd}
C {lab_pin.sym} 1910 1990 0 1 {name=l50 lab=gnd}
N 1850 1940 1870 1940 {lab=pdx}
C {lab_pin.sym} 1850 1940 0 0 {name=l51 lab=pdx}
C {sg13g2_pr/rppd.sym} 1750 1990 0 0 {name=RBL w=0.5e-6 l=583.574e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {300 k floor} 1715 1968 0 1 0.2 0.2 {}
N 1750 2020 1750 2600 {lab=gnd}
N 2600 1600 2600 1670 {lab=vswf}
C {sg13g2_pr/rppd.sym} 2600 1700 0 0 {name=RCA w=1e-6 l=11.337e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3 k, keeps QCA under 1.45 V} 2565 1678 0 1 0.2 0.2 {}
N 2600 1730 2600 1920 {lab=acol}
C {lab_wire.sym} 2600 1850 0 0 {name=l52 lab=acol}
C {sg13g2_pr/npn13G2.sym} 2580 1950 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
T {cascode, QA under 1.45 V} 2610 1978 0 0 0.2 0.2 {}
N 2540 1950 2560 1950 {lab=vcas}
C {lab_pin.sym} 2540 1950 0 0 {name=l53 lab=vcas}
N 2600 1950 2660 1950 {lab=gnd}
C {lab_pin.sym} 2660 1950 0 1 {name=l54 lab=gnd}
N 2600 1980 2600 2070 {lab=ca}
C {lab_wire.sym} 2600 2040 0 0 {name=l55 lab=ca}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 2040 0 1 {name=MCAH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {emitter hold} 2650 2075 0 0 0.2 0.2 {}
N 2600 2000 2720 2000 {lab=ca}
N 2720 2000 2720 2010 {lab=ca}
N 2720 2040 2720 2070 {lab=gnd}
N 2720 2070 2720 2080 {lab=gnd}
C {lab_pin.sym} 2720 2080 0 1 {name=l127 lab=gnd}
N 2760 2040 2780 2040 {lab=rail_down}
C {lab_pin.sym} 2780 2040 0 1 {name=l128 lab=rail_down}
C {sg13g2_pr/npn13G2.sym} 2580 2100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
T {on-rail error pair} 2610 2128 0 0 0.2 0.2 {}
N 2540 2100 2560 2100 {lab=vref}
C {lab_pin.sym} 2540 2100 0 0 {name=l56 lab=vref}
N 2600 2100 2660 2100 {lab=gnd}
C {lab_pin.sym} 2660 2100 0 1 {name=l57 lab=gnd}
N 2600 2130 2600 2160 {lab=e1}
N 3100 2130 3100 2160 {lab=e1}
N 2600 2160 3100 2160 {lab=e1}
C {lab_wire.sym} 2720 2160 0 0 {name=l58 lab=e1}
N 2850 2160 2850 2300 {lab=e1}
C {sg13g2_pr/rppd.sym} 2850 2330 0 1 {name=RT1 w=1e-6 l=4.372e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1.2 k, error pair tail} 2875 2308 0 0 0.2 0.2 {}
N 2850 2360 2850 2600 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3120 2100 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=1}
T {on-rail error pair} 3080 2128 0 1 0.2 0.2 {}
N 3140 2100 3160 2100 {lab=xt}
C {lab_pin.sym} 3160 2100 0 1 {name=l59 lab=xt}
N 3100 2100 3040 2100 {lab=gnd}
C {lab_pin.sym} 3040 2100 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3120 1950 0 1 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
T {cascode, QB under 1.45 V} 3080 1978 0 1 0.2 0.2 {}
N 3140 1950 3160 1950 {lab=vcas}
C {lab_pin.sym} 3160 1950 0 1 {name=l61 lab=vcas}
N 3100 1950 3040 1950 {lab=gnd}
C {lab_pin.sym} 3040 1950 0 0 {name=l62 lab=gnd}
N 3100 1980 3100 2070 {lab=cb}
C {lab_wire.sym} 3100 2040 0 0 {name=l63 lab=cb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 2040 0 0 {name=MCBH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {emitter hold} 2900 2075 0 0 0.2 0.2 {}
N 2980 2000 3100 2000 {lab=cb}
N 2980 2000 2980 2010 {lab=cb}
N 2980 2040 2980 2070 {lab=gnd}
N 2980 2070 2980 2080 {lab=gnd}
C {lab_pin.sym} 2980 2080 0 0 {name=l129 lab=gnd}
N 2920 2040 2940 2040 {lab=rail_down}
C {lab_pin.sym} 2920 2040 0 0 {name=l130 lab=rail_down}
N 3100 1600 3100 1760 {lab=vswf}
C {sg13g2_pr/rppd.sym} 3100 1790 0 0 {name=RON w=1e-6 l=3.598e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 k, on-rail pull-up} 3065 1768 0 1 0.2 0.2 {}
N 3100 1820 3100 1920 {lab=von}
N 3100 1870 3400 1870 {lab=von}
C {lab_wire.sym} 3200 1870 0 0 {name=l64 lab=von}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 2000 0 0 {name=MVONL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 3270 2038 0 0 0.2 0.2 {}
N 3260 1870 3260 1970 {lab=von}
N 3260 2000 3260 2030 {lab=gnd}
N 3260 2030 3260 2600 {lab=gnd}
N 3200 2000 3220 2000 {lab=pdx}
C {lab_pin.sym} 3200 2000 0 0 {name=l65 lab=pdx}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 1900 0 0 {name=MVON l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass switch, opens in power-down} 3410 1938 0 0 0.2 0.2 {}
N 3320 1900 3360 1900 {lab=pdx}
C {lab_pin.sym} 3320 1900 0 0 {name=l66 lab=pdx}
N 3400 1900 3510 1900 {lab=vcc}
C {lab_pin.sym} 3510 1900 0 1 {name=l67 lab=vcc}
N 3400 1930 3400 2080 {lab=v_on}
N 3400 2050 4900 2050 {lab=v_on}
C {sg13g2_pr/rppd.sym} 3400 2110 0 0 {name=ROF1 w=1e-6 l=15.98e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4.2 k, off rail 0.4 V below} 3365 2088 0 1 0.2 0.2 {}
N 3400 2140 3400 2200 {lab=v_off}
N 3400 2170 4080 2170 {lab=v_off}
C {sg13g2_pr/rppd.sym} 3400 2230 0 1 {name=ROF2 w=1e-6 l=65.506e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {17 k, divider bottom} 3425 2208 0 0 0.2 0.2 {}
N 3400 2260 3400 2300 {lab=vof}
C {lab_wire.sym} 3400 2298 0 0 {name=l68 lab=vof}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 2330 0 0 {name=MOFF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {footer} 3410 2368 0 0 0.2 0.2 {}
N 3400 2330 3400 2360 {lab=gnd}
N 3400 2360 3400 2600 {lab=gnd}
N 3320 2330 3360 2330 {lab=pdb}
C {lab_pin.sym} 3320 2330 0 0 {name=l69 lab=pdb}
N 3600 2170 3600 2200 {lab=v_off}
C {sg13g2_pr/cap_cmim.sym} 3600 2230 0 0 {name=CVOFF model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
T {1 pF, local decoupling} 3610 2275 0 0 0.2 0.2 {}
N 3600 2260 3600 2600 {lab=gnd}
N 3780 2170 3780 2200 {lab=v_off}
C {sg13g2_pr/cap_cpara.sym} 3780 2230 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
T {rail to the LNA} 3790 2275 0 0 0.2 0.2 {}
N 3780 2260 3780 2600 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 2230 0 0 {name=MVOFFK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper to vmid} 3990 2320 0 0 0.2 0.2 {}
N 3980 2170 3980 2200 {lab=v_off}
N 3980 2260 3980 2290 {lab=vmid}
C {lab_pin.sym} 3980 2290 0 1 {name=l70 lab=vmid}
N 3920 2230 3940 2230 {lab=pdx}
C {lab_pin.sym} 3920 2230 0 0 {name=l71 lab=pdx}
N 3980 2230 4090 2230 {lab=gnd}
C {lab_pin.sym} 4090 2230 0 1 {name=l72 lab=gnd}
N 4250 2050 4250 2080 {lab=v_on}
C {sg13g2_pr/cap_cmim.sym} 4250 2110 0 0 {name=CVON model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
T {0.3 pF, local decoupling} 4260 2155 0 0 0.2 0.2 {}
N 4250 2140 4250 2600 {lab=gnd}
N 4450 2050 4450 2080 {lab=v_on}
C {sg13g2_pr/cap_cpara.sym} 4450 2110 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
T {rail to the LNA} 4460 2155 0 0 0.2 0.2 {}
N 4450 2140 4450 2600 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 2110 0 0 {name=MVONK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper to vmid} 4690 2200 0 0 0.2 0.2 {}
N 4680 2050 4680 2080 {lab=v_on}
N 4680 2140 4680 2170 {lab=vmid}
C {lab_pin.sym} 4680 2170 0 1 {name=l73 lab=vmid}
N 4620 2110 4640 2110 {lab=pdx}
C {lab_pin.sym} 4620 2110 0 0 {name=l74 lab=pdx}
N 4680 2110 4790 2110 {lab=gnd}
C {lab_pin.sym} 4790 2110 0 1 {name=l75 lab=gnd}
T {LNA CE line loop, which forces the replica current to the mirrored 375 uA} 300 2700 0 0 0.4 0.4 {}
N 300 2800 1660 2800 {lab=vsw}
C {lab_pin.sym} 300 2800 0 0 {name=l76 lab=vsw}
N 300 3700 2240 3700 {lab=gnd}
C {lab_pin.sym} 300 3700 0 0 {name=l77 lab=gnd}
N 420 2950 420 2980 {lab=x2t}
C {lab_pin.sym} 420 2950 0 0 {name=l78 lab=x2t}
C {sg13g2_pr/rppd.sym} 420 3010 0 1 {name=RBSH w=1e-6 l=22.171e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5.8 k load from x2t, tracks the tail} 445 2988 0 0 0.2 0.2 {}
N 420 3040 420 3270 {lab=bsh}
N 420 3100 1400 3100 {lab=bsh}
C {lab_wire.sym} 560 3100 0 0 {name=l79 lab=bsh}
C {sg13g2_pr/npn13G2.sym} 400 3300 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
T {CE loop error pair} 430 3328 0 0 0.2 0.2 {}
N 340 3300 380 3300 {lab=x}
C {lab_pin.sym} 340 3300 0 0 {name=l80 lab=x}
N 420 3300 480 3300 {lab=gnd}
C {lab_pin.sym} 480 3300 0 1 {name=l81 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 760 3300 0 1 {name=QD model=npn13G2 spiceprefix=X Nx=1}
T {collector on the QCA cascode} 720 3328 0 1 0.2 0.2 {}
N 780 3300 800 3300 {lab=x2}
C {lab_pin.sym} 800 3300 0 1 {name=l82 lab=x2}
N 740 3300 680 3300 {lab=gnd}
C {lab_pin.sym} 680 3300 0 0 {name=l83 lab=gnd}
N 740 3270 740 3200 {lab=ca}
C {lab_pin.sym} 740 3200 0 1 {name=l84 lab=ca}
N 420 3330 420 3360 {lab=e2}
N 740 3330 740 3360 {lab=e2}
N 420 3360 740 3360 {lab=e2}
C {lab_wire.sym} 500 3360 0 0 {name=l85 lab=e2}
N 580 3360 580 3400 {lab=e2}
C {sg13g2_pr/rppd.sym} 580 3430 0 1 {name=RT2 w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 k, error pair tail} 605 3408 0 0 0.2 0.2 {}
N 580 3460 580 3700 {lab=gnd}
N 850 2800 850 2970 {lab=vsw}
C {sg13g2_pr/cap_cmim.sym} 850 3000 2 0 {name=CBSH model=cap_cmim w=30.55e-6 l=30.55e-6 m=1 spiceprefix=X}
T {1.4 pF pole, on vsw so the shunt starts on} 870 2940 0 0 0.2 0.2 {}
N 850 3030 850 3100 {lab=bsh}
N 960 3100 960 3140 {lab=bsh}
C {sg13g2_pr/cap_cmim.sym} 960 3170 0 0 {name=CBSH2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF loop pole} 970 3215 0 0 0.2 0.2 {}
N 960 3200 960 3700 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3170 0 0 {name=MBSHH l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold, wide against CBSH as vsw falls} 1230 3208 0 0 0.2 0.2 {}
N 1220 3100 1220 3140 {lab=bsh}
N 1220 3170 1220 3200 {lab=gnd}
N 1220 3200 1220 3700 {lab=gnd}
N 1160 3170 1180 3170 {lab=pdx}
C {lab_pin.sym} 1160 3170 0 0 {name=l86 lab=pdx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3070 0 0 {name=MBSHU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt on until the slow rail is up} 1410 3112 0 0 0.2 0.2 {}
N 1400 3010 1400 3040 {lab=vswf}
C {lab_pin.sym} 1400 3010 0 1 {name=l87 lab=vswf}
N 1340 3070 1360 3070 {lab=gsw}
C {lab_pin.sym} 1340 3070 0 0 {name=l88 lab=gsw}
N 1400 3070 1510 3070 {lab=gnd}
C {lab_pin.sym} 1510 3070 0 1 {name=l89 lab=gnd}
N 1400 3100 1620 3100 {lab=bsh}
N 1660 2800 1660 2870 {lab=vsw}
C {sg13g2_pr/rppd.sym} 1660 2900 0 0 {name=RPU w=1e-6 l=11.337e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3 k, replica, CE bases and shunt margin} 1625 2878 0 1 0.2 0.2 {}
N 1660 2930 1660 3070 {lab=vb_ce}
C {sg13g2_pr/npn13G2.sym} 1640 3100 0 0 {name=QSH model=npn13G2 spiceprefix=X Nx=1}
T {shunt regulator of vb_ce} 1670 3128 0 0 0.2 0.2 {}
N 1660 3100 1740 3100 {lab=gnd}
C {lab_pin.sym} 1740 3100 0 1 {name=l90 lab=gnd}
N 1660 3130 1660 3200 {lab=esh}
C {lab_wire.sym} 1660 3170 0 0 {name=l91 lab=esh}
C {sg13g2_pr/rppd.sym} 1660 3230 0 1 {name=RSE w=1e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {300 ohm degeneration} 1685 3208 0 0 0.2 0.2 {}
N 1660 3260 1660 3700 {lab=gnd}
N 1660 3000 2560 3000 {lab=vb_ce}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 3060 0 0 {name=MCEH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {to gnd in power-down} 1910 3098 0 0 0.2 0.2 {}
N 1900 3000 1900 3030 {lab=vb_ce}
N 1900 3060 1900 3090 {lab=gnd}
N 1900 3090 1900 3700 {lab=gnd}
N 1840 3060 1860 3060 {lab=pdx}
C {lab_pin.sym} 1840 3060 0 0 {name=l92 lab=pdx}
N 2040 3000 2040 3030 {lab=vb_ce}
C {sg13g2_pr/cap_cpara.sym} 2040 3060 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
T {line to the LNA} 2050 3105 0 0 0.2 0.2 {}
N 2040 3090 2040 3700 {lab=gnd}
N 2240 3000 2240 3120 {lab=vb_ce}
C {sg13g2_pr/npn13G2.sym} 2260 3150 0 1 {name=QF model=npn13G2 spiceprefix=X Nx=1}
T {diode replica, low-impedance vb_ce} 2220 3185 0 1 0.2 0.2 {}
N 2240 3150 2180 3150 {lab=gnd}
C {lab_pin.sym} 2180 3150 0 0 {name=l93 lab=gnd}
N 2240 3180 2240 3230 {lab=fe}
C {lab_wire.sym} 2240 3228 0 0 {name=l94 lab=fe}
C {sg13g2_pr/rsil.sym} 2240 3260 0 0 {name=RFE w=1e-6 l=5.627e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {48 ohm, 16 x 3 ohm} 2205 3238 0 1 0.2 0.2 {}
N 2240 3290 2240 3700 {lab=gnd}
N 2360 3000 2360 3030 {lab=vb_ce}
C {sg13g2_pr/rppd.sym} 2360 3060 0 0 {name=RFB w=1e-6 l=24.492e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {6.4 k, like the CE base feed} 2370 3115 0 0 0.2 0.2 {}
N 2360 3090 2360 3150 {lab=fb}
N 2360 3150 2280 3150 {lab=fb}
C {lab_wire.sym} 2330 3150 0 0 {name=l95 lab=fb}
T {mixer line buffer} 100 3800 0 0 0.4 0.4 {}
N 100 3900 900 3900 {lab=vsw}
C {lab_pin.sym} 100 3900 0 0 {name=l96 lab=vsw}
N 100 4700 2200 4700 {lab=gnd}
C {lab_pin.sym} 100 4700 0 0 {name=l97 lab=gnd}
N 420 3900 420 4070 {lab=vsw}
C {sg13g2_pr/rppd.sym} 420 4100 0 1 {name=RBY w=1e-6 l=123.545e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {32 k, error pair load} 445 4078 0 0 0.2 0.2 {}
N 420 4130 420 4320 {lab=by}
C {lab_wire.sym} 420 4180 0 0 {name=l98 lab=by}
N 220 4230 420 4230 {lab=by}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4260 0 0 {name=MBYH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 230 4298 0 0 0.2 0.2 {}
N 220 4260 220 4290 {lab=gnd}
N 220 4290 220 4700 {lab=gnd}
N 160 4260 180 4260 {lab=pdx}
C {lab_pin.sym} 160 4260 0 0 {name=l99 lab=pdx}
C {sg13g2_pr/npn13G2.sym} 400 4350 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {mixer line error pair} 430 4378 0 0 0.2 0.2 {}
N 340 4350 380 4350 {lab=ref}
C {lab_pin.sym} 340 4350 0 0 {name=l100 lab=ref}
N 420 4350 480 4350 {lab=gnd}
C {lab_pin.sym} 480 4350 0 1 {name=l101 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 760 4350 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {error pair, diode on vb_mix} 720 4378 0 1 0.2 0.2 {}
N 740 4350 680 4350 {lab=gnd}
C {lab_pin.sym} 680 4350 0 0 {name=l102 lab=gnd}
N 740 4200 740 4320 {lab=vb_mix}
N 780 4350 800 4350 {lab=vb_mix}
N 800 4350 800 4280 {lab=vb_mix}
N 800 4280 740 4280 {lab=vb_mix}
N 420 4380 420 4410 {lab=e3}
N 740 4380 740 4410 {lab=e3}
N 420 4410 740 4410 {lab=e3}
C {lab_wire.sym} 500 4410 0 0 {name=l103 lab=e3}
N 580 4410 580 4450 {lab=e3}
C {sg13g2_pr/rppd.sym} 580 4480 0 1 {name=RT3 w=1e-6 l=14.045e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3.7 k, about 100 uA tail} 605 4458 0 0 0.2 0.2 {}
N 580 4510 580 4700 {lab=gnd}
N 900 3900 900 4070 {lab=vsw}
C {sg13g2_pr/rppd.sym} 900 4100 0 0 {name=RPM w=1e-6 l=38.421e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10 k pull-up} 865 4078 0 1 0.2 0.2 {}
N 900 4130 900 4200 {lab=vb_mix}
N 740 4200 2350 4200 {lab=vb_mix}
N 1100 4200 1100 4270 {lab=vb_mix}
C {sg13g2_pr/npn13G2.sym} 1080 4300 0 0 {name=QY model=npn13G2 spiceprefix=X Nx=1}
T {shunt regulator of vb_mix} 1110 4328 0 0 0.2 0.2 {}
N 1020 4300 1060 4300 {lab=by}
C {lab_pin.sym} 1020 4300 0 0 {name=l104 lab=by}
N 1100 4300 1180 4300 {lab=gnd}
C {lab_pin.sym} 1180 4300 0 1 {name=l105 lab=gnd}
N 1100 4330 1100 4470 {lab=ey}
C {lab_wire.sym} 1100 4400 0 0 {name=l106 lab=ey}
C {sg13g2_pr/rppd.sym} 1100 4500 0 0 {name=RYE w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 k degeneration} 1065 4478 0 1 0.2 0.2 {}
N 1100 4530 1100 4700 {lab=gnd}
N 1300 4200 1300 4230 {lab=vb_mix}
C {sg13g2_pr/rppd.sym} 1300 4260 0 0 {name=RMIX w=2e-6 l=3.588e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {zero with CMIX near 160 MHz, decay ratio under 6%} 1315 4310 0 0 0.2 0.2 {}
N 1300 4290 1300 4390 {lab=vmix_zero}
C {lab_wire.sym} 1300 4375 0 1 {name=l107 lab=vmix_zero}
C {sg13g2_pr/cap_cmim.sym} 1300 4420 0 0 {name=CMIX model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
T {2 pF decoupling} 1310 4465 0 0 0.2 0.2 {}
N 1300 4450 1300 4700 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 4270 0 0 {name=MMIXH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {to gnd in power-down} 2080 4308 0 0 0.2 0.2 {}
N 2070 4200 2070 4240 {lab=vb_mix}
N 2070 4270 2070 4300 {lab=gnd}
N 2070 4300 2070 4700 {lab=gnd}
N 2010 4270 2030 4270 {lab=pdx}
C {lab_pin.sym} 2010 4270 0 0 {name=l108 lab=pdx}
N 2200 4200 2200 4230 {lab=vb_mix}
C {sg13g2_pr/cap_cpara.sym} 2200 4260 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
T {line to the mixer} 2210 4310 0 0 0.2 0.2 {}
N 2200 4290 2200 4700 {lab=gnd}
T {quad base line, Vbe + 0.44 vcc} 3120 3800 0 0 0.4 0.4 {}
N 3120 3900 3200 3900 {lab=vcc}
C {lab_pin.sym} 3120 3900 0 0 {name=l109 lab=vcc}
N 3120 4700 4950 4700 {lab=gnd}
C {lab_pin.sym} 3120 4700 0 0 {name=l110 lab=gnd}
N 3200 3900 3200 3970 {lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 4000 0 0 {name=MQH l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide header, its drop moves vb_quad} 3210 4038 0 0 0.2 0.2 {}
N 3200 3970 3200 4000 {lab=vcc}
N 3120 4000 3160 4000 {lab=pdx}
C {lab_pin.sym} 3120 4000 0 0 {name=l111 lab=pdx}
N 3200 4030 3200 4170 {lab=vqt}
N 3200 4100 3600 4100 {lab=vqt}
C {lab_wire.sym} 3300 4100 0 0 {name=l112 lab=vqt}
C {sg13g2_pr/rppd.sym} 3200 4200 0 1 {name=RQT w=1e-6 l=13.368e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {divider top, 1.2 k source at the tap} 3225 4178 0 0 0.2 0.2 {}
N 3200 4230 3200 4470 {lab=qtap}
N 3200 4420 4470 4420 {lab=qtap}
C {lab_wire.sym} 3300 4420 0 0 {name=l113 lab=qtap}
C {sg13g2_pr/rppd.sym} 3200 4500 0 1 {name=RQB w=1e-6 l=6.771e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {divider bottom, tap set a little high} 3225 4478 0 0 0.2 0.2 {}
N 3200 4530 3200 4570 {lab=vqf}
C {lab_wire.sym} 3200 4565 0 0 {name=l114 lab=vqf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 4600 0 0 {name=MQF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {footer} 3210 4638 0 0 0.2 0.2 {}
N 3200 4600 3200 4630 {lab=gnd}
N 3200 4630 3200 4700 {lab=gnd}
N 3120 4600 3160 4600 {lab=pdb}
C {lab_pin.sym} 3120 4600 0 0 {name=l115 lab=pdb}
C {sg13g2_pr/rppd.sym} 3600 4130 0 0 {name=RQD w=1e-6 l=22.945e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {6 k, 0.1 mA into the diode} 3565 4128 0 1 0.2 0.2 {}
N 3600 4160 3600 4270 {lab=vb_quad}
N 3600 4190 5100 4190 {lab=vb_quad}
C {sg13g2_pr/npn13G2.sym} 3620 4300 0 1 {name=QQ model=npn13G2 spiceprefix=X Nx=1}
T {Vbe at 0.1 mA, as in the quad} 3580 4358 0 1 0.2 0.2 {}
N 3600 4300 3540 4300 {lab=gnd}
C {lab_pin.sym} 3540 4300 0 0 {name=l116 lab=gnd}
N 3600 4330 3600 4420 {lab=qtap}
N 3750 4190 3750 4220 {lab=vb_quad}
C {sg13g2_pr/rppd.sym} 3750 4250 0 0 {name=RQC w=0.5e-6 l=11.404e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1.2 Vbe} 3715 4240 0 1 0.2 0.2 {}
N 3750 4280 3750 4330 {lab=qb}
N 3640 4300 3750 4300 {lab=qb}
N 3750 4300 4470 4300 {lab=qb}
C {lab_wire.sym} 3700 4300 0 0 {name=l117 lab=qb}
C {sg13g2_pr/rppd.sym} 3750 4360 0 0 {name=RQE w=0.5e-6 l=58.112e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1.2 Vbe multiplier} 3715 4345 0 1 0.2 0.2 {}
N 3750 4390 3750 4420 {lab=qtap}
C {sg13g2_pr/sg13_hv_nmos.sym} 4450 4330 0 0 {name=MQQH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {base hold} 4480 4398 0 0 0.2 0.2 {}
N 4470 4360 4470 4420 {lab=qtap}
N 4410 4330 4430 4330 {lab=pdx}
C {lab_pin.sym} 4410 4330 0 0 {name=l118 lab=pdx}
N 4470 4330 4580 4330 {lab=gnd}
C {lab_pin.sym} 4580 4330 0 1 {name=l119 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 4250 0 0 {name=MQK l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper to vmid, wide so vb_quad falls with vb_mix} 4710 4335 0 0 0.2 0.2 {}
N 4700 4190 4700 4220 {lab=vb_quad}
N 4700 4280 4700 4310 {lab=vmid}
C {lab_pin.sym} 4700 4310 0 1 {name=l120 lab=vmid}
N 4640 4250 4660 4250 {lab=pdx}
C {lab_pin.sym} 4640 4250 0 0 {name=l121 lab=pdx}
N 4700 4250 4810 4250 {lab=gnd}
C {lab_pin.sym} 4810 4250 0 1 {name=l122 lab=gnd}
N 4950 4190 4950 4220 {lab=vb_quad}
C {sg13g2_pr/cap_cpara.sym} 4950 4250 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
T {line to the mixer} 4960 4300 0 0 0.2 0.2 {}
N 4950 4280 4950 4700 {lab=gnd}
T {power-on hold, entry hold of vmid and the cascode hold} 3900 560 0 0 0.4 0.4 {}
N 3900 700 5800 700 {lab=vcc}
C {lab_pin.sym} 3900 700 0 0 {name=l131 lab=vcc}
N 3900 1400 5800 1400 {lab=gnd}
C {lab_pin.sym} 3900 1400 0 0 {name=l132 lab=gnd}
T {power-on hold} 3960 640 0 0 0.3 0.3 {}
N 4000 700 4000 770 {lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 4000 800 0 0 {name=CPOR model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF from vcc, follows a fast ramp} 4025 778 0 0 0.2 0.2 {}
N 4000 830 4000 970 {lab=power_hold}
C {lab_wire.sym} 4000 880 0 0 {name=l133 lab=power_hold}
C {sg13g2_pr/rppd.sym} 4000 1000 0 1 {name=RPOR w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {30 k, pd held about 30 ns past a 10 ns ramp} 4025 990 0 0 0.2 0.2 {}
N 4000 1030 4000 1400 {lab=gnd}
T {Ground in the operating point, so the solver's gmin steps never see a held channel} 4025 1150 0 0 0.2 0.2 {}
N 4000 920 4100 920 {lab=power_hold}
C {lab_pin.sym} 4100 920 0 1 {name=l134 lab=power_hold}
T {entry delay} 4310 640 0 0 0.3 0.3 {}
N 4300 770 4350 770 {lab=pdx}
C {lab_pin.sym} 4300 770 0 0 {name=l135 lab=pdx}
C {sg13g2_pr/rppd.sym} 4350 800 0 0 {name=RDLY w=0.5e-6 l=193e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {100 k} 4370 810 0 0 0.2 0.2 {}
N 4350 830 4350 970 {lab=entry_ramp}
C {sg13g2_pr/cap_cmim.sym} 4350 1000 0 0 {name=CDLY model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, 70 ns window} 4370 1050 0 0 0.2 0.2 {}
N 4350 1030 4350 1400 {lab=gnd}
N 4350 900 4610 900 {lab=entry_ramp}
C {lab_wire.sym} 4400 900 0 0 {name=l136 lab=entry_ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 4470 1000 0 1 {name=MDLYR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset on release} 4420 1100 0 0 0.2 0.2 {}
N 4450 900 4450 970 {lab=entry_ramp}
N 4450 1000 4450 1030 {lab=gnd}
N 4450 1030 4450 1400 {lab=gnd}
N 4490 1000 4510 1000 {lab=pdb}
C {lab_pin.sym} 4510 1000 0 1 {name=l137 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4630 820 0 0 {name=MPDD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4650 700 4650 790 {lab=vcc}
N 4650 790 4650 820 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4630 1000 0 0 {name=MNDD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4650 1000 4650 1030 {lab=gnd}
N 4650 1030 4650 1400 {lab=gnd}
N 4610 820 4610 1000 {lab=entry_ramp}
N 4650 850 4650 970 {lab=entry_edge}
C {sg13g2_pr/sg13_hv_pmos.sym} 4830 820 0 0 {name=MPDD2 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4850 700 4850 790 {lab=vcc}
N 4850 790 4850 820 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4830 1000 0 0 {name=MNDD2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4850 1000 4850 1030 {lab=gnd}
N 4850 1030 4850 1400 {lab=gnd}
N 4810 820 4810 1000 {lab=entry_edge}
N 4650 900 4810 900 {lab=entry_edge}
C {lab_wire.sym} 4740 900 0 0 {name=l138 lab=entry_edge}
N 4850 850 4850 970 {lab=entry_shut}
C {lab_wire.sym} 4850 920 0 0 {name=l139 lab=entry_shut}
T {16/8 um: a sharp edge} 4860 1045 0 0 0.2 0.2 {}
T {on the 80 um switch} 4860 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4730 1150 0 0 {name=MPDD3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {both window switches on sharp edges} 4770 1110 0 0 0.2 0.2 {}
N 4750 1100 4750 1120 {lab=vcc}
C {lab_pin.sym} 4750 1100 0 1 {name=l125 lab=vcc}
N 4750 1120 4750 1150 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4730 1300 0 0 {name=MNDD3 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4750 1300 4750 1330 {lab=gnd}
N 4750 1330 4750 1400 {lab=gnd}
N 4710 1150 4710 1300 {lab=entry_shut}
N 4690 1225 4710 1225 {lab=entry_shut}
C {lab_pin.sym} 4690 1225 0 0 {name=l154 lab=entry_shut}
N 4750 1180 4750 1270 {lab=entry_open}
C {lab_wire.sym} 4750 1240 0 0 {name=l155 lab=entry_open}
T {12 um: both halves open together,} 4770 1335 0 0 0.2 0.2 {}
T {vmid steps 0.013 vcc at most} 4770 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5030 820 0 0 {name=MPDL l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {local pd, fast edges} 5060 780 0 0 0.2 0.2 {}
N 5050 700 5050 790 {lab=vcc}
N 5050 790 5050 820 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 5030 1000 0 0 {name=MNDL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5050 1000 5050 1030 {lab=gnd}
N 5050 1030 5050 1400 {lab=gnd}
N 5010 820 5010 1000 {lab=pdn}
N 4970 900 5010 900 {lab=pdn}
C {lab_pin.sym} 4970 900 0 0 {name=l140 lab=pdn}
N 5050 850 5050 970 {lab=pd_fast}
C {lab_wire.sym} 5050 920 0 0 {name=l141 lab=pd_fast}
T {vmid at half supply through the window} 5200 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5230 760 0 0 {name=MMIDP1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5250 700 5250 730 {lab=vcc}
N 5250 730 5250 760 {lab=vcc}
N 5190 760 5210 760 {lab=pdn}
C {lab_pin.sym} 5190 760 0 0 {name=l142 lab=pdn}
C {sg13g2_pr/sg13_hv_pmos.sym} 5230 850 0 0 {name=MMIDP2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, so the divider sets vmid} 5280 800 0 0 0.2 0.2 {}
N 5250 790 5250 820 {}
N 5250 820 5250 850 {}
N 5190 850 5210 850 {lab=entry_shut}
C {lab_pin.sym} 5190 850 0 0 {name=l143 lab=entry_shut}
N 5250 880 5250 910 {}
C {sg13g2_pr/rppd.sym} 5250 940 0 0 {name=RMIDT w=4e-6 l=6.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {400 ohm, 3 mA while the lines and vb_quad discharge} 5280 925 0 0 0.2 0.2 {}
N 5250 970 5250 1010 {lab=vmid}
N 5250 990 5330 990 {lab=vmid}
C {lab_pin.sym} 5330 990 0 1 {name=l144 lab=vmid}
C {sg13g2_pr/rppd.sym} 5250 1040 0 0 {name=RMIDB w=4e-6 l=6.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {400 ohm} 5280 1030 0 0 0.2 0.2 {}
N 5250 1070 5250 1100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5230 1130 0 0 {name=MMIDN2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5250 1130 5310 1130 {lab=gnd}
C {lab_pin.sym} 5310 1130 0 1 {name=l152 lab=gnd}
N 5190 1130 5210 1130 {lab=entry_open}
C {lab_pin.sym} 5190 1130 0 0 {name=l145 lab=entry_open}
N 5250 1160 5250 1190 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5230 1220 0 0 {name=MMIDN1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5250 1220 5250 1250 {lab=gnd}
N 5250 1250 5250 1400 {lab=gnd}
N 5190 1220 5210 1220 {lab=pd_fast}
C {lab_pin.sym} 5190 1220 0 0 {name=l146 lab=pd_fast}
T {cascode holds wait for the fast rail} 5480 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5530 760 0 0 {name=MSFP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5550 700 5550 730 {lab=vcc}
N 5550 730 5550 760 {lab=vcc}
N 5490 760 5510 760 {lab=pdn}
C {lab_pin.sym} 5490 760 0 0 {name=l147 lab=pdn}
C {sg13g2_pr/sg13_hv_pmos.sym} 5530 850 0 0 {name=MSFP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5550 790 5550 820 {}
N 5550 820 5550 850 {}
N 5490 850 5510 850 {lab=vswf}
C {lab_pin.sym} 5490 850 0 0 {name=l148 lab=vswf}
N 5550 880 5550 970 {lab=rail_down}
C {sg13g2_pr/sg13_hv_nmos.sym} 5530 1000 0 0 {name=MSFN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5550 1000 5550 1030 {lab=gnd}
N 5550 1030 5550 1400 {lab=gnd}
N 5490 1000 5510 1000 {lab=pdn}
C {lab_pin.sym} 5490 1000 0 0 {name=l149 lab=pdn}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 1000 0 1 {name=MSFN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5700 1000 5700 1030 {lab=gnd}
N 5700 1030 5700 1400 {lab=gnd}
N 5740 1000 5760 1000 {lab=vswf}
C {lab_pin.sym} 5760 1000 0 1 {name=l150 lab=vswf}
N 5550 940 5700 940 {lab=rail_down}
N 5700 940 5700 970 {lab=rail_down}
N 5700 940 5780 940 {lab=rail_down}
C {lab_pin.sym} 5780 940 0 1 {name=l151 lab=rail_down}
T {vmid low restarts the window} 5900 640 0 0 0.3 0.3 {}
N 5800 700 7800 700 {lab=vcc}
N 5800 1400 7800 1400 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6030 780 0 0 {name=MHYL l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 um more of pull-up once vmid has arrived:} 6070 730 0 0 0.2 0.2 {}
T {the trip falls to 0.42 to 0.46 vcc} 6070 750 0 0 0.2 0.2 {}
N 6050 700 6050 750 {lab=vcc}
N 6050 750 6050 780 {lab=vcc}
N 6050 810 6050 850 {lab=lowp}
C {lab_wire.sym} 6050 830 0 0 {name=l166 lab=lowp}
C {sg13g2_pr/sg13_hv_pmos.sym} 6030 880 0 0 {name=MLOWP l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long pair trips at 0.44 to 0.47 vcc as vmid rises,} 6070 790 0 0 0.2 0.2 {}
T {0.07 to 0.18 uA at vcc/2; its source on lowp} 6070 810 0 0 0.2 0.2 {}
N 6050 880 6090 880 {lab=vcc}
C {lab_pin.sym} 6090 880 0 1 {name=l167 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 6030 1000 0 0 {name=MLOWN l=30u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6050 1000 6050 1030 {lab=gnd}
N 6050 1030 6050 1400 {lab=gnd}
N 6010 780 6010 880 {lab=vmid}
N 6010 880 6010 1000 {lab=vmid}
N 5970 900 6010 900 {lab=vmid}
C {lab_pin.sym} 5970 900 0 0 {name=l156 lab=vmid}
N 6050 910 6050 970 {lab=vmid_low}
C {lab_wire.sym} 6050 950 0 0 {name=l157 lab=vmid_low}
N 6050 920 6150 920 {lab=vmid_low}
N 6150 920 6150 1000 {lab=vmid_low}
N 6150 1000 6210 1000 {lab=vmid_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 6230 1000 0 0 {name=MDLYM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the entry delay at zero} 6270 1060 0 0 0.2 0.2 {}
T {while vmid is low} 6270 1080 0 0 0.2 0.2 {}
N 6250 1000 6250 1030 {lab=gnd}
N 6250 1030 6250 1400 {lab=gnd}
N 6250 940 6250 970 {lab=entry_ramp}
N 6250 940 6320 940 {lab=entry_ramp}
C {lab_pin.sym} 6320 940 0 1 {name=l158 lab=entry_ramp}
T {hysteresis once vmid has arrived in power-down} 6420 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6430 820 0 0 {name=MOKP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6450 700 6450 790 {lab=vcc}
N 6450 790 6450 820 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 6430 1000 0 0 {name=MOKN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum inverter} 6470 1060 0 0 0.2 0.2 {}
N 6450 1000 6450 1030 {lab=gnd}
N 6450 1030 6450 1400 {lab=gnd}
N 6410 820 6410 1000 {lab=vmid_low}
N 6370 910 6410 910 {lab=vmid_low}
C {lab_pin.sym} 6370 910 0 0 {name=l159 lab=vmid_low}
N 6450 850 6450 970 {lab=vmid_ok}
N 6450 910 6660 910 {lab=vmid_ok}
C {lab_wire.sym} 6520 910 0 0 {name=l160 lab=vmid_ok}
N 6700 700 6700 850 {lab=vcc}
N 6900 700 6900 850 {lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 6680 880 0 0 {name=MHYA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shorts MHYL until vmid has arrived} 6640 1000 0 0 0.2 0.2 {}
N 6660 880 6660 910 {lab=vmid_ok}
N 6700 880 6740 880 {lab=vcc}
C {lab_pin.sym} 6740 880 0 1 {name=l162 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 6880 880 0 0 {name=MHYB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {and in operation, so that every} 6640 1020 0 0 0.2 0.2 {}
T {entry starts with the detector armed} 6640 1040 0 0 0.2 0.2 {}
N 6820 880 6860 880 {lab=pdx}
C {lab_pin.sym} 6820 880 0 0 {name=l165 lab=pdx}
N 6900 880 6940 880 {lab=vcc}
C {lab_pin.sym} 6940 880 0 1 {name=l163 lab=vcc}
N 6700 910 6700 940 {lab=lowp}
N 6900 910 6900 940 {lab=lowp}
N 6700 940 6900 940 {lab=lowp}
N 6700 940 6700 970 {lab=lowp}
C {lab_pin.sym} 6700 970 0 1 {name=l164 lab=lowp}
T {a rising supply holds the window} 7060 640 0 0 0.3 0.3 {}
N 7100 700 7100 770 {lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 7100 800 0 0 {name=CRISE model=cap_cmim w=63.24e-6 l=63.24e-6 m=1 spiceprefix=X}
T {6 pF from vcc} 7125 778 0 0 0.2 0.2 {}
N 7100 830 7100 970 {lab=rising}
C {lab_wire.sym} 7100 880 0 0 {name=l168 lab=rising}
C {sg13g2_pr/rppd.sym} 7100 1000 0 1 {name=RRISE w=0.5e-6 l=4865.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2.5 M: 15 us, so rising stays above} 7085 1100 0 1 0.2 0.2 {}
T {MRSN's threshold while vcc climbs} 7085 1120 0 1 0.2 0.2 {}
T {faster than about 0.05 V/us} 7085 1140 0 1 0.2 0.2 {}
N 7100 1030 7100 1400 {lab=gnd}
N 7100 920 7190 920 {lab=rising}
N 7190 820 7190 920 {lab=rising}
N 7190 920 7190 1000 {lab=rising}
N 7190 820 7210 820 {lab=rising}
N 7190 1000 7210 1000 {lab=rising}
C {sg13g2_pr/sg13_hv_pmos.sym} 7230 820 0 0 {name=MRSP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak against MRSN: trips at 0.5 to 0.7 V of rising,} 7270 740 0 0 0.2 0.2 {}
T {so the hold ends at one sharp edge} 7270 760 0 0 0.2 0.2 {}
N 7250 700 7250 790 {lab=vcc}
N 7250 790 7250 820 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 7230 1000 0 0 {name=MRSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7250 1000 7250 1030 {lab=gnd}
N 7250 1030 7250 1400 {lab=gnd}
N 7250 850 7250 970 {lab=rise_n}
C {lab_wire.sym} 7250 900 0 0 {name=l170 lab=rise_n}
N 7250 910 7410 910 {lab=rise_n}
N 7410 820 7410 910 {lab=rise_n}
N 7410 910 7410 1000 {lab=rise_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 7430 820 0 0 {name=MRHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7450 700 7450 790 {lab=vcc}
N 7450 790 7450 820 {lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 7430 1000 0 0 {name=MRHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum inverter} 7470 1060 0 0 0.2 0.2 {}
N 7450 1000 7450 1030 {lab=gnd}
N 7450 1030 7450 1400 {lab=gnd}
N 7450 850 7450 970 {lab=rise_hold}
C {lab_wire.sym} 7450 900 0 0 {name=l171 lab=rise_hold}
N 7450 920 7610 920 {lab=rise_hold}
N 7610 920 7610 1000 {lab=rise_hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 7630 1000 0 0 {name=MDLYS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the entry delay at zero} 7670 1060 0 0 0.2 0.2 {}
T {while the supply rises; full swing,} 7670 1080 0 0 0.2 0.2 {}
T {so 1 um as MDLYM} 7670 1100 0 0 0.2 0.2 {}
N 7650 940 7650 970 {lab=entry_ramp}
N 7650 940 7660 940 {lab=entry_ramp}
C {lab_pin.sym} 7660 940 0 1 {name=l169 lab=entry_ramp}
N 7650 1000 7650 1030 {lab=gnd}
N 7650 1030 7650 1400 {lab=gnd}
