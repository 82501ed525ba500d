"""LNA core; its coils, input coupling and gain_switch are added in circuits/lna.sp."""

from sheet import Sheet

CE_NX = 16
STEERING = "model=npn13G2 spiceprefix=X Nx=1"


def rppd(w, l):
    return f"w={w} l={l} model=rppd body=gnd spiceprefix=X b=0 m=1"


def cmim(w, l, m=1):
    return f"model=cap_cmim w={w} l={l} m={m} spiceprefix=X"


def nmos(w, l="0.45e-6", ng=1):
    return f"l={l} w={w} ng={ng} m=1 model=sg13_hv_nmos spiceprefix=X"


def wire(c):
    return f"model=cparasitic C={c} spiceprefix=X"


sheet = Sheet("lna_core")
sheet.ports(["in_p", "in_n", "base_p", "base_n", "load_p", "load_n", "out_p", "out_n", "dload_p", "dload_n",
             "dump_p", "dump_n"] + [f"main{k}" for k in range(4)] + [f"dump{k}" for k in range(4)] +
            ["vb_ce", "vmid", "pdx", "pdb", "vcc", "gnd"])

for side, x0 in (("p", 0), ("n", 3000)):
    sheet.text(f"side {side}", x0, -100)

    # input stage
    sheet.dev("npn", f"Qce_{side}", x0, 0, {"C": f"coll_{side}", "B": f"base_{side}", "E": f"emit_{side}", "S": "gnd"},
              f"model=npn13G2 spiceprefix=X Nx={CE_NX}", f"CE, {CE_NX} emitters keep r_b near 8 ohm at 6 mA")
    sheet.dev("rsil", f"Re_{side}", x0 + 300, 0, {"P": f"emit_{side}", "M": "gnd"},
              "w=10e-6 l=3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1", "3 ohm, about 5 ohm with re, sets A near 6")
    sheet.dev("rppd", f"Rbias_{side}", x0 + 600, 0, {"P": "vb_ce", "M": f"base_{side}"}, rppd("1e-6", "1.28e-6"),
              "400 ohm feed from vb_ce, low because C_f with its Miller gain sets the wake-up time; "
              "0.12 of noise factor")
    sheet.dev("cmim", f"C1_{side}", x0 + 900, 0, {"P": f"in_{side}", "M": "gnd"}, cmim("10e-6", "10e-6"),
              "150 fF, pad side of the pi with L1")

    # loads and feedback
    sheet.dev("rppd", f"Rl_{side}", x0, 300, {"P": "vcc", "M": f"load_{side}"}, rppd("20e-6", "5.3e-6"),
              "72 ohm, I R_L 0.43 V; rppd keeps the peaking steady over temperature")
    sheet.dev("rppd", f"Rd_{side}", x0 + 300, 300, {"P": "vcc", "M": f"dload_{side}"}, rppd("20e-6", "5.3e-6"),
              "dump load equal to R_L so FB2 mirrors FB1")
    sheet.dev("rppd", f"Rf1_{side}", x0 + 600, 300, {"P": f"out_{side}", "M": f"fb1_{side}"}, rppd("2e-6", "3.3e-6"),
              "461 ohm, R_in = R_f/(2+A) near 50 ohm (FB1)")
    sheet.dev("cmim", f"Cf1_{side}", x0 + 900, 300, {"P": f"fb1_{side}", "M": f"base_{side}"}, cmim("50e-6", "50e-6"),
              "3.8 pF, 21 ohm at 2 GHz")
    sheet.dev("rppd", f"Rf2_{side}", x0 + 1200, 300, {"P": f"dump_{side}", "M": f"fb2_{side}"}, rppd("2e-6", "3.3e-6"),
              "FB2 equal to FB1 so the input sees (2+A)/R_f at every code")
    sheet.dev("cmim", f"Cf2_{side}", x0 + 1500, 300, {"P": f"fb2_{side}", "M": f"base_{side}"}, cmim("50e-6", "50e-6"),
              "C_f equal to FB1")
    sheet.dev("rppd", f"Rbleed_{side}", x0 + 1800, 300, {"P": f"coll_{side}", "M": f"bleed_{side}"},
              rppd("0.5e-6", "192e-6"), "100 kohm bleed keeps the steering emitters from floating up on wake-up")

    # power-down holds
    sheet.dev("nmos", f"Mhold_{side}", x0, 600, {"D": f"base_{side}", "G": "pdx", "S": f"emit_{side}", "B": "gnd"},
              nmos("2e-6"), "holds the CE base to its emitter in power-down")
    sheet.dev("nmos", f"Mmid_{side}", x0 + 400, 600, {"D": f"coll_{side}", "G": "pdx", "S": "vmid", "B": "gnd"},
              nmos("2e-6"), "parks the CE collector at vmid in power-down")
    sheet.dev("nmos", f"Mbleed_{side}", x0 + 1800, 600, {"D": f"bleed_{side}", "G": "bleed_en", "S": "gnd", "B": "gnd"},
              nmos("0.5e-6"), "opens the bleed in power-down")

    # wire loads
    for index, (net, c, reason) in enumerate([(f"out_{side}", "20f", "output line to follower and coil"),
                                              (f"dump_{side}", "20f", "dump line, same as output"),
                                              (f"base_{side}", "10f", "base node"),
                                              (f"coll_{side}", "15f", "steering emitter bus"),
                                              (f"in_{side}", "10f", "pad side of L1")]):
        sheet.dev("cpara", f"Cw_{net.rsplit('_', 1)[0]}_{side}", x0 + 800 + 200 * index, 600,
                  {"P": net, "M": "gnd"}, wire(c), reason)

    # steering units, one instance each so that each draws its own mismatch
    unit = 0
    for bit in range(4):
        for index in range(2 ** bit):
            x = x0 + (unit % 8) * 300
            y = 900 + (unit // 8) * 400
            sheet.dev("npn", f"Qm{bit}_{index}_{side}", x, y,
                      {"C": f"out_{side}", "B": f"main{bit}", "E": f"coll_{side}", "S": "gnd"}, STEERING,
                      f"bit {bit} unit, 0.4 mA")
            sheet.dev("npn", f"Qd{bit}_{index}_{side}", x, y + 150,
                      {"C": f"dump_{side}", "B": f"dump{bit}", "E": f"coll_{side}", "S": "gnd"}, STEERING,
                      f"bit {bit} dump unit, 0.4 mA")
            unit += 1

# bleed enable, delayed behind pdb
sheet.dev("rppd", "Rben", 2000, 1700, {"P": "pdb", "M": "bleed_en"}, rppd("0.5e-6", "253e-6"),
          "130 kohm; an early bleed pulls the steering emitters down faster than the steering rails rise from vmid")
sheet.dev("cmim", "Cben", 2300, 1700, {"P": "bleed_en", "M": "gnd"}, cmim("11.5e-6", "11.5e-6"),
          "0.2 pF, the bleed turns on about 10 ns after release")

# steering line bypass, scaled by bit weight
for bit in range(4):
    sheet.dev("cmim", f"Cbm{bit}", bit * 300, 2000, {"P": f"main{bit}", "M": "gnd"}, cmim("12e-6", "12e-6", 2 ** bit),
              "0.22 pF per unit pair, scaled by bit weight")
    sheet.dev("cmim", f"Cbd{bit}", bit * 300, 2200, {"P": f"dump{bit}", "M": "gnd"}, cmim("12e-6", "12e-6", 2 ** bit),
              "same as the main line")
    sheet.dev("cpara", f"Cw_main{bit}", 1400 + bit * 200, 2000, {"P": f"main{bit}", "M": "gnd"}, wire("10f"),
              "line to gain_switch")
    sheet.dev("cpara", f"Cw_dump{bit}", 1400 + bit * 200, 2200, {"P": f"dump{bit}", "M": "gnd"}, wire("10f"),
              "line to gain_switch")

sheet.write()
