"""Generator of xschem/gain_switch.sch (an inverter per code bit, PMOS switches to v_on and v_off), until it is drawn in xschem."""

from sheet import Sheet


def mos(model, w):
    return f"l=0.45e-6 w={w} ng=1 m=1 model=sg13_hv_{model} spiceprefix=X"


sheet = Sheet("gain_switch")
sheet.ports([f"code{k}" for k in range(4)] + [f"main{k}" for k in range(4)] + [f"dump{k}" for k in range(4)] +
            ["v_on", "v_off", "vcc", "gnd"])

for bit in range(4):
    x0 = bit * 1200
    sheet.text(f"bit {bit}", x0, -100)
    sheet.dev("pmos", f"Minvp{bit}", x0, 0, {"S": "vcc", "G": f"code{bit}", "D": f"code{bit}_b", "B": "vcc"},
              mos("pmos", "1e-6"), "inverter, gate load only")
    sheet.dev("nmos", f"Minvn{bit}", x0, 200, {"D": f"code{bit}_b", "G": f"code{bit}", "S": "gnd", "B": "gnd"},
              mos("nmos", "0.5e-6"), "inverter")

    # 1 um of switch per unit emitter pair, so every unit sees the same line impedance
    width = f"{2 ** bit:g}e-6"
    reason = f"switch scaled by bit weight ({2 ** bit} units per side)"
    for name, x, y, line, gate, rail in ((f"Mon_main{bit}", x0, 500, f"main{bit}", f"code{bit}_b", "v_on"),
                                         (f"Moff_main{bit}", x0 + 500, 500, f"main{bit}", f"code{bit}", "v_off"),
                                         (f"Mon_dump{bit}", x0, 800, f"dump{bit}", f"code{bit}", "v_on"),
                                         (f"Moff_dump{bit}", x0 + 500, 800, f"dump{bit}", f"code{bit}_b", "v_off")):
        sheet.dev("pmos", name, x, y, {"S": rail, "G": gate, "D": line, "B": "vcc"}, mos("pmos", width), reason)

sheet.write()
