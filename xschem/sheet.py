"""Generator library: writes the five leaf schematics not yet drawn in xschem as text, a net label on every pin."""

import os
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols, from their .sym files
PINS = {
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "two": {"P": (0, -30), "M": (0, 30)},
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
SYMBOLS = {
    "npn": ("sg13g2_pr/npn13G2.sym", "npn"),
    "rppd": ("sg13g2_pr/rppd.sym", "two"),
    "rsil": ("sg13g2_pr/rsil.sym", "two"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "two"),
    "cpara": ("sg13g2_pr/cap_cpara.sym", "two"),
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos"),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos"),
}


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.labels = 0
        self.text(f"{cell}: drawn by xschem/{cell}.py, change that script and run make schematics", -600, -1100, 0.4)

    def ports(self, names, x=-600, y=-900):
        for index, name in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} lab={net}}}")

    def dev(self, kind, name, x, y, nets, attributes, reason):
        symbol, pins = SYMBOLS[kind]
        if set(nets) != set(PINS[pins]):
            raise SystemExit(f"{self.cell}: {name} needs nets on pins {sorted(PINS[pins])}, has {sorted(nets)}")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {attributes}}}")
        for pin, (dx, dy) in PINS[pins].items():
            self.label(x + dx, y + dy, nets[pin], dx >= 0)
        self.text(reason, x + 40, y - 10, 0.2)

    def write(self):
        folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
        with open(os.path.join(folder, f"{self.cell}.sch"), "w") as file:
            file.write(HEADER + "\n".join(self.lines) + "\n")
