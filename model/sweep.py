#!/usr/bin/env python3
"""Linearity of the fitted Verilog-A model over RF and gain code at tt, held to the transistors at 2, 7 and 12 GHz."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import fit  # noqa: E402
from fit import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pegrin.toml"
BENCH_DECK = ROOT / "benches" / "linearity.sp"
OSDI = ROOT / "build" / "model" / "pegrin.osdi"
CORNER = "tt"
FIT_GHZ = 7
FIT_CODE = 15
CHECK_GHZ = (2, 12)
SWEEP_GHZ = tuple(range(2, 13))
SWEEP_CODES = (15, 11, 7, 3)
# The model keeps stepping in the bench's own step above its top level, because at code 3 its 1 dB point lies
# near -6 dBm, past the bench's -12 dBm.
MODEL_TOP_DBM = 0.0
KNEE_START_V = 0.5
KNEE_TOLERANCE_DB = 0.002
KNEE_TRIES = 10
AGREEMENT_DB = 1.0
WORKERS = 2
# what the runs read, for the commit named in the document
SOURCES = ["model", "benches", "circuits", "xschem", "layout", "signoff", "Makefile"]


# Bench decks

def deck_lines(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line[0] in "*$":
            continue
        if line[0] == "+":
            if not lines:
                raise BenchError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def deck_params(path):
    """Every .param of a deck as written, under its lower-case name."""
    params = {}
    for line in deck_lines(path):
        found = re.match(r"\.param\s+(.*)$", line, re.I)
        if found:
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", found.group(1)):
                params[name.lower()] = value
    return params


def param(params, name, path):
    if name not in params:
        raise BenchError(f"{path} sets no .param {name}")
    try:
        value = float(params[name])
    except ValueError:
        raise BenchError(f"{path}: .param {name} = {params[name]} is not a plain number") from None
    return fit.finite(value, f".param {name} of {path}")


def bench_levels(path):
    """Available input power of every level of a linearity deck, lowest first."""
    params = deck_params(path)
    count = param(params, "levels", path)
    if count != int(count) or count < 3:
        raise BenchError(f"{path}: .param levels = {params['levels']}: a reference and at least two steps are needed")
    levels = [param(params, f"pin{index}_dbm", path) for index in range(int(count))]
    for below, level in zip(levels, levels[1:]):
        if level <= below:
            raise BenchError(f"{path}: level {level:g} dBm does not rise above the one before ({below:g} dBm)")
    return levels


def bench_timing(path):
    params = deck_params(path)
    timing = {name: param(params, name, path) for name in ("t_first", "t_slot", "t_settle", "t_window", "if_hz",
                                                            "rload")}
    if not 0 < timing["t_window"] <= timing["t_slot"] or not 0 < timing["t_settle"] <= timing["t_slot"]:
        raise BenchError(f"{path}: a window of {timing['t_window']:g} s and a settling time of "
                         f"{timing['t_settle']:g} s do not fit a slot of {timing['t_slot']:g} s")
    return timing


def extended(levels, top):
    """The bench's levels, continued in its top step up to top."""
    step = levels[-1] - levels[-2]
    result = list(levels)
    while result[-1] + step <= top + 1e-9:
        result.append(round(result[-1] + step, 6))
    return result


# Compression points, as benches/linearity.tcl reads them

def compression(inputs, gains):
    """The first point where the gain has fallen 1 dB below that of the lowest level, by linear interpolation in dB
    between the two levels around it: (ip1db, op1db, index of the level above the point)."""
    if len(inputs) != len(gains):
        raise BenchError(f"{len(inputs)} input levels for {len(gains)} gains")
    if len(inputs) < 2:
        raise BenchError("compression needs a reference and at least one more level")
    for value in (*inputs, *gains):
        fit.finite(value, "an input level or gain")
    for below, level in zip(inputs, inputs[1:]):
        if level <= below:
            raise BenchError(f"input level {level:g} dBm does not rise above the one before")

    target = gains[0] - 1.0
    for index in range(1, len(gains)):
        if gains[index] > target:
            continue
        fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
        point = inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1])
        return point, point + target, index
    raise BenchError(f"the gain falls at most {gains[0] - min(gains):.3f} dB below the reference up to "
                     f"{inputs[-1]:.2f} dBm in, never 1 dB")


# Transistor runs

def read_figures(path):
    """The 'name = number' lines of a bench's printout."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no printout {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        name, word = found.groups()
        if name in figures:
            raise BenchError(f"{path} prints {name} twice")
        try:
            figures[name] = fit.finite(float(word), f"{name} in {path}")
        except ValueError:
            raise BenchError(f"{path}: {name} is '{word}', not a number") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise BenchError(f"{path} prints no {name}")
    return figures[name]


def transistor_runs(out):
    """{rf_ghz: run folder} of the linearity runs under a signoff output folder, each checked to be at CORNER."""
    runs = {}
    for deck in sorted((Path(out) / "spec" / "linearity").glob("*/run.sp")):
        first = deck.read_text(errors="replace").split("\n", 1)[0]
        if not re.match(rf"\*\s*run at {CORNER}\b", first):
            raise BenchError(f"{deck} was not run at {CORNER} ('{first}')")
        ghz = param(deck_params(deck), "rf_ghz", deck)
        if ghz in runs:
            raise BenchError(f"two runs at {ghz:g} GHz under {out}")
        runs[ghz] = deck.parent
    return runs


def transistor_figures(out, ghz, levels):
    runs = transistor_runs(out)
    if ghz not in runs:
        raise BenchError(f"no linearity run at {ghz:g} GHz under {out}")
    folder = runs[ghz]
    if bench_levels(folder / "run.sp") != levels:
        raise BenchError(f"{folder / 'run.sp'} steps other levels than {BENCH_DECK}")
    path = folder / "post.log"
    figures = read_figures(path)
    return {name: figure(figures, name, path) for name in ("gain_db", "op1db_dbm", "ip1db_dbm", "vce_max_v")}


# The model's card

def read_card(path):
    """Parameters of the .model line of a fitted card, as written: (model name, {name: text})."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no model card {path}")
    models = [line for line in deck_lines(path) if line.lower().startswith(".model")]
    if len(models) != 1:
        raise BenchError(f"{path} holds {len(models)} .model lines, not one")
    words = models[0].split()
    if len(words) < 3 or words[2] != "pegrin":
        raise BenchError(f"{path} does not model a pegrin: {models[0][:60]}")
    params = {}
    for word in words[3:]:
        found = re.fullmatch(r"(\w+)=(\S+)", word)
        if not found:
            raise BenchError(f"{path}: '{word}' is not name=value")
        name, text = found.groups()
        try:
            fit.finite(float(text), f"{name} in {path}")
        except ValueError:
            raise BenchError(f"{path}: {name} is '{text}', not a number") from None
        params[name] = text
    missing = [name for name in fit.PARAMETERS if name not in params]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return words[1], params


def write_card(path, name, params, knee):
    values = " ".join(f"{key}={value}" for key, value in params.items() if key != "rf_knee_v")
    path.write_text(f"* Pegrin model parameters fitted at {CORNER}, with the RF knee from model/sweep.py\n"
                    f".model {name} pegrin {values}\n+ rf_knee_v={knee:.9g}\n")


def header_vdd(path):
    return param(deck_params(path), "vdd", path)


# Model runs

def level_deck(files, dut, ghz, codes, vdd, levels, timing, prefix):
    """The model stepped through the levels as benches/linearity.sp steps the channel, once for each code."""
    rf_hz = ghz * 1e9
    lo_hz = rf_hz + timing["if_hz"]
    # the model bench's step, or the linearity bench's where that is finer
    step = min(fit.MODEL_STEP, 0.05 / lo_hz)
    stop = timing["t_first"] + len(levels) * timing["t_slot"] - timing["t_settle"] + 10e-12

    # each step starts on a zero crossing of the running tone
    sources = []
    previous = 0.0
    for index, level in enumerate(levels):
        emf = fit.emf_peak(level)
        node = "0" if index == 0 else f"rf_{index - 1}"
        delay = ""
        if index:
            start = timing["t_first"] + index * timing["t_slot"] - timing["t_settle"]
            delay = f" {math.ceil(start * rf_hz - 1e-3) / rf_hz:.12g}"
        sources.append(f"vlevel{index} rf_{index} {node} dc 0 sin(0 {(emf - previous) / 2:.9g} {rf_hz:g}{delay})")
        previous = emf
    top = f"rf_{len(levels) - 1}"

    runs = []
    for code in codes:
        runs.append(f"""{decks.alter_code(code, vdd)}
tran 1p {stop:.12g} 0 {step:g}
wrdata {prefix}_code{code}.txt v(if_p) v(if_n)""")
    lo_peak = fit.emf_peak(0.0)
    return f"""Pegrin linearity sweep, model at {ghz:g} GHz
{decks.includes(files)}

* RF as a stack of steps on the p side, mirrored onto the n side
{chr(10).join(sources)}
erf_n rf_mirror 0 {top} 0 -1
rrf_p {top} rf_p 50
rrf_n rf_mirror rf_n 50

* LO of 0 dBm from a 100 ohm differential source
vlo_p lo_a_p 0 dc 0 sin(0 {lo_peak / 2:g} {lo_hz:g})
vlo_n lo_a_n 0 dc 0 sin(0 {-lo_peak / 2:g} {lo_hz:g})
rlo_p lo_a_p lo_p 50
rlo_n lo_a_n lo_n 50

{decks.code_drivers(codes[0], vdd)}
vpd pd_a 0 0
rpd pd_a pd 100

rload if_p if_n {timing['rload']:g}
{dut}

.save v(if_p) v(if_n)

.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def level_gains(path, levels, timing):
    """Conversion gain of each level of one model run, in dB."""
    table = fit.read_table(path, ["v(if_p)", "v(if_n)"])
    output = fit.differential(table, "v(if_p)", "v(if_n)")
    gains = []
    for index, level in enumerate(levels):
        start = timing["t_first"] + index * timing["t_slot"]
        phasor = fit.tone(table["scale"], output, timing["if_hz"], start, start + timing["t_window"])
        gains.append(fit.dbm(abs(phasor), timing["rload"]) - level)
    return gains


class Model:
    def __init__(self, folder, files, vdd, levels, timing, environment):
        self.folder = folder
        self.files = files
        self.vdd = vdd
        self.levels = levels
        self.timing = timing
        self.environment = environment

    def run(self, card, ghz, codes, title):
        """{code: (ip1db, op1db, gains)} of the model with this card at one frequency."""
        dut = f"ndut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 {card[1]}"
        prefix = f"{title}_{ghz:g}ghz"
        text = level_deck([*self.files, card[0]], dut, ghz, codes, self.vdd, self.levels, self.timing, prefix)
        fit.run_deck(self.folder, prefix, text, self.environment)
        result = {}
        for code in codes:
            path = self.folder / f"{prefix}_code{code}.txt"
            gains = level_gains(path, self.levels, self.timing)
            try:
                ip1db, op1db, _ = compression(self.levels, gains)
            except BenchError as error:
                raise BenchError(f"the model at {ghz:g} GHz and code {code} ({path}): {error}") from None
            result[code] = (ip1db, op1db, gains)
        return result


def fit_knee(model, name, params, target_dbm):
    """The RF knee that puts the model's output 1 dB point at FIT_GHZ and FIT_CODE on target_dbm. A wider knee moves
    both 1 dB points up by as many dB as it widens, apart from the interpolation between levels. The second try
    scales the knee by the error left, and later tries take the secant through the last two."""
    tries = []
    knee = KNEE_START_V
    for attempt in range(KNEE_TRIES):
        card = model.folder / f"knee{attempt}.sp"
        write_card(card, name, params, knee)
        op1db = model.run((card, name), FIT_GHZ, [FIT_CODE], f"knee{attempt}")[FIT_CODE][1]
        error = target_dbm - op1db
        print(f"RF knee {knee:.6g} V: output 1 dB point {op1db:.3f} dBm, {error:+.3f} dB off")
        if abs(error) < KNEE_TOLERANCE_DB:
            return knee, op1db
        tries.append((20 * math.log10(knee), op1db))
        slope = 1.0
        if len(tries) > 1:
            (x0, y0), (x1, y1) = tries[-2:]
            if y1 != y0:
                slope = min(max((y1 - y0) / (x1 - x0), 0.5), 2.0)
        knee *= 10 ** (error / slope / 20)
    raise BenchError(f"the RF knee did not bring the output 1 dB point within {KNEE_TOLERANCE_DB} dB of "
                     f"{target_dbm:.3f} dBm in {KNEE_TRIES} tries")


# Signoff runs

def signoff_sim(out, bench, *options):
    """One signoff sim at CORNER. A run that fails voids the sweep; a row that misses does not, because the sweep
    records figures and judges none."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", *options, "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't start signoff: {error}") from None
    log = Path(str(out) + ".log")
    log.write_text(done.stdout + done.stderr)
    try:
        missed = sim_outcome(bench, done.returncode, done.stdout + done.stderr)
    except BenchError as error:
        raise BenchError(f"{error}; see {log}") from None
    for line in missed:
        print(f"  {line}")


def sim_outcome(bench, status, text):
    """The rows that a signoff sim printed as missed, once every run of the bench is shown to have printed its
    figures. signoff exits 1 for a missed row and for a failed run alike."""
    summaries = re.findall(rf"^{bench} {CORNER}\b[^:\n]*: (.*)$", text, re.M)
    if not summaries:
        raise BenchError(f"signoff sim {bench} printed no run at {CORNER} (exit status {status})")
    for summary in summaries:
        for item in summary.split(", "):
            found = re.fullmatch(r"(\w+)=(\S+)", item)
            if not found or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", found.group(2)):
                raise BenchError(f"signoff sim {bench} failed: {summary}")
    missed = re.findall(r"^row .*, missed.*$", text, re.M)
    if status not in (0, 1) or status == 1 and not missed:
        raise BenchError(f"signoff sim {bench} exited with status {status}")
    return missed


def model_bench_folder(out):
    folder = Path(out) / "spec" / "model" / CORNER
    for name in ("pegrin_fitted.sp", "header.spice", "command.log"):
        if not (folder / name).is_file():
            raise BenchError(f"the model bench left no {name} in {folder}")
    return folder


def extracted_cells(out):
    """Cells that a signoff run took from their extracted layout, with the parasitics extracted."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
    cells = []
    for cell in config.get("cell", []):
        if "layout" in cell and (Path(out) / "cells" / cell["name"] / "extract.log").is_file():
            cells.append(f"{cell['name']} ({kinds.get(cell.get('parasitics'), 'as configured')})")
    return cells


def shown(path):
    path = Path(os.path.abspath(path))
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def commit():
    """The commit at HEAD, with any uncommitted change to a file that the runs read."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git can't name the commit: {error}") from None
    changed = [line[3:] for line in changed if line.strip()]
    return head + (f" with local changes to {', '.join(changed)}" if changed else "")


# The document

def disagreements(rows):
    """(rf_ghz, figure, model - transistors) of every figure that differs by more than AGREEMENT_DB."""
    found = []
    for ghz, model, transistors in rows:
        for key, label in (("op1db_dbm", "OP1dB"), ("ip1db_dbm", "IP1dB")):
            difference = model[key] - transistors[key]
            if abs(difference) > AGREEMENT_DB:
                found.append((ghz, label, difference))
    return found


def table(header, rows):
    """An rst simple table; header is a list of header rows, each a list of (text, columns spanned)."""
    count = len(rows[0])
    widths = [max(len(row[column]) for row in rows) for column in range(count)]
    for line in header:
        column = 0
        for text, span in line:
            room = sum(widths[column:column + span]) + 2 * (span - 1)
            if len(text) > room:
                widths[column + span - 1] += len(text) - room
            column += span
    rule = "  ".join("=" * width for width in widths)

    def spanned(line):
        cells, column = [], 0
        for text, span in line:
            cells.append(text.ljust(sum(widths[column:column + span]) + 2 * (span - 1)))
            column += span
        return "  ".join(cells).rstrip()

    def underline(line):
        cells, column = [], 0
        for _, span in line:
            cells.append("-" * (sum(widths[column:column + span]) + 2 * (span - 1)))
            column += span
        return "  ".join(cells)

    lines = [rule]
    for index, line in enumerate(header):
        lines.append(spanned(line))
        if index < len(header) - 1:
            lines.append(underline(line))
    lines.append(rule)
    for row in rows:
        lines.append("  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def number(value):
    return f"{value:.2f}".replace("-0.00", "0.00")


def span(value):
    return "less than 0.01 dB" if value < 0.005 else f"{value:.2f} dB"


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), 116, break_on_hyphens=False)


def document(runs, knee, target, model, checks, cg_error, cells, levels):
    codes = list(SWEEP_CODES)
    sweep_rows = [[f"{ghz:g}", *(number(model[ghz][code][1]) for code in codes),
                   *(number(model[ghz][code][0]) for code in codes)] for ghz in SWEEP_GHZ]
    code_cells = [(f"{code}", 1) for code in codes]
    sweep_table = table([[("RF", 1), ("OP1dB (dBm) at code", len(codes)), ("IP1dB (dBm) at code", len(codes))],
                         [("(GHz)", 1), *code_cells, *code_cells]], sweep_rows)

    check_rows = []
    for ghz, ours, theirs in checks:
        check_rows.append([f"{ghz:g}", number(ours["gain_db"]), number(theirs["gain_db"]),
                           number(ours["op1db_dbm"]), number(theirs["op1db_dbm"]),
                           number(ours["op1db_dbm"] - theirs["op1db_dbm"]),
                           number(ours["ip1db_dbm"]), number(theirs["ip1db_dbm"]),
                           number(ours["ip1db_dbm"] - theirs["ip1db_dbm"])])
    triple = [("model", 1), ("transistors", 1), ("difference", 1)]
    check_table = table([[("RF", 1), ("Gain (dB)", 2), ("OP1dB (dBm)", 3), ("IP1dB (dBm)", 3)],
                         [("(GHz)", 1), ("model", 1), ("transistors", 1), *triple, *triple]], check_rows)

    found = [f"{label} at {ghz:g} GHz ({difference:+.2f} dB)" for ghz, label, difference in disagreements(checks)]
    if found:
        listed = found[0] if len(found) == 1 else ", ".join(found[:-1]) + " and " + found[-1]
        verdict = (f"Model and transistors disagree by more than {AGREEMENT_DB:g} dB in {listed}, so near those "
                   "frequencies the model's figures must not be read as the channel's.")
    else:
        verdict = (f"Model and transistors agree within {AGREEMENT_DB:g} dB in both 1 dB points at all three "
                   "frequencies.")
    theirs = {ghz: figures["op1db_dbm"] for ghz, _, figures in checks}
    ours = [figures["op1db_dbm"] for _, figures, _ in checks]
    lowest = min(theirs, key=theirs.get)

    outputs = [model[ghz][code][1] for ghz in SWEEP_GHZ for code in codes]
    code_range = sum(model[ghz][codes[-1]][0] - model[ghz][codes[0]][0] for ghz in SWEEP_GHZ) / len(SWEEP_GHZ)
    layout = f"the schematic with {' and '.join(cells)} from its extracted layout" if cells else "the schematic"
    sources = ", ".join(str(path) for path in runs.values())
    return "\n\n".join([
        f".. Generated by make linearity-sweep (model/sweep.py) from the runs in {sources}, on commit {commit()}. "
        "Do not edit by hand.",
        "Linearity over frequency and gain code\n======================================",
        paragraph(
            "The transistor linearity bench runs in CI at 7 GHz and code 15 only. For the rest of the band and the",
            "lower gain codes we use the Verilog-A model of the channel, whose parameters the model bench fits from",
            f"block runs (its conversion gain is within {cg_error:.2f} dB of the transistors at 7 GHz over codes 1",
            "to 15). The model's only compression is the knee of its mixer's RF transconductance (rf_knee_v). The",
            f"knee was fitted so that the model's output 1 dB point at {FIT_GHZ} GHz and code {FIT_CODE} equals the",
            f"transistors', {target:.2f} dBm, which puts it at {knee * 1e3:.1f} mV of differential mixer input."),
        paragraph(
            f"Every figure here is at {CORNER}. The model figures come from the compiled model with the fitted card,",
            f"and the transistor figures from the linearity bench on {layout}. Both are stepped as the linearity",
            "bench steps its input, from -40 dBm and then from -30 dBm upwards in 2 dB steps, and both read the 1 dB",
            "points by the bench's rule (the first interpolated point where the gain has fallen 1 dB below that at",
            f"-40 dBm). The bench stops at {levels['bench'][-1]:g} dBm. The model goes on to",
            f"{levels['model'][-1]:g} dBm, so that its 1 dB point is found at code {codes[-1]} too."),
        "Model over frequency and code\n-----------------------------",
        sweep_table,
        paragraph(
            "The model's LNA, follower and IF buffer are linear, and nothing after the knee depends on the code.",
            f"The output 1 dB point therefore stays within {max(outputs) - min(outputs):.2f} dB over the whole",
            "table, and the input 1 dB point rises by the LNA gain lost as the code falls. The transistors were run",
            f"at code {FIT_CODE} only, so the other columns rest on the model alone. At code {codes[-1]} the same",
            f"mixer drive needs an input some {code_range:.0f} dB higher than at code {FIT_CODE}, and the",
            "transistors' LNA and follower may compress first at such levels, which the model can't show."),
        f"Model against transistors at code {FIT_CODE}\n" + "-" * len(f"Model against transistors at code {FIT_CODE}"),
        check_table,
        paragraph(
            "The gain is the conversion gain at -40 dBm, and each difference is the model's figure less the",
            f"transistors'. Over these frequencies the transistors' output 1 dB point spans",
            f"{max(theirs.values()) - min(theirs.values()):.2f} dB, lowest at {lowest:g} GHz, and the model's",
            f"{span(max(ours) - min(ours))}. {verdict}"),
        paragraph(
            f"The runs are in {runs['model']} (model bench), {runs['fit']} and {runs['check']} (linearity bench)",
            f"and {runs['sweep']} (the model runs, with their card pegrin_knee.sp and every gain in gains.txt)."),
    ]) + "\n"


# The sweep

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/sweep", help="folder of the runs (default build/sweep)")
    parser.add_argument("doc", nargs="?", default="doc/linearity_sweep.rst", help="the document to write")
    parser.add_argument("--reuse", action="store_true", help="take the signoff runs already in the folder")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise BenchError(f"no {OSDI}; run make model first")
    started = time.time()

    # signoff runs at tt
    bench_out = out / "model"
    fit_out = out / f"lin{FIT_GHZ}"
    check_out = out / ("lin" + "_".join(f"{ghz:g}" for ghz in CHECK_GHZ))
    if not args.reuse:
        signoff_sim(bench_out, "model")
        signoff_sim(fit_out, "linearity", "--at", f"rf_ghz={FIT_GHZ}")
        signoff_sim(check_out, "linearity", "--at", "rf_ghz=" + ",".join(f"{ghz:g}" for ghz in CHECK_GHZ))
    fitted = model_bench_folder(bench_out)
    figures = read_figures(fitted / "command.log")
    cg_error = figure(figures, "cg_error_db", fitted / "command.log")
    levels = bench_levels(BENCH_DECK)
    timing = bench_timing(BENCH_DECK)
    transistors = {FIT_GHZ: transistor_figures(fit_out, FIT_GHZ, levels)}
    for ghz in CHECK_GHZ:
        transistors[ghz] = transistor_figures(check_out, ghz, levels)
    signoff_time = time.time() - started

    # the model with its RF knee
    folder = out / "compression"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    spice = bench_out / "spice"
    if not (spice / ".spiceinit").is_file():
        raise BenchError(f"the model bench left no {spice / '.spiceinit'}")
    environment = dict(os.environ, ROOT=str(ROOT), SPICE_USERINIT_DIR=str(spice.resolve()))
    header = fitted / "header.spice"
    model_levels = extended(levels, MODEL_TOP_DBM)
    model = Model(folder, [header.resolve(), ROOT / "benches" / "host.sp"], header_vdd(header), model_levels,
                  timing, environment)
    name, params = read_card(fitted / "pegrin_fitted.sp")
    before = os.times()
    target = transistors[FIT_GHZ]["op1db_dbm"]
    knee, _ = fit_knee(model, name, params, target)
    card = folder / "pegrin_knee.sp"
    write_card(card, name, params, knee)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(SWEEP_GHZ, pool.map(lambda ghz: model.run((card, name), ghz, SWEEP_CODES, "sweep"),
                                               SWEEP_GHZ)))
    after = os.times()
    model_cpu = sum(after[index] - before[index] for index in range(4))

    lines = ["# generated by model/sweep.py: the model's conversion gain at each level, in dB",
             "rf_ghz code " + " ".join(f"{level:g}" for level in model_levels)]
    for ghz in SWEEP_GHZ:
        for code in SWEEP_CODES:
            lines.append(f"{ghz:g} {code} " + " ".join(f"{gain:.4f}" for gain in results[ghz][code][2]))
    (folder / "gains.txt").write_text("\n".join(lines) + "\n")

    checks = []
    for ghz in sorted(transistors):
        ip1db, op1db, gains = results[ghz][FIT_CODE]
        ours = {"gain_db": gains[0], "op1db_dbm": op1db, "ip1db_dbm": ip1db}
        checks.append((ghz, ours, transistors[ghz]))

    runs = {"model": bench_out, "fit": fit_out, "check": check_out, "sweep": folder}
    text = document({key: shown(path) for key, path in runs.items()}, knee, target, results, checks, cg_error,
                    extracted_cells(fit_out), {"bench": levels, "model": model_levels})
    Path(args.doc).write_text(text)

    print(f"RF knee {knee:.6g} V for {target:.3f} dBm at {FIT_GHZ} GHz and code {FIT_CODE}")
    for ghz, ours, theirs in checks:
        print(f"{ghz:g} GHz: OP1dB model {ours['op1db_dbm']:.2f} transistors {theirs['op1db_dbm']:.2f}, "
              f"IP1dB model {ours['ip1db_dbm']:.2f} transistors {theirs['ip1db_dbm']:.2f} dBm")
    print(f"model cpu_s = {model_cpu:.1f}")
    print(f"signoff runs {signoff_time:.0f} s, whole sweep {time.time() - started:.0f} s; wrote {args.doc}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"linearity sweep: {error}", file=sys.stderr)
        sys.exit(1)
