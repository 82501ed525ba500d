"""Layout of lna_core from the SG13_dev PCells (python3 lna_core.py OUT.gds)."""

import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
STACK = ["m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5", "topvia1", "tm1"]
CUT, CUT_PITCH = 0.19, 0.41

# Steering rows
SLOTS = ["D", 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, "D"]
PITCH = 7.5
MAIN_Y, DUMP_Y = 101.2, 89.5
OUTPUT_BUS, BIT_BUS, BIT_STEP = 2.55, -2.0, -0.9
OUTPUT_WIDTH = 3.2
SPINE = -(4.5 + 16 * PITCH) - 4.75

# CE array, interleaved about the axis
CE_ROWS = [(78.4, "pnnp"), (66.9, "nppn")]
CE_COLUMNS = [-19.5, -6.5, 6.5, 19.5]
CE_BUS = {"coll": {"p": 2.85, "n": 4.75}, "emit": {"p": 0.95, "n": -1.2}, "base": {"p": -4.25, "n": -3.05}}
CE_BUS_WIDTH = {"coll": 1.6, "emit": 1.6, "base": 0.3}

# Metal4 risers of the p side. Out and dump sit mirrored about the gap between the C_f plates.
RISER = {"base": -27.0, "emit": -31.0, "coll": -36.0, "out": -45.0, "dump": -65.0}
RISER_WIDTH = {"base": 0.4, "emit": 3.2, "coll": 3.2, "out": 0.4, "dump": 0.4}

# Metal3 tracks under the CE array
TRACK = {"base": 58.2, "vb_ce": 59.3, "pdx": 60.2, "vmid": 61.1, "coll": 62.0}

GROUND_Y, RESISTOR_Y, LOAD_Y, SUPPLY_Y = 50.6, 53.0, 68.0, 81.6
FEEDBACK_AXIS = -55.0

# MIM sides of the input coupling and the dump dummy
CIN_SIDE, DUMMY_SIDE = 72.0, 4.0
CIN_X = SPINE - 6.0 - CIN_SIDE
DUMMY_X = SPINE - 7.75

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
MIRROR = pya.DTrans(pya.DTrans.M90)
variants = {}


# Drawing helpers in um. Side n is the p side mirrored about x = 0.
def rect(layer, x1, y1, x2, y2, side="p"):
    box = pya.DBox(x1, y1, x2, y2)
    top.shapes(layout.layer(*LAYERS[layer])).insert(box.transformed(MIRROR) if side == "n" else box)


def hline(layer, x1, x2, y, side="p", width=0.5):
    rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2, side)


def vline(layer, x, y1, y2, side="p", width=0.3):
    rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2), side)


def cut(layer, x, y, side="p", count=1, rows=1, size=CUT, pitch=CUT_PITCH):
    """An array of via cuts, count along x and rows along y, centred on (x, y)."""
    for row in range(rows):
        bottom = y + (row - (rows - 1) / 2) * pitch - size / 2
        for n in range(count):
            left = x + (n - (count - 1) / 2) * pitch - size / 2
            rect(layer, left, bottom, left + size, bottom + size, side)


def via(x, y, bottom, upper, side="p", count=1, rows=1):
    """Via stack between two metals with a pad on every metal in between."""
    for layer in STACK[STACK.index(bottom):STACK.index(upper) + 1]:
        if layer.startswith("via"):
            cut(layer, x, y, side, count, rows)
        elif layer == "topvia1":
            rect(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21, side)
        else:
            half = {"tm1": 0.82}.get(layer, 0.41 if layer == "m5" and upper == "tm1" else 0.2)
            width = half + (count - 1) * CUT_PITCH / 2
            height = half + (rows - 1) * CUT_PITCH / 2
            rect(layer, x - width, y - height, x + width, y + height, side)


def label(text, layer, x, y, side="p"):
    place = pya.DTrans(pya.DVector(-x if side == "n" else x, y))
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text.replace("_p", "_" + side), place))


def device(name, params, x, y, side="p", mirror=True):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(pya.DVector(x, y))
    if side == "n":
        trans = MIRROR * trans if mirror else pya.DTrans(pya.DVector(-x, y))
    top.insert(pya.DCellInstArray(variants[key].cell_index(), trans))


def npn(x, y, fingers=1, side="p"):
    """npn13G2 with its first emitter at (x, y). The n side gets an unmirrored copy at -x, which for
    a single emitter is the mirror image."""
    device("npn13G2", {"Nx": fingers}, x, y, side, mirror=False)


def ptap(x, y, length, side="p"):
    # 1 um wide for NBL.a
    device("ptap1", {"w": "1u", "l": f"{length}u"}, x - 0.5, y, side)


def slot_x(slot):
    return -(4.5 + (16 - slot) * PITCH)


# Steering rows
def steering(side):
    for y, collector in ((MAIN_Y, "out_p"), (DUMP_Y, "dump_p")):
        for slot, bit in enumerate(SLOTS):
            x = slot_x(slot)
            npn(x, y, side=side)
            # Via1 sits at the far end of each bar, so that the Metal2 straps keep their 0.05 um endcap
            # and still clear the emitter's Metal2 by M2.b.
            cut("via1", x, y + 1.145, side, count=2)
            cut("via1", x, y - 1.155, side)
            if bit == "D":
                # dummy, all terminals to a ground spine
                rect("m2", x - 0.925, y - 1.26, x + 0.925, y + 1.25, side)
                hline("m2", x, 0.0 if slot == 16 else SPINE, y, side, width=0.6)
                continue
            # extra cuts, since a unit carries up to 0.4 mA when its row takes the whole CE current.
            # The emitter row keeps a cut on the centre, because LVS lost the emitters of some units
            # with two cuts off the centre.
            rect("m2", x - 0.45, y + 1.0, x + 0.45, y + 1.29, side)
            vline("m2", x, y + 1.0, y + OUTPUT_BUS + 0.25, side)
            rect("m2", x - 0.45, y + OUTPUT_BUS - 0.25, x + 0.45, y + OUTPUT_BUS + 0.25, side)
            cut("via2", x, y + OUTPUT_BUS, side, count=2)
            cut("via2", x, y, side, count=3)
            bus = y + BIT_BUS + BIT_STEP * bit
            vline("m2", x, y - 1.01, bus - 0.25, side)
            cut("via2", x, bus, side)
        left, right = slot_x(0) - 0.6, slot_x(16) + 0.6
        # A row passes up to 6 mA to its port. The bus grows up from the tap line of the units.
        rect("m3", left, y + OUTPUT_BUS - 0.25, right, y + OUTPUT_BUS - 0.25 + OUTPUT_WIDTH, side)
        rect("m3", left, y - 1.25, right, y + 1.75, side)
        label(collector, "m3", left + 1, y + OUTPUT_BUS, side)

    # ground spine at the outer end
    ptap(SPINE, DUMP_Y - 3.5, 16, side)
    vline("m2", SPINE, GROUND_Y, MAIN_Y + 3.3, side, width=0.6)
    for y in (DUMP_Y, MAIN_Y):
        cut("via1", SPINE, y, side)


def steering_buses():
    left = slot_x(0) - 0.5
    for y, name in ((MAIN_Y, "main"), (DUMP_Y, "dump")):
        for bit in range(4):
            bus = y + BIT_BUS + BIT_STEP * bit
            hline("m3", left, -left, bus)
            label(f"{name}{bit}", "m3", left + 1, bus)

    # ground spine on the axis, tied to the outer ones by the ground line
    ptap(0.0, DUMP_Y - 3.5, 16)
    vline("m2", 0.0, GROUND_Y, MAIN_Y + 3.3, width=0.6)
    for y in (DUMP_Y, MAIN_Y):
        cut("via1", 0.0, y)
    # The gnd port sits on the ground line, which takes the 6 mA of each Re. The spine up the axis
    # is too narrow for their 12 mA.
    hline("m2", SPINE, -SPINE, GROUND_Y, width=3.2)
    label("gnd", "m2", 0.0, GROUND_Y)


# CE array
def ce_array():
    reach = {}
    for y, pattern in CE_ROWS:
        for column, side in zip(CE_COLUMNS, pattern):
            origin = column - 2.775
            npn(origin, y, fingers=4)
            # the base bar is 0.235 um high to keep M2.e's 0.24 um from the emitter's Metal2
            rect("m2", origin - 0.9, y + 1.02, origin + 6.45, y + 1.46)
            rect("m2", origin - 0.9, y - 1.26, origin + 6.45, y - 1.025)
            emit_y = y + (0.45 if side == "p" else -0.6)
            for finger in range(4):
                x = origin + 1.85 * finger
                cut("via1", x, y + 1.24, count=2)
                cut("via1", x, y - 1.14)
                cut("via2", x, emit_y, count=2)
            coll, base = y + CE_BUS["coll"][side], y + CE_BUS["base"][side]
            vline("m2", column, y + 1.02, coll + 0.5, width=1.0)
            vline("m2", column, y - 1.02, base - 0.15)
            cut("via2", column, coll, count=2, rows=2)
            cut("via2", column, base)

            # how far each bus must reach, in the coordinates of its own side
            mirror = -1 if side == "n" else 1
            for net, margin in (("emit", 3.3), ("coll", 0.6), ("base", 0.3)):
                far = mirror * column + margin
                reach[y, net, side] = max(reach.get((y, net, side), far), far)

    # a row carries half the CE current of a side, 3 mA
    for (y, net, side), far in reach.items():
        bus = y + CE_BUS[net][side]
        hline("m3", RISER[net] - RISER_WIDTH[net] / 2, far, bus, side, width=CE_BUS_WIDTH[net])
        if net == "base":
            cut("via3", RISER[net], bus, side)
        else:
            cut("via3", RISER[net], bus, side, count=4, rows=2)
    label("base_p", "m3", RISER["base"], CE_ROWS[0][0] + CE_BUS["base"]["p"])
    label("base_n", "m3", -RISER["base"], CE_ROWS[0][0] + CE_BUS["base"]["n"])


# Bias switches, base feed, degeneration and input capacitor
def hv_nmos(x, y, side):
    """sg13_hv_nmos W=2 L=0.45 with the source led out left, the drain right and the gate up."""
    device("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, x, y, side)
    rect("m1", x - 0.6, y + 0.8, x + 0.23, y + 1.2, side)
    rect("m1", x + 0.9, y + 0.8, x + 1.73, y + 1.2, side)
    rect("poly", x + 0.34, y + 2.18, x + 0.79, y + 3.0, side)
    rect("cont", x + 0.485, y + 2.67, x + 0.645, y + 2.83, side)
    pins = {"s": (x - 0.4, y + 1.0), "d": (x + 1.53, y + 1.0), "g": (x + 0.565, y + 2.75)}
    for place in pins.values():
        via(*place, "m1", "m2", side)
    return pins


def drop(pin, track, side, count=1):
    """Metal2 from a pin up to a Metal3 track."""
    x, y = pin
    vline("m2", x, y, TRACK[track] + 0.2, side, width=0.3 + (count - 1) * CUT_PITCH)
    cut("via2", x, TRACK[track], side, count)


def bias(side):
    # Re under the emitter riser, Via1 along both heads
    left = RISER["emit"] - 5.0
    device("rsil", {"w": "10u", "l": "3u", "b": 0}, left, RESISTOR_Y, side)
    cut("via1", RISER["emit"], RESISTOR_Y + 3.2, side, count=23)
    rect("m2", left, RESISTOR_Y + 3.0, left + 10.0, RESISTOR_Y + 4.85, side)
    rect("m3", RISER["emit"] - 1.6, RESISTOR_Y + 3.35, RISER["emit"] + 1.6, RESISTOR_Y + 4.8, side)
    for layer in ("via2", "via3"):
        cut(layer, RISER["emit"], RESISTOR_Y + 4.05, side, count=7, rows=3)
    label("emit_p", "m3", RISER["emit"], RESISTOR_Y + 4.05, side)
    cut("via1", RISER["emit"], RESISTOR_Y - 0.2, side, count=23)
    rect("m2", left, GROUND_Y, left + 10.0, RESISTOR_Y - 0.05, side)

    hold = hv_nmos(RISER["emit"] + 7.0, RESISTOR_Y, side)
    vline("m2", hold["s"][0], hold["s"][1], RESISTOR_Y + 4.15, side)
    hline("m2", left + 10.0, hold["s"][0], RESISTOR_Y + 4.0, side, width=0.3)
    drop(hold["d"], "base", side)
    drop(hold["g"], "pdx", side)

    middle = hv_nmos(-48.0, RESISTOR_Y, side)
    for pin, track in ((middle["d"], "coll"), (middle["s"], "vmid"), (middle["g"], "pdx")):
        drop(pin, track, side)
    # substrate tie for LU.b
    ptap(-48.0, GROUND_Y - 0.5, 1, side)
    cut("via1", -48.0, GROUND_Y, side)

    # Rbias sits between the two R_f, so the base ends of all three meet on a short track
    device("rppd", {"w": "1u", "l": "1.28u", "b": 0}, FEEDBACK_AXIS - 0.5, RESISTOR_Y, side)
    via(FEEDBACK_AXIS, RESISTOR_Y + 1.56, "m1", "m2", side)
    drop((FEEDBACK_AXIS, RESISTOR_Y + 1.56), "base", side)
    via(FEEDBACK_AXIS, RESISTOR_Y - 0.28, "m1", "m2", side)
    hline("m2", FEEDBACK_AXIS, FEEDBACK_AXIS - 1.6, RESISTOR_Y - 0.28, side, width=0.4)
    drop((FEEDBACK_AXIS - 1.6, RESISTOR_Y - 0.28), "vb_ce", side)

    hline("m3", hold["d"][0] + 0.3, FEEDBACK_AXIS - 3.8, TRACK["base"], side, width=0.3)
    hline("m3", RISER["coll"] + 0.6, middle["d"][0] - 0.3, TRACK["coll"], side)
    cut("via3", RISER["base"], TRACK["base"], side)
    cut("via3", RISER["coll"], TRACK["coll"], side, count=2)
    label("coll_p", "m3", -40.0, TRACK["coll"], side)

    # risers, sized for the 6 mA CE current of a side
    vline("m4", RISER["base"], TRACK["base"] - 0.2, CE_ROWS[0][0] + CE_BUS["base"][side] + 0.2, side, width=0.4)
    vline("m4", RISER["emit"], RESISTOR_Y + 3.35, CE_ROWS[0][0] + CE_BUS["emit"][side] + 0.8, side, width=3.2)
    # The collector riser runs on over the out bus, so that out crosses it just as dump does.
    vline("m4", RISER["coll"], TRACK["coll"] - 0.25, MAIN_Y + OUTPUT_BUS - 0.25 + OUTPUT_WIDTH, side, width=3.2)
    for y in (DUMP_Y, MAIN_Y):
        cut("via3", RISER["coll"], y, side, count=7, rows=3)



# Feedback: C_f from out or dump to fb, R_f from fb to the base
def feedback(side):
    for x, riser, bus in ((-53.0, RISER["out"], MAIN_Y + OUTPUT_BUS), (-107.0, RISER["dump"], DUMP_Y + OUTPUT_BUS)):
        device("cmim", {"w": "50u", "l": "50u"}, x, 0.0, side)
        rect("m5", riser - 0.5, 50.0, riser + 0.5, 51.9, side)
        via(riser, 51.5, "m4", "m5", side, count=2)
        vline("m4", riser, 51.5, bus + 0.2, side, width=0.4)
        cut("via3", riser, bus, side)

    for net, x in (("fb1_p", FEEDBACK_AXIS + 3.5), ("fb2_p", FEEDBACK_AXIS - 3.5)):
        device("rppd", {"w": "2u", "l": "3.3u", "b": 0}, x - 1.0, RESISTOR_Y + 0.5, side)
        via(x, RESISTOR_Y + 0.22, "m1", "tm1", side)
        rect("tm1", x - 0.82, 49.0, x + 0.82, RESISTOR_Y + 1.04, side)
        label(net, "tm1", x, 50.5, side)
        via(x, RESISTOR_Y + 4.08, "m1", "m2", side)
        drop((x, RESISTOR_Y + 4.08), "base", side)


# Input coupling beside the C_f plates, and the dump dummy at the outer end of the dump bus
def coupling(side):
    device("cmim", {"w": f"{CIN_SIDE:g}u", "l": f"{CIN_SIDE:g}u"}, CIN_X, 0.0, side)

    # rf pin on a lead to the cell edge
    rect("tm1", CIN_X - 0.6, CIN_SIDE / 2 - 5.0, CIN_X + 1.0, CIN_SIDE / 2 + 5.0, side)
    label("rf_p", "tm1", CIN_X, CIN_SIDE / 2, side)

    # The bottom plate comes out to the in_p pin through a Metal5 tab. The TopMetal1 pad stops 2 um short of the
    # top plate for TM1.b and MIM.e.
    edge = CIN_X + CIN_SIDE
    rect("m5", edge, 54.0, edge + 4.7, 60.0, side)
    cut("topvia1", edge + 3.47, 57.0, side, count=3, rows=6, size=0.42, pitch=0.84)
    rect("tm1", edge + 2.0, 54.0, edge + 8.0, 60.0, side)
    label("in_p", "tm1", edge + 5.0, 57.0, side)

    # The dummy is tied to the dump bus itself, as the follower is to the out bus.
    bus = DUMP_Y + OUTPUT_BUS - 0.25
    middle = bus + OUTPUT_WIDTH / 2
    device("cmim", {"w": f"{DUMMY_SIDE:g}u", "l": f"{DUMMY_SIDE:g}u"}, DUMMY_X, middle - DUMMY_SIDE / 2, side)
    rect("m3", SPINE - 1.35, bus, slot_x(0), bus + OUTPUT_WIDTH, side)
    via(SPINE - 0.95, middle, "m3", "tm1", side)
    rect("tm1", DUMMY_X + 2.0, middle - 0.82, SPINE - 0.95, middle + 0.82, side)

    # bottom plate to the ground spine
    vline("m5", DUMMY_X + 2.0, bus - 3.8, middle - DUMMY_SIDE / 2, side, width=0.8)
    via(DUMMY_X + 2.0, bus - 3.4, "m2", "m5", side)
    hline("m2", DUMMY_X + 2.0, SPINE, bus - 3.4, side, width=0.4)


# Loads beside the CE array, fed from the Metal5 supply line
def loads(side):
    for name, x in (("load_p", -64.0), ("dload_p", -90.0)):
        device("rppd", {"w": "20u", "l": "5.3u", "b": 0}, x, LOAD_Y, side)
        label(name, "m1", x + 10.0, LOAD_Y - 0.28, side)
        # a load can take the whole 6 mA of its side
        cut("via1", x + 10.0, LOAD_Y + 5.58, side, count=47)
        rect("m2", x, LOAD_Y + 5.38, x + 20.0, LOAD_Y + 6.98, side)
        via(x + 10.0, LOAD_Y + 6.18, "m2", "m5", side, count=6, rows=3)
        vline("m5", x + 10.0, LOAD_Y + 6.18, SUPPLY_Y, side, width=3.2)


def shared():
    for net, end in (("vb_ce", 57.0), ("pdx", 48.2), ("vmid", 48.8)):
        hline("m3", -end, end, TRACK[net])
        label(net, "m3", 0.0, TRACK[net])
    hline("m5", -81.6, 81.6, SUPPLY_Y, width=3.2)
    label("vcc", "m5", 0.0, SUPPLY_Y)


for side in ("p", "n"):
    steering(side)
    bias(side)
    feedback(side)
    loads(side)
    coupling(side)
steering_buses()
ce_array()
shared()

options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1], options)
