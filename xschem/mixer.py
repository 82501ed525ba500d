"""Generator of xschem/mixer.sch, the Gilbert mixer, until it is drawn in xschem."""

from sheet import Sheet

sheet = Sheet("mixer")
sheet.ports(['rf_p', 'rf_n', 'lo_p', 'lo_n', 'if_p', 'if_n', 'vb_mix', 'vb_quad', 'vmid', 'pdx', 'pdb', 'vcc', 'gnd'])

sheet.text("Gilbert mixer", -600, -1000)
sheet.text("loads", -60, -770)
sheet.dev("rppd", "R1", 0, -600, {"P": "vcc", "M": "if_p"},
          "w=4e-6 l=2.78e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "200 ohm, 0.5 V drop at 2.5 mA")
sheet.dev("rppd", "R2", 420, -600, {"P": "vcc", "M": "if_n"},
          "w=4e-6 l=2.78e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "200 ohm, 0.5 V drop at 2.5 mA")
sheet.dev("cmim", "C1", 840, -600, {"P": "vcc", "M": "if_p"},
          "model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X",
          "150 fF, LO roll-off near 3 GHz")
sheet.dev("cmim", "C2", 1260, -600, {"P": "vcc", "M": "if_n"},
          "model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X",
          "150 fF, LO roll-off near 3 GHz")
sheet.dev("cpara", "C3", 1680, -600, {"P": "if_p", "M": "gnd"},
          "model=cparasitic C=20f spiceprefix=X",
          "wiring to the IF buffer")
sheet.dev("cpara", "C4", 2100, -600, {"P": "if_n", "M": "gnd"},
          "model=cparasitic C=20f spiceprefix=X",
          "wiring to the IF buffer")
sheet.text("switching quad", -60, -470)
sheet.dev("npn", "Q3", 0, -300, {"C": "if_n", "B": "quad_base_p", "E": "quad_emitter_p", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=1",
          "1.25 mA in one emitter, near peak fT")
sheet.dev("npn", "Q4", 420, -300, {"C": "if_p", "B": "quad_base_n", "E": "quad_emitter_p", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=1",
          "1.25 mA in one emitter, near peak fT")
sheet.dev("npn", "Q5", 840, -300, {"C": "if_p", "B": "quad_base_p", "E": "quad_emitter_n", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=1",
          "1.25 mA in one emitter, near peak fT")
sheet.dev("npn", "Q6", 1260, -300, {"C": "if_n", "B": "quad_base_n", "E": "quad_emitter_n", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=1",
          "1.25 mA in one emitter, near peak fT")
sheet.dev("cpara", "C5", 1680, -300, {"P": "quad_emitter_p", "M": "gnd"},
          "model=cparasitic C=5f spiceprefix=X",
          "quad emitter wiring")
sheet.dev("cpara", "C6", 2100, -300, {"P": "quad_emitter_n", "M": "gnd"},
          "model=cparasitic C=5f spiceprefix=X",
          "quad emitter wiring")
sheet.text("LO termination and coupling", -60, -170)
sheet.dev("rppd", "R3", 0, 0, {"P": "lo_p", "M": "gnd"},
          "w=8e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "50 ohm, half the LO termination")
sheet.dev("rppd", "R4", 420, 0, {"P": "lo_n", "M": "gnd"},
          "w=8e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "50 ohm, half the LO termination")
sheet.dev("cmim", "C7", 840, 0, {"P": "lo_p", "M": "quad_base_p"},
          "model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X",
          "1 pF, 12 ohm at 13 GHz")
sheet.dev("cmim", "C8", 1260, 0, {"P": "lo_n", "M": "quad_base_n"},
          "model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X",
          "1 pF, 12 ohm at 13 GHz")
sheet.dev("rppd", "R5", 1680, 0, {"P": "vb_quad", "M": "quad_base_p"},
          "w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "1 kohm, 1 ns with C7 on release")
sheet.dev("rppd", "R6", 2100, 0, {"P": "vb_quad", "M": "quad_base_n"},
          "w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "1 kohm, 1 ns with C8 on release")
sheet.dev("cpara", "C9", 2520, 0, {"P": "lo_p", "M": "gnd"},
          "model=cparasitic C=20f spiceprefix=X",
          "LO pad routing")
sheet.dev("cpara", "C10", 2940, 0, {"P": "lo_n", "M": "gnd"},
          "model=cparasitic C=20f spiceprefix=X",
          "LO pad routing")
sheet.dev("cpara", "C11", 3360, 0, {"P": "quad_base_p", "M": "gnd"},
          "model=cparasitic C=10f spiceprefix=X",
          "quad base wiring")
sheet.dev("cpara", "C12", 3780, 0, {"P": "quad_base_n", "M": "gnd"},
          "model=cparasitic C=10f spiceprefix=X",
          "quad base wiring")
sheet.text("RF pair", -60, 130)
sheet.dev("cmim", "C13", 0, 300, {"P": "rf_p", "M": "rf_base_p"},
          "model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X",
          "0.5 pF, 0.5 ns with R7 for code steps")
sheet.dev("cmim", "C14", 420, 300, {"P": "rf_n", "M": "rf_base_n"},
          "model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X",
          "0.5 pF, 0.5 ns with R8 for code steps")
sheet.dev("rppd", "R7", 840, 300, {"P": "vb_mix", "M": "rf_base_p"},
          "w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "1 kohm, 5 mV of base current drop")
sheet.dev("rppd", "R8", 1260, 300, {"P": "vb_mix", "M": "rf_base_n"},
          "w=1e-6 l=3.54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "1 kohm, 5 mV of base current drop")
sheet.dev("npn", "Q1", 1680, 300, {"C": "quad_emitter_p", "B": "rf_base_p", "E": "rf_emitter_p", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=4",
          "2.5 mA, four emitters for a low re")
sheet.dev("npn", "Q2", 2100, 300, {"C": "quad_emitter_n", "B": "rf_base_n", "E": "rf_emitter_n", "S": "gnd"},
          "model=npn13G2 spiceprefix=X Nx=4",
          "2.5 mA, four emitters for a low re")
sheet.dev("cpara", "C15", 2520, 300, {"P": "rf_base_p", "M": "gnd"},
          "model=cparasitic C=10f spiceprefix=X",
          "RF base wiring")
sheet.dev("cpara", "C16", 2940, 300, {"P": "rf_base_n", "M": "gnd"},
          "model=cparasitic C=10f spiceprefix=X",
          "RF base wiring")
sheet.text("degeneration and tail", -60, 430)
sheet.text("The tail is rppd like the reference resistor behind vb_mix, so the current follows iref.", -60, 465)
sheet.dev("rppd", "R9", 0, 600, {"P": "rf_emitter_p", "M": "tail"},
          "w=10e-6 l=0.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "24 ohm, sets the gain")
sheet.dev("rppd", "R10", 420, 600, {"P": "rf_emitter_n", "M": "tail"},
          "w=10e-6 l=0.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "24 ohm, sets the gain")
sheet.dev("rppd", "R11", 840, 600, {"P": "tail", "M": "gnd"},
          "w=20e-6 l=2.86e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "41 ohm, 5 mA from vb_mix")
sheet.text("quad emitter keepers", -60, 730)
sheet.dev("rppd", "R12", 0, 900, {"P": "quad_emitter_p", "M": "keeper_p"},
          "w=0.5e-6 l=94.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "50 kohm, hides the capacitance of R14")
sheet.dev("rppd", "R13", 420, 900, {"P": "quad_emitter_n", "M": "keeper_n"},
          "w=0.5e-6 l=94.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "50 kohm, hides the capacitance of R15")
sheet.dev("rppd", "R14", 840, 900, {"P": "keeper_p", "M": "vmid"},
          "w=0.5e-6 l=1800e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "950 kohm to vmid")
sheet.dev("rppd", "R15", 1260, 900, {"P": "keeper_n", "M": "vmid"},
          "w=0.5e-6 l=1800e-6 model=rppd body=gnd spiceprefix=X b=0 m=1",
          "950 kohm to vmid")
sheet.text("power-down holds", -60, 1030)
sheet.dev("nmos", "M1", 0, 1200, {"D": "lo_p", "G": "pdx", "S": "lo_n", "B": "gnd"},
          "l=0.45u w=250u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X",
          "about 7 ohm LO short")
sheet.dev("nmos", "M2", 420, 1200, {"D": "quad_base_p", "G": "pdx", "S": "quad_emitter_p", "B": "gnd"},
          "l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X",
          "Q3 base to emitter")
sheet.dev("nmos", "M3", 840, 1200, {"D": "quad_base_n", "G": "pdx", "S": "quad_emitter_p", "B": "gnd"},
          "l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X",
          "Q4 base to emitter")
sheet.dev("nmos", "M4", 1260, 1200, {"D": "quad_base_p", "G": "pdx", "S": "quad_emitter_n", "B": "gnd"},
          "l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X",
          "Q5 base to emitter")
sheet.dev("nmos", "M5", 1680, 1200, {"D": "quad_base_n", "G": "pdx", "S": "quad_emitter_n", "B": "gnd"},
          "l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X",
          "Q6 base to emitter")
sheet.dev("nmos", "M6", 2100, 1200, {"D": "rf_base_p", "G": "pdx", "S": "rf_emitter_p", "B": "gnd"},
          "l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X",
          "Q1 base to emitter")
sheet.dev("nmos", "M7", 2520, 1200, {"D": "rf_base_n", "G": "pdx", "S": "rf_emitter_n", "B": "gnd"},
          "l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X",
          "Q2 base to emitter")

sheet.write()
