"""Generator of xschem/bias.sch (reference, power-down logic, rails, CE, mixer and buffer lines), until it is drawn in xschem."""

import math

from sheet import Sheet

devices = []


def npn(name, c, b, e, nx, reason):
    devices.append(("npn", name, {"C": c, "B": b, "E": e, "S": "gnd"}, f"model=npn13G2 spiceprefix=X Nx={nx}", reason))


def nmos(name, d, g, s, w, reason, l=0.45, ng=1):
    devices.append(("nmos", name, {"D": d, "G": g, "S": s, "B": "gnd"},
                    f"l={l:g}u w={w:g}u ng={ng} m=1 model=sg13_hv_nmos spiceprefix=X", reason))


def pmos(name, s, g, d, w, reason, l=0.45, ng=1):
    devices.append(("pmos", name, {"S": s, "G": g, "D": d, "B": "vcc"},
                    f"l={l:g}u w={w:g}u ng={ng} m=1 model=sg13_hv_pmos spiceprefix=X", reason))


# rppd: 260 ohm/sq plus 70 ohm um of heads; rsil: 7 ohm/sq plus 9 ohm um
def rppd(name, p, m, ohm, reason, w=1.0):
    length = round((ohm - 70.0 / w) * (w + 0.006) / 260.0, 3)
    devices.append(("rppd", name, {"P": p, "M": m},
                    f"w={w:g}e-6 l={length:g}e-6 model=rppd body=gnd spiceprefix=X b=0 m=1", reason))


def rsil(name, p, m, ohm, reason, w=1.0):
    length = round((ohm - 9.0 / w) * (w + 0.01) / 7.0, 3)
    devices.append(("rsil", name, {"P": p, "M": m},
                    f"w={w:g}e-6 l={length:g}e-6 model=rsil body=gnd spiceprefix=X b=0 m=1", reason))


# cap_cmim at 1.5 fF/um2
def cmim(name, p, m, pf, reason):
    side = round(math.sqrt(pf * 1e3 / 1.5), 2)
    devices.append(("cmim", name, {"P": p, "M": m}, f"model=cap_cmim w={side:g}e-6 l={side:g}e-6 m=1 spiceprefix=X", reason))


def cpara(name, p, m, ff, reason):
    devices.append(("cpara", name, {"P": p, "M": m}, f"model=cparasitic C={ff:g}f spiceprefix=X", reason))


# power-down logic
pmos("MPD1", "vcc", "pd", "pdn", 2, "input inverter, small")
nmos("MND1", "pdn", "pd", "gnd", 1, "input inverter, small")
pmos("MPD2", "vcc", "pdn", "pdx", 12, "drives about 1.5 pF of switch gates", ng=2)
nmos("MND2", "pdx", "pdn", "gnd", 6, "drives about 1.5 pF of switch gates", ng=2)
pmos("MPD3", "vcc", "pdx", "pdb", 12, "drives about 1.5 pF of switch gates", ng=2)
nmos("MND3", "pdb", "pdx", "gnd", 6, "drives about 1.5 pF of switch gates", ng=2)
rppd("RGSW", "pdx", "gsw", 25000, "delays the slow rail behind the fast one")
cmim("CGSW", "gsw", "gnd", 0.3, "with RGSW, delays the slow rail")
pmos("MSW", "vcc", "gsw", "vsw", 80, "header of the slow rail: CE line pull-up and vb_mix buffer", ng=8)
nmos("MSWL", "vsw", "gsw", "gnd", 2, "holds the internal rail at gnd in power-down")
rppd("RGSWF", "pdx", "gswf", 10000, "fast rail turns on first")
pmos("MSWF", "vcc", "gswf", "vswf", 160, "header of the fast rail: divider, replicas and on-rail loop", ng=16)
nmos("MSWFL", "vswf", "gswf", "gnd", 2, "holds the fast rail at gnd in power-down")

# reference and iref diversion
pmos("MPASSP", "iref", "pdx", "ref", 20, "pass gate from iref to the reference")
nmos("MPASSN", "iref", "pdb", "ref", 20, "pass gate from iref to the reference, needed at a 1.2 V pin")
rppd("RDUM", "iref", "dum", 11500, "dummy load, holds the pin near its 1.15 V operating level")
nmos("MDIV", "dum", "pdx", "gnd", 2, "diverts iref into the dummy in power-down")
npn("QREF", "ref", "ref", "eref", 1, "reference diode at iref, its node sets vb_mix")
rppd("RREF", "eref", "gnd", 3500, "0.35 V of degeneration at 100 uA")
cmim("CREF", "ref", "gnd", 2.5, "sets the tail ramp on wake-up")
nmos("MREFH", "ref", "pdx", "gnd", 1, "base hold")
npn("QK", "x2", "ref", "ek", 4, "mirror sink, 3.75 x iref at the reference density")
rppd("RK", "ek", "gnd", 1000, "3.5 k / 3.75, trimmed for the floor current and the pair offset")

# supply divider (vcas 0.74, vref 0.52 of vswf)
rppd("RD1", "vswf", "vcas", 5200, "divider top, vcas high enough that QCA stays under 1.45 V while it is still off")
rppd("RD2", "vcas", "vref", 4400, "divider middle")
rppd("RD3", "vref", "gnd", 10400, "divider bottom, vref = 0.52 vcc, the CE collector level")
nmos("MCASH", "vcas", "pdx", "gnd", 1, "base hold")
nmos("MVREFH", "vref", "pdx", "gnd", 1, "base hold")

# steering replica and CE replica
npn("QS", "vswf", "von", "xt", 1, "steering unit replica at 0.375 mA")
rppd("RX", "xt", "x", 534, "0.2 V sense drop at 375 uA")
npn("QR", "x", "rce", "ere", 1, "CE replica, one of 16 emitters")
rppd("RRB", "vb_ce", "rce", 6400, "16 x the 400 ohm base feed of the CE")
rsil("RRE", "ere", "gnd", 48, "16 x the 3 ohm emitter resistor of the CE")
npn("QS2", "vswf", "von", "x2t", 1, "matched to QS, carries the mirrored 375 uA")
rppd("RX2", "x2t", "x2", 534, "matched to RX")
rppd("RBL", "x2", "gnd", 300000, "small floor, keeps the CE loop defined at zero command", w=0.5)
nmos("MXTH", "xt", "pdx", "gnd", 1, "base hold")
nmos("MXH", "x", "pdx", "gnd", 1, "base hold")
nmos("MX2H", "x2", "pdx", "gnd", 1, "base hold")

# on-rail loop: holds xt at vref
npn("QA", "ca", "vref", "e1", 1, "on-rail error pair")
npn("QB", "cb", "xt", "e1", 1, "on-rail error pair")
rppd("RT1", "e1", "gnd", 1200, "error pair tail")
npn("QCA", "acol", "vcas", "ca", 1, "cascode, keeps QA under 1.45 V")
rppd("RCA", "vswf", "acol", 3000, "keeps QCA under 1.45 V")
npn("QCB", "von", "vcas", "cb", 1, "cascode, keeps QB under 1.45 V")
rppd("RON", "vswf", "von", 1000, "on-rail pull-up")
nmos("MVONL", "von", "pdx", "gnd", 1, "base hold")
pmos("MVON", "von", "pdx", "v_on", 20, "pass switch, opens in power-down")
nmos("MVONK", "v_on", "pdx", "vmid", 2, "keeper to vmid in power-down")
cmim("CVON", "v_on", "gnd", 0.3, "local decoupling")
rppd("ROF1", "v_on", "v_off", 4200, "off rail 0.4 V below the on rail")
rppd("ROF2", "v_off", "vof", 17000, "off rail divider bottom")
nmos("MOFF", "vof", "pdb", "gnd", 4, "footer")
nmos("MVOFFK", "v_off", "pdx", "vmid", 2, "keeper to vmid in power-down")
cmim("CVOFF", "v_off", "gnd", 1.0, "local decoupling")

# CE line loop: forces the replica current to the mirrored 375 uA
npn("QC", "bsh", "x", "e2", 1, "CE loop error pair")
npn("QD", "ca", "x2", "e2", 1, "CE loop error pair, collector shares the QCA cascode")
rppd("RT2", "e2", "gnd", 2000, "error pair tail")
rppd("RBSH", "x2t", "bsh", 5800, "error pair load, fed from x2t so its current follows the tail over corners")
cmim("CBSH", "bsh", "vsw", 1.4, "CE loop pole, tied to the rail so the shunt starts on")
cmim("CBSH2", "bsh", "gnd", 0.6, "CE loop pole")
npn("QSH", "vb_ce", "bsh", "esh", 1, "shunt regulator of vb_ce")
rppd("RSE", "esh", "gnd", 300, "shunt degeneration")
rppd("RPU", "vsw", "vb_ce", 3000, "vb_ce pull-up, replica current plus CE base currents plus shunt margin")
npn("QF", "vb_ce", "fb", "fe", 1, "diode-connected CE replica, keeps vb_ce a low-impedance line")
rppd("RFB", "vb_ce", "fb", 6400, "16 x the 400 ohm base feed of the CE")
rsil("RFE", "fe", "gnd", 48, "16 x the 3 ohm emitter resistor of the CE")
nmos("MBSHH", "bsh", "pdx", "gnd", 1, "base hold")
nmos("MBSHU", "vswf", "gsw", "bsh", 1, "keeps the shunt on until the slow rail is up, so the CE loop cannot wind up")
nmos("MCEH", "vb_ce", "pdx", "gnd", 2, "vb_ce to gnd in power-down")

# vb_mix buffer
npn("Q1", "by", "ref", "e3", 1, "mixer line error pair")
npn("Q2", "vb_mix", "vb_mix", "e3", 1, "mixer line error pair")
rppd("RT3", "e3", "gnd", 3700, "error pair tail, about 100 uA")
rppd("RBY", "vsw", "by", 32000, "error pair load")
npn("QY", "vb_mix", "by", "ey", 1, "shunt regulator of vb_mix")
rppd("RYE", "ey", "gnd", 2000, "shunt degeneration")
rppd("RPM", "vsw", "vb_mix", 10000, "vb_mix pull-up")
cmim("CMIX", "vmix_zero", "gnd", 2.0, "vb_mix decoupling")
rppd("RMIX", "vb_mix", "vmix_zero", 500, "zero with CMIX near 160 MHz; takes the loop's decay ratio from up to 18% to under 6%", w=2.0)
nmos("MBYH", "by", "pdx", "gnd", 1, "base hold")
nmos("MMIXH", "vb_mix", "pdx", "gnd", 2, "vb_mix to gnd in power-down")

# vb_quad = Vbe + 0.44 vcc, vb_buf = vcc - 0.15 V
pmos("MQH", "vcc", "pdx", "vqt", 160, "header, wide because its drop moves vb_quad", ng=16)
rppd("RQT", "vqt", "qtap", 3525, "divider top, 1.2 k at the tap keeps the source under 2 k")
rppd("RQB", "qtap", "vqf", 1820, "divider bottom; the tap is set a little high because the diode current lowers its share of Vbe")
nmos("MQF", "vqf", "pdb", "gnd", 40, "footer", ng=4)
rppd("RQD", "vqt", "vb_quad", 6000, "about 0.1 mA into the diode")
npn("QQ", "vb_quad", "qb", "qtap", 1, "Vbe at 0.1 mA on the tap, the quad sees the same device")
rppd("RQC", "vb_quad", "qb", 6000, "1.2 Vbe, undoes the share of Vbe that the tap loses to the diode current", w=0.5)
rppd("RQE", "qb", "qtap", 30000, "1.2 Vbe multiplier", w=0.5)
nmos("MQQH", "qb", "pdx", "qtap", 1, "base hold")
nmos("MQK", "vb_quad", "pdx", "vmid", 2, "keeper to vmid in power-down")
rppd("RB1", "vcc", "vb_buf", 750, "0.15 V drop, under 1 k of source")
rppd("RB2", "vb_buf", "vbf", 13200, "divider bottom")
nmos("MBF", "vbf", "pdb", "gnd", 10, "footer", ng=2)

# vmid keeper level
rppd("RM1", "vcc", "vmid", 2.5e6, "0.5 uA keeper divider", w=0.5)
rppd("RM2", "vmid", "gnd", 2.5e6, "0.5 uA keeper divider", w=0.5)
cmim("CMID", "vmid", "gnd", 2.0, "holds vmid against switching charge")

# wire loads
cpara("CW1", "v_on", "gnd", 30, "rail to the LNA")
cpara("CW2", "v_off", "gnd", 30, "rail to the LNA")
cpara("CW3", "vb_ce", "gnd", 30, "line to the LNA")
cpara("CW4", "vb_mix", "gnd", 20, "line to the mixer")
cpara("CW5", "vb_quad", "gnd", 20, "line to the mixer")


sheet = Sheet("bias")
sheet.ports("iref pd pdx pdb vb_ce v_on v_off vb_mix vb_quad vb_buf vmid vcc gnd".split())
for index, (kind, name, nets, attributes, reason) in enumerate(devices):
    sheet.dev(kind, name, (index % 8) * 400, 400 + (index // 8) * 200, nets, attributes, reason)
sheet.write()
