#!/usr/bin/env python3
"""Datasheet plots and the table of sign-off rows, from the records of signoff runs of Pegrin."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_CONFIG = ROOT / "signoff" / "pegrin.toml"
CORE_CONFIG = ROOT / "signoff" / "lna_core.toml"
TAILS = ROOT / "benches" / "wakeup_tails.txt"
TABLE = "datasheet_rows.rst"

CODES = range(16)
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# the noise bench's single-point .noise runs at 6 GHz, where the noise_figure row is judged
NOISE_LIMIT_GHZ = 6.0
SETTLE_SHARE = 0.02

FIGURE_INCHES = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown", "tab:pink"]
CORNER_MARKERS = ["o", "s", "^", "D", "v", "P", "X", "*"]


class InputError(Exception):
    pass


# Reading

def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise InputError(f"{path} is empty")
    return text


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise InputError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {word} is not finite")
    return value


def read_values(path):
    """The rows of a run's values.csv, each a dict of VALUE_COLUMNS with the value as a float."""
    lines = text_of(path).splitlines()
    records = list(csv.reader(lines))
    if records[0] != VALUE_COLUMNS:
        raise InputError(f"{path} does not begin with the header {','.join(VALUE_COLUMNS)}")
    values = []
    for line, fields in enumerate(records[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise InputError(f"{path} line {line} has {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        record = dict(zip(VALUE_COLUMNS, fields))
        if not record["row"] or not record["where"]:
            raise InputError(f"{path} line {line} has no row name or no point")
        record["value"] = number(record["value"], f"{path} line {line}")
        values.append(record)
    if not values:
        raise InputError(f"{path} holds no rows")
    return values


def read_table(path, names, separator=None):
    """Columns of a table with a header line, as arrays by name. Lines starting with # are comments."""
    lines = [line for line in text_of(path).splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 2:
        raise InputError(f"{path} has a header and no rows")
    header = [word.strip() for word in lines[0].split(separator)]
    rows = []
    for line, text in enumerate(lines[1:], 2):
        words = text.split(separator)
        if len(words) != len(header):
            raise InputError(f"{path} row {line} has {len(words)} columns, the header {len(header)}")
        rows.append([number(word.strip(), f"{path} row {line}") for word in words])
    data = np.array(rows)
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in header}


def read_raw(path):
    """Vectors of the first plot of an ngspice binary raw file by lower-case name, the scale first. Complex plots
    give complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no raw file {path}")
    data = path.read_bytes()
    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise InputError(f"{path}: the header ends before the data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line == "Binary:":
            break
        if line == "Values:":
            raise InputError(f"{path} is an ASCII raw file; only binary ones are read")
        if line.strip() == "Variables:":
            count = raw_count(header, "No. Variables", path)
            for index in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise InputError(f"{path}: the variable list is cut short")
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise InputError(f"{path}: variable {index} reads '{' '.join(fields)}'")
                names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise InputError(f"{path}: header line '{line}' is not 'key: value'")
        header[key.strip()] = value.strip()

    count = raw_count(header, "No. Variables", path)
    points = raw_count(header, "No. Points", path)
    if len(names) != count:
        raise InputError(f"{path}: {len(names)} variables listed for {count}")
    if len(set(names)) != count:
        raise InputError(f"{path}: a variable is listed twice")
    flags = header.get("Flags", "").split()
    if "real" in flags:
        width = 1
    elif "complex" in flags:
        width = 2
    else:
        raise InputError(f"{path}: flags '{' '.join(flags)}' are neither real nor complex")
    size = 8 * width * count * points
    rest = data[offset:]
    if len(rest) < size:
        raise InputError(f"{path}: binary data cut short ({len(rest)} of {size} bytes)")
    if len(rest) > size and not rest[size:].startswith(b"Title:"):
        raise InputError(f"{path}: {len(rest) - size} bytes after the data that start no other plot")

    table = np.frombuffer(rest[:size], dtype="<f8").reshape(points, count * width)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path} holds a value that is not finite")
    if width == 2:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    vectors[names[0]] = vectors[names[0]].real
    return vectors


def raw_count(header, key, path):
    word = header.get(key)
    if word is None or not word.isdigit() or int(word) < 1:
        raise InputError(f"{path}: '{key}' is '{word}', not a positive count")
    return int(word)


def node_voltage(raw, node, path):
    if node == "0":
        return np.zeros(len(next(iter(raw.values()))))
    for name in (f"v({node})".lower(), node.lower()):
        if name in raw:
            return raw[name].real
    raise InputError(f"{path} has no vector v({node})")


def deck_param(path, name):
    """A plain number given to a .param of a deck."""
    pattern = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)")
    for line in text_of(path).splitlines():
        if line.lower().startswith(".param"):
            found = pattern.search(line)
            if found:
                return number(found.group(1), f"{path} .param {name}")
    raise InputError(f"{path} sets no .param {name}")


def read_tails(path):
    tails = []
    for line in text_of(path).splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3:
            raise InputError(f"{path}: '{line}' is not 'name node node'")
        tails.append(tuple(words))
    if not tails:
        raise InputError(f"{path} names no tail")
    return tails


# Configurations

def load_config(path):
    try:
        data = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(ROOT / name)
        for key in ("spec", "bench", "corner"):
            data[key] = inner.get(key, []) + data.get(key, [])
    return data


class Config:
    def __init__(self, path):
        data = load_config(path)
        self.path = path
        self.rows = {row["name"]: row for row in data.get("spec", [])}
        self.benches = {bench["name"]: bench for bench in data.get("bench", [])}
        self.corners = [corner["name"] for corner in data.get("corner", [])]
        if not self.rows or not self.corners:
            raise InputError(f"{path} holds no [[spec]] rows or no [[corner]]")

    def row(self, name):
        if name not in self.rows:
            raise InputError(f"row {name} is in no [[spec]] of {self.path.relative_to(ROOT)}")
        return self.rows[name]

    def bench_of(self, name):
        return self.row(name)["figure"].split(".")[0]

    def colour(self, corner):
        if corner not in self.corners:
            raise InputError(f"corner {corner} is not one of {', '.join(self.corners)}")
        index = self.corners.index(corner)
        return CORNER_COLOURS[index % len(CORNER_COLOURS)], CORNER_MARKERS[index % len(CORNER_MARKERS)]


# Points of a run

def parse_where(where):
    """A point as signoff writes it: corner, then name=value conditions, then 'sample N' for mismatch."""
    words = where.split()
    conditions = {}
    sample = None
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words):
            sample = words[index + 1]
            index += 2
            continue
        name, equals, value = words[index].partition("=")
        if not equals:
            raise InputError(f"point '{where}' has '{words[index]}', not name=value")
        conditions[name] = value
        index += 1
    return words[0], conditions, sample


def point_folder(run, bench, where):
    return Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def nominal_points(values, config, bench):
    """Corner and point of every nominal run of a bench, in the order of values.csv, without samples."""
    points = {}
    for record in values:
        if config.bench_of(record["row"]) != bench:
            continue
        corner, _, sample = parse_where(record["where"])
        if sample is None:
            points.setdefault(corner, record["where"])
    if not points:
        raise InputError(f"values.csv holds no row of bench {bench}")
    return points


def tt_point(points, bench):
    if "tt" not in points:
        raise InputError(f"the run holds no {bench} point at tt")
    return points["tt"]


def view_of(folder, command=False):
    """Which netlists a point simulated, from the cells signoff gave it."""
    text = text_of(Path(folder) / "cells.spice")
    extracted = re.findall(r"^\*\s*(\w+), extracted", text, re.M)
    if extracted == ["lna_core"]:
        view = "extracted core"
    elif extracted:
        view = "extracted " + ", ".join(extracted)
    else:
        view = "schematic"
    return f"model against {view}" if command else view


# Worst figures

def worst(values, minimum=None, maximum=None):
    """The (value, where) nearest a row's limit: the least against a min, the greatest against a max, the one with
    the smaller margin against both. A row with no limit gives its lowest and its highest."""
    if not values:
        raise InputError("a row with no values has no worst")
    if minimum is None and maximum is None:
        return [min(values, key=lambda item: item[0]), max(values, key=lambda item: item[0])]
    margins = []
    for value, _ in values:
        margin = math.inf
        if minimum is not None:
            margin = min(margin, value - minimum)
        if maximum is not None:
            margin = min(margin, maximum - value)
        margins.append(margin)
    return [values[int(np.argmin(margins))]]


def shown(value):
    return f"{value:.4g}"


def limit_text(row, unit):
    parts = [f"{key} {row[key]:g} {unit}".strip() for key in ("min", "max") if key in row]
    text = ", ".join(parts) or "reported"
    return text + " (stretch)" if row.get("stretch") else text


def table_rows(run, values, config):
    """Row, limit, worst, where and view of every row of one run, in the order of values.csv."""
    grouped = {}
    for record in values:
        grouped.setdefault(record["row"], []).append(record)
    views = {}
    lines = []
    for name, records in grouped.items():
        row = config.row(name)
        unit = row.get("unit", "")
        for record in records:
            if record["unit"] != unit:
                raise InputError(f"row {name} at {record['where']} is in '{record['unit']}', its [[spec]] in '{unit}'")
        bench = config.bench_of(name)
        if bench not in config.benches:
            raise InputError(f"row {name} names bench {bench}, which {config.path.relative_to(ROOT)} lacks")
        command = "command" in config.benches[bench]
        for record in records:
            folder = point_folder(run, bench, record["where"])
            if folder not in views:
                views[folder] = view_of(folder, command)
        view = " and ".join(dict.fromkeys(views[point_folder(run, bench, record["where"])] for record in records))

        picked = worst([(record["value"], record["where"]) for record in records], row.get("min"), row.get("max"))
        if len(picked) == 1:
            (value, where), = picked
            found = f"{shown(value)} {unit}".strip()
        else:
            (low, low_where), (high, high_where) = picked
            found = f"{shown(low)} to {shown(high)} {unit}".strip()
            where = low_where if low_where == high_where else f"{low_where} (lowest), {high_where} (highest)"
        lines.append([f"``{name}``", limit_text(row, unit), found, where, view])
    return lines


def write_table(path, sources, rows):
    header = ["Row", "Limit", "Worst", "Where", "View"]
    text = [f".. Generated by doc/plots.py from {' and '.join(map(str, sources))}. Do not edit by hand.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 22 18 18 26 16", ""]
    for cells in [header] + rows:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    Path(path).write_text("\n".join(text) + "\n")


# Gathering every input before anything is drawn

def lna_tables(folder):
    tables = {}
    for code in CODES:
        tables[code] = read_table(folder / f"lna_code{code}.txt", ["frequency", "gemf_db", "s11_re", "s11_im"])
    return tables


def gather(run, values, config):
    data = {}

    # LNA and follower
    lna = nominal_points(values, config, "lna")
    folder = point_folder(run, "lna", tt_point(lna, "lna"))
    data["lna"] = {"tables": lna_tables(folder), "view": view_of(folder)}

    # S11 at tt and at the worst point of the s11 row
    records = [(record["value"], record["where"]) for record in values if record["row"] == "s11"]
    if not records:
        raise InputError("values.csv holds no s11 row")
    s11_row = config.row("s11")
    (_, where), = worst(records, s11_row.get("min"), s11_row.get("max"))
    corner = parse_where(where)[0]
    folder = point_folder(run, "lna", where)
    data["s11"] = {"worst": corner, "tables": lna_tables(folder), "limit": s11_row["max"]}

    # conversion gain, model over the band and transistors at code 15
    model = nominal_points(values, config, "model")
    folder = point_folder(run, "model", tt_point(model, "model"))
    band = read_table(folder / "model_band.txt", ["rf_ghz"] + [f"code{code}" for code in CODES])
    points = []
    for record in values:
        if record["row"] == "conversion_gain":
            corner, conditions, _ = parse_where(record["where"])
            if "rf_ghz" not in conditions:
                raise InputError(f"conversion_gain at '{record['where']}' gives no rf_ghz")
            points.append((corner, number(conditions["rf_ghz"], record["where"]), record["value"]))
    if not points:
        raise InputError("values.csv holds no conversion_gain row")
    where = next(record["where"] for record in values if record["row"] == "conversion_gain")
    data["conversion"] = {"band": band, "points": points,
                          "view": view_of(point_folder(run, "conversion", where))}

    # gain against code at 7 GHz, every corner of the model bench
    data["gain_code"] = {}
    for corner, where in model.items():
        folder = point_folder(run, "model", where)
        data["gain_code"][corner] = read_table(folder / "gains.csv", ["code", "model_db", "transistors_db"], ",")
    data["model_view"] = view_of(folder)

    # noise figure over the band
    noise = nominal_points(values, config, "noise")
    data["noise"] = {corner: read_table(point_folder(run, "noise", where) / "noise_band.txt",
                                        ["frequency", "nf_band_db"]) for corner, where in noise.items()}
    data["noise_view"] = view_of(point_folder(run, "noise", next(iter(noise.values()))))
    data["noise_limit"] = config.row("noise_figure")["max"]

    # wake-up at tt
    folder = point_folder(run, "wakeup", tt_point(nominal_points(values, config, "wakeup"), "wakeup"))
    data["wakeup"] = wakeup_currents(folder, read_tails(TAILS))
    data["wakeup"]["view"] = view_of(folder)
    data["wakeup"]["budget"] = config.row("wakeup_time")["max"]

    # compression at every corner
    linearity = nominal_points(values, config, "linearity")
    data["compression"] = {corner: read_table(point_folder(run, "linearity", where) / "compression.txt",
                                              ["pin_dbm", "pout_dbm", "gain_db"])
                           for corner, where in linearity.items()}
    data["linearity_view"] = view_of(point_folder(run, "linearity", next(iter(linearity.values()))))
    data["op1db_limit"] = config.row("op1db")["min"]
    return data


def running_average(times, values, period, grid):
    """Mean of a piecewise linear signal over the period that ends at each time of the grid."""
    sums = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    return (np.interp(grid, times, sums) - np.interp(grid - period, times, sums)) / period


def wakeup_currents(folder, tails):
    """Every tail after release, as its one-IF-period average over its final one, on a grid of a twentieth of the
    period. The measure script judges settling on the same average."""
    deck = folder / "run.sp"
    release = deck_param(deck, "t_release")
    period = 1 / deck_param(deck, "if_hz")
    path = folder / "wakeup.raw"
    raw = read_raw(path)
    times = next(iter(raw.values()))
    if times[-1] - release < 2 * period or np.any(np.diff(times) < 0):
        raise InputError(f"{path} does not run two IF periods past the release, in time order")
    grid = np.append(np.arange(release, times[-1], period / 20), times[-1])
    grid = grid[grid >= times[0] + period]
    curves = {}
    for name, high, low in tails:
        across = node_voltage(raw, high, path) - node_voltage(raw, low, path)
        final = running_average(times, across, period, np.array([times[-1]]))[0]
        if final == 0:
            raise InputError(f"tail {name} ends at zero in {path}")
        curves[name] = running_average(times, across, period, grid) / final
    return {"time_ns": (grid - release) * 1e9, "curves": curves}


# Drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is not installed here; 'make datasheet' runs this script in build/venv") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8,
                         "legend.framealpha": 0.9})
    return plt


def new_figure(plt, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_INCHES, dpi=DPI, layout="constrained")
    return figure, axes


def code_colours(plt, figure, axes, name="viridis", low=0.0, high=1.0):
    from matplotlib.colors import BoundaryNorm, ListedColormap
    from matplotlib.cm import ScalarMappable
    base = plt.get_cmap(name)
    colours = [base(low + (high - low) * code / (len(CODES) - 1)) for code in CODES]
    scale = ScalarMappable(norm=BoundaryNorm(np.arange(-0.5, len(CODES)), len(CODES)), cmap=ListedColormap(colours))
    figure.colorbar(scale, ax=axes, ticks=[0, 3, 6, 9, 12, 15], label="Gain code", pad=0.02)
    return colours


def save(figure, folder, name):
    figure.savefig(folder / name, dpi=DPI)


def draw_lna_gain(plt, data, folder):
    figure, axes = new_figure(plt)
    colours = code_colours(plt, figure, axes)
    for code, table in data["lna"]["tables"].items():
        axes.plot(table["frequency"] / 1e9, table["gemf_db"], color=colours[code], linewidth=1.2)
    axes.plot([], [], color="grey", label=f"LNA and follower, {data['lna']['view']}, tt")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain from the source EMF (dB)")
    axes.set_xlim(2, 12)
    axes.legend(loc="lower left")
    save(figure, folder, "lna_gain.png")


def draw_conversion_gain(plt, data, config, folder):
    figure, axes = new_figure(plt)
    colours = code_colours(plt, figure, axes, "Greys", low=0.2, high=0.65)
    band = data["conversion"]["band"]
    for code in CODES:
        axes.plot(band["rf_ghz"], band[f"code{code}"], color=colours[code], linewidth=1.2)
    axes.plot([], [], color="grey", label="model at tt (lines)")
    for corner in dict.fromkeys(point[0] for point in data["conversion"]["points"]):
        colour, marker = config.colour(corner)
        chosen = [(rf, gain) for name, rf, gain in data["conversion"]["points"] if name == corner]
        axes.plot(*zip(*chosen), linestyle="none", marker=marker, color=colour, markersize=7,
                  markerfacecolor="none", markeredgewidth=1.6, label=corner)
    # room under the lowest code for the legend
    lowest = min(band[f"code{code}"].min() for code in CODES)
    axes.set_ylim(bottom=lowest - 12)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_xlim(1.5, 12.5)
    axes.legend(loc="lower center", ncols=3, title=f"{data['conversion']['view']} at code 15 (markers)")
    save(figure, folder, "conversion_gain.png")


def s11_db(table):
    return 20 * np.log10(np.hypot(table["s11_re"], table["s11_im"]))


def draw_s11(plt, data, folder):
    figure, axes = new_figure(plt)
    colours = code_colours(plt, figure, axes)
    sets = [("tt", data["lna"]["tables"], "-")]
    if data["s11"]["worst"] != "tt":
        sets.append((data["s11"]["worst"], data["s11"]["tables"], "--"))
    for corner, tables, style in sets:
        for code, table in tables.items():
            axes.plot(table["frequency"] / 1e9, s11_db(table), color=colours[code], linestyle=style, linewidth=1.0)
        worst_note = ", worst corner" if corner == data["s11"]["worst"] else ""
        axes.plot([], [], color="grey", linestyle=style, label=f"{data['lna']['view']}, {corner}{worst_note}")
    limit = data["s11"]["limit"]
    axes.axhline(limit, color="tab:red", linestyle=":", linewidth=1.5, label=f"limit {limit:g} dB")
    # room under the curves for the legend
    lowest = min(s11_db(table).min() for _, tables, _ in sets for table in tables.values())
    axes.set_ylim(bottom=lowest - 4, top=max(limit + 1, axes.get_ylim()[1]))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S11| (dB)")
    axes.set_xlim(2, 12)
    axes.legend(loc="lower right")
    save(figure, folder, "s11.png")


def draw_noise_figure(plt, data, config, folder):
    figure, axes = new_figure(plt)
    for corner, table in data["noise"].items():
        colour, _ = config.colour(corner)
        axes.plot(table["frequency"] / 1e9, table["nf_band_db"], color=colour, linewidth=1.4, label=corner)
    limit = data["noise_limit"]
    axes.plot([NOISE_LIMIT_GHZ], [limit], linestyle="none", marker="v", markersize=9, color="tab:red",
              label=f"limit {limit:g} dB at {NOISE_LIMIT_GHZ:g} GHz")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure, code 15 (dB)")
    axes.set_xlim(2, 12)
    axes.set_ylim(bottom=0, top=max(limit + 1, axes.get_ylim()[1]))
    axes.legend(loc="upper left", title=data["noise_view"], ncols=2)
    save(figure, folder, "noise_figure.png")


def draw_gain_code(plt, data, config, folder):
    from matplotlib.lines import Line2D
    figure, axes = new_figure(plt)
    handles = []
    for corner, table in data["gain_code"].items():
        colour, marker = config.colour(corner)
        axes.plot(table["code"], table["model_db"], color=colour, linewidth=1.2)
        axes.plot(table["code"], table["transistors_db"], linestyle="none", marker=marker, color=colour,
                  markersize=5, markerfacecolor="none")
        handles.append(Line2D([], [], color=colour, marker=marker, markerfacecolor="none", label=corner))
    view = data["model_view"]
    handles.append(Line2D([], [], color="grey", label="model (line)"))
    handles.append(Line2D([], [], color="grey", linestyle="none", marker="o", markerfacecolor="none",
                          label=f"{view} (markers)"))
    axes.set_xlabel("Gain code")
    axes.set_ylabel("Conversion gain at 7 GHz (dB)")
    axes.set_xticks(sorted({int(code) for table in data["gain_code"].values() for code in table["code"]}))
    axes.legend(handles=handles, loc="lower right")
    save(figure, folder, "gain_code.png")


def draw_wakeup(plt, data, folder):
    figure, axes = new_figure(plt)
    wakeup = data["wakeup"]
    # the two sides of a pair share a colour, the n side dashed, because they mostly lie on each other
    colours = plt.get_cmap("tab10")
    pairs = list(dict.fromkeys(re.sub(r"_[pn]$", "", name) for name in wakeup["curves"]))
    for name, curve in wakeup["curves"].items():
        colour = colours(pairs.index(re.sub(r"_[pn]$", "", name)) % 10)
        style = "--" if name.endswith("_n") else "-"
        axes.plot(wakeup["time_ns"], curve, color=colour, linestyle=style, linewidth=1.2, label=name)
    for level in (1 - SETTLE_SHARE, 1 + SETTLE_SHARE):
        axes.axhline(level, color="grey", linestyle=":", linewidth=1.0)
    axes.plot([], [], color="grey", linestyle=":", label=f"±{SETTLE_SHARE * 100:g} % of final")
    budget = wakeup["budget"]
    axes.axvline(budget, color="black", linestyle="-.", linewidth=1.0, label=f"{budget:g} ns (stretch)")
    axes.set_xlabel("Time after power-down release (ns)")
    axes.set_ylabel("Tail current / final value, 1 IF period mean")
    axes.set_xlim(0, wakeup["time_ns"][-1])
    axes.set_ylim(-0.05, max(1.2, min(2.0, max(curve.max() for curve in wakeup["curves"].values()) + 0.05)))
    axes.legend(loc="lower right", ncols=2, title=f"{wakeup['view']}, tt, 2 GHz")
    save(figure, folder, "wakeup.png")


def draw_compression(plt, data, config, folder):
    figure, (left, right) = new_figure(plt, 2)
    for corner, table in data["compression"].items():
        colour, marker = config.colour(corner)
        left.plot(table["pin_dbm"], table["pout_dbm"], color=colour, marker=marker, markersize=3.5, linewidth=1.2)
        right.plot(table["pin_dbm"], table["gain_db"], color=colour, marker=marker, markersize=3.5, linewidth=1.2,
                   label=corner)
    limit = data["op1db_limit"]
    left.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"output 1 dB point min {limit:g} dBm (stretch)")
    left.set_xlabel("Available input power (dBm)")
    left.set_ylabel("IF output power (dBm)")
    right.set_xlabel("Available input power (dBm)")
    right.set_ylabel("Conversion gain (dB)")
    handles = right.get_legend_handles_labels()[0] + left.get_legend_handles_labels()[0]
    figure.legend(handles=handles, loc="outside lower center", ncols=min(len(handles), 4),
                  title=f"{data['linearity_view']}, 7 GHz, code 15")
    save(figure, folder, "compression.png")


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: plots.py RUN_FOLDER [LNA_CORE_RUN_FOLDER] OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run = Path(arguments[0])
    core = Path(arguments[1]) if len(arguments) == 3 else None
    output = Path(arguments[-1])

    channel = Config(CHANNEL_CONFIG)
    values = read_values(run / "spec" / "values.csv")
    rows = table_rows(run, values, channel)
    if core is not None:
        rows += table_rows(core, read_values(core / "spec" / "values.csv"), Config(CORE_CONFIG))
    data = gather(run, values, channel)

    plt = pyplot()
    output.mkdir(parents=True, exist_ok=True)
    draw_lna_gain(plt, data, output)
    draw_conversion_gain(plt, data, channel, output)
    draw_s11(plt, data, output)
    draw_noise_figure(plt, data, channel, output)
    draw_gain_code(plt, data, channel, output)
    draw_wakeup(plt, data, output)
    draw_compression(plt, data, channel, output)
    write_table(output / TABLE, [run] + [core] * (core is not None), rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
