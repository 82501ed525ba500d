"""Generator of xschem/if_buffer.sch, the IF buffer, until it is drawn in xschem."""

from sheet import Sheet

sheet = Sheet("if_buffer")
sheet.ports(['in_p', 'in_n', 'out_p', 'out_n', 'vb_buf', 'pdx', 'pdb', 'vcc', 'gnd'])

sheet.text("IF buffer", -600, -1000)
sheet.text("input coupling and bias", -60, -770)
sheet.dev("cmim", "C1", 0, -600, {"P": "in_p", "M": "base_p"},
          "model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X",
          "1 pF, 32 MHz corner with R1")
sheet.dev("cmim", "C2", 420, -600, {"P": "in_n", "M": "base_n"},
          "model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X",
          "1 pF, 32 MHz corner with R2")
sheet.dev("rppd", "R1", 840, -600, {"P": "vb_buf", "M": "base_p"},
          "w=1e-6 l=18.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "5 kohm, light load on the mixer")
sheet.dev("rppd", "R2", 1260, -600, {"P": "vb_buf", "M": "base_n"},
          "w=1e-6 l=18.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "5 kohm, light load on the mixer")
sheet.dev("cpara", "C3", 1680, -600, {"P": "base_p", "M": "gnd"},
          "model=cparasitic C=10f spiceprefix=X",
          "base wiring")
sheet.dev("cpara", "C4", 2100, -600, {"P": "base_n", "M": "gnd"},
          "model=cparasitic C=10f spiceprefix=X",
          "base wiring")
sheet.text("followers", -60, -470)
sheet.dev("npn", "Q1", 0, -300, {"C": "vcc", "B": "base_p", "E": "out_p", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=10",
          "6 mA, ten emitters for a low output resistance")
sheet.dev("npn", "Q2", 420, -300, {"C": "vcc", "B": "base_n", "E": "out_n", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=10",
          "6 mA, ten emitters for a low output resistance")
sheet.dev("cpara", "C5", 840, -300, {"P": "out_p", "M": "gnd"},
          "model=cparasitic C=30f spiceprefix=X",
          "routing to the IF pad")
sheet.dev("cpara", "C6", 1260, -300, {"P": "out_n", "M": "gnd"},
          "model=cparasitic C=30f spiceprefix=X",
          "routing to the IF pad")
sheet.text("tails and footers", -60, -170)
sheet.text("Resistor tails with footers, so no npn sits under an emitter that power-down parks at vcc.", -60, -135)
sheet.dev("rppd", "R3", 0, 0, {"P": "out_p", "M": "footer_p"},
          "w=4e-6 l=3.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "225 ohm, 6 mA with the footer")
sheet.dev("rppd", "R4", 420, 0, {"P": "out_n", "M": "footer_n"},
          "w=4e-6 l=3.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "225 ohm, 6 mA with the footer")
sheet.dev("nmos", "M1", 840, 0, {"D": "footer_p", "G": "pdb", "S": "gnd", "B": "gnd"},
          "l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X",
          "about 17 ohm on")
sheet.dev("nmos", "M2", 1260, 0, {"D": "footer_n", "G": "pdb", "S": "gnd", "B": "gnd"},
          "l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X",
          "about 17 ohm on")
sheet.text("power-down holds", -60, 130)
sheet.dev("pmos", "M3", 0, 300, {"S": "base_p", "G": "pdb", "D": "out_p", "B": "vcc"},
          "l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X",
          "Q1 base to emitter, both at vcc")
sheet.dev("pmos", "M4", 420, 300, {"S": "base_n", "G": "pdb", "D": "out_n", "B": "vcc"},
          "l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X",
          "Q2 base to emitter, both at vcc")

sheet.write()
