"""Generator of xschem/follower.sch, the emitter follower between the LNA and the mixer, until it is drawn in xschem."""

from sheet import Sheet

sheet = Sheet("follower")
sheet.ports(["in_p", "in_n", "out_p", "out_n", "pdx", "pdb", "vcc", "gnd"])

for side, x0 in (("p", 0), ("n", 1500)):
    sheet.dev("npn", f"Qef_{side}", x0, 0, {"C": "vcc", "B": f"in_{side}", "E": f"out_{side}", "S": "gnd"},
              "model=npn13G2 spiceprefix=X Nx=4", "4 emitters, about 0.75 mA each")
    sheet.dev("rppd", f"Rt_{side}", x0 + 300, 0, {"P": f"out_{side}", "M": f"foot_{side}"},
              "w=2e-6 l=2.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1", "360 ohm tail, 3 mA at tt")
    sheet.dev("cmim", f"Cl_{side}", x0 + 700, 0, {"P": f"out_{side}", "M": "gnd"},
              "model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X", "C_L of 0.1 pF, the coils do the lift")
    sheet.dev("cpara", f"Cw_out_{side}", x0 + 1000, 0, {"P": f"out_{side}", "M": "gnd"},
              "model=cparasitic C=20f spiceprefix=X", "line to the mixer")
    sheet.dev("nmos", f"Mfoot_{side}", x0 + 300, 300, {"D": f"foot_{side}", "G": "pdb", "S": "gnd", "B": "gnd"},
              "l=0.45e-6 w=60e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X",
              "footer, wide so its drop stays small at ss_hot")
    sheet.dev("pmos", f"Mhold_{side}", x0, 300, {"S": f"in_{side}", "G": "pdb", "D": f"out_{side}", "B": "vcc"},
              "l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X",
              "holds the base to the emitter in power-down")

sheet.write()
