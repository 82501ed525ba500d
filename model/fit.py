#!/usr/bin/env python3
"""Fits the Verilog-A model of Pegrin at one corner and compares it with the transistors (signoff bench model)."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

SOURCE_OHM = 100.0
LOAD_OHM = 100.0
RF_HZ, LO_HZ, IF_HZ = 7e9, 8e9, 1e9
PIN_DBM, LO_DBM = -40.0, 0.0
BAND_HZ = (2e9, 12e9)
SHAPE_HZ = (2e9, 20e9)
# Zeros and pole frequencies that the load shape's scan tries. A zero at ten times the top of SHAPE_HZ lifts the
# response there by 0.04 dB, so the scan stops there.
SCAN_HZ = (SHAPE_HZ[0], 10 * SHAPE_HZ[1])
SCAN_PER_DECADE = 20
SWEEP_POINTS = 19
LAW_CODES = (1, 15)
CODES = range(1, 16)
# Each run starts from its operating point and is read over one IF period, which holds a whole number of periods of
# every tone. At tt, ss_cold, ff_cold and ff_hot the channel's gain over 0.5 to 1.5 ns lies within 0.011 dB of that
# over 1 to 3 ns at codes 1, 8 and 15.
STOP = 1.5e-9
WINDOW = (0.5e-9, 1.5e-9)
# The transistors keep the conversion bench's largest step of 6.25 ps, which reads their gain about 0.1 dB below a
# 2 ps run at tt. The model takes 2 ps, because at 6.25 ps the Gear method reads its sharper tanh edges up to 0.12 dB
# low.
MODEL_STEP = 2e-12
BOLTZMANN_OVER_Q = 8.617333e-5

PARAMETERS = ["rin_ohm", "gm_s", "rf_ohm", "rl_ohm", "lna_zero_hz", "lna_pole_hz", "lna_pole_q",
              "follower_gain", "follower_ohm", "mixer_in_ohm", "mixer_in_f", "lo_ohm", "lo_knee_v", "mixer_gm_s",
              "mixer_ohm", "mixer_f", "buffer_gain", "buffer_ohm", "if_dc_v"]


class BenchError(Exception):
    pass


def finite(value, what):
    if not np.all(np.isfinite(value)):
        raise BenchError(f"{what} is not finite: {value}")
    return value


def emf_peak(dbm, ohm=SOURCE_OHM):
    """Peak EMF of a source of the given resistance that makes the given available power."""
    return math.sqrt(8 * ohm * 10 ** (dbm / 10) * 1e-3)


def dbm(amplitude, ohm):
    if amplitude <= 0:
        raise BenchError(f"no signal: amplitude {amplitude} V")
    return 10 * math.log10(amplitude * amplitude / (2 * ohm) / 1e-3)


# Tables written by ngspice's wrdata

def read_table(path, names):
    """Columns of a wrdata table with its vector names, the scale first. A name given twice in a row is one complex
    vector (AC); others are real."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} has no rows")
    header = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} columns, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path} line {number} holds something that is not a number: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    columns = {"scale": data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    for name in names:
        if name not in columns:
            raise BenchError(f"{path} has no column {name}")
    return columns


def differential(table, positive, negative):
    return table[positive] - table[negative]


def at(table, values, frequency):
    """The value at a frequency that the sweep holds."""
    index = int(np.argmin(abs(table["scale"] - frequency)))
    if abs(table["scale"][index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"the sweep holds no point at {frequency:g} Hz")
    return values[index]


# Tones

def tone(times, values, frequency, start, stop):
    """Complex amplitude at a frequency over [start, stop], with the signal linear between samples. The window must
    hold whole periods of every tone that matters."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if stop <= start or frequency <= 0:
        raise BenchError(f"tone window {start:g} to {stop:g} s at {frequency:g} Hz is empty")
    if len(times) < 2 or times[0] > start or times[-1] < stop:
        raise BenchError(f"the run does not cover the window {start:g} to {stop:g} s")
    inside = (times[1:] > start) & (times[:-1] < stop) & (times[1:] > times[:-1])
    t0, t1 = times[:-1][inside], times[1:][inside]
    x0, x1 = values[:-1][inside], values[1:][inside]
    slope = (x1 - x0) / (t1 - t0)
    a, b = np.maximum(t0, start), np.minimum(t1, stop)
    xa, xb = x0 + slope * (a - t0), x0 + slope * (b - t0)
    omega = 2 * math.pi * frequency
    ea, eb = np.exp(-1j * omega * a), np.exp(-1j * omega * b)
    # integral of (xa + slope (t - a)) exp(-j omega t) over each piece, in closed form
    pieces = 1j * (xb * eb - xa * ea) / omega + slope * (eb - ea) / omega ** 2
    return complex(2 * np.sum(pieces) / (stop - start))


def window_gain_db(table, input_dbm):
    """Conversion gain from the IF tone across the load in the window."""
    output = differential(table, "v(if_p)", "v(if_n)")
    amplitude = abs(tone(table["scale"], output, IF_HZ, *WINDOW))
    return dbm(amplitude, LOAD_OHM) - input_dbm


# Model equations, the same as model/pegrin.va

def resistance_for(share, source=SOURCE_OHM):
    """The resistance that takes this share of a source's EMF."""
    if not 0 < share < 1:
        raise BenchError(f"a share of {share} of the EMF fits no resistance")
    return source * share / (1 - share)


def pole_zero(params, frequency):
    s = 2j * math.pi * np.asarray(frequency, float)
    pole = 2 * math.pi * params["lna_pole_hz"]
    zero = 2 * math.pi * params["lna_zero_hz"]
    return (1 + s / zero) / (1 + s / (params["lna_pole_q"] * pole) + (s / pole) ** 2)


def lna_law(params, code):
    """Low-frequency gain from the input to the LNA output, (k/15 g_m - 1/R_f) R_L', inverting."""
    return -(code / 15 * params["gm_s"] - 1 / params["rf_ohm"]) * params["rl_ohm"]


def follower_share(params, frequency):
    """The follower's output into the mixer input."""
    admittance = 1 / params["mixer_in_ohm"] + 2j * math.pi * np.asarray(frequency, float) * params["mixer_in_f"]
    return 1 / (1 + params["follower_ohm"] * admittance)


def mixer_load(params, frequency):
    return 1 / (1 / params["mixer_ohm"] + 2j * math.pi * frequency * params["mixer_f"])


def tanh_fundamental(ratio):
    """First Fourier coefficient of tanh(ratio cos theta)."""
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    return float(2 * np.mean(np.tanh(ratio * np.cos(theta)) * np.cos(theta)))


def lo_amplitude(params):
    return emf_peak(LO_DBM) * params["lo_ohm"] / (params["lo_ohm"] + SOURCE_OHM)


def follower_output(params, code, frequency):
    """Gain from the source EMF to the mixer input."""
    share = params["rin_ohm"] / (params["rin_ohm"] + SOURCE_OHM)
    return (share * lna_law(params, code) * pole_zero(params, frequency) * params["follower_gain"]
            * follower_share(params, frequency))


def conversion_gain_db(params, code):
    """Conversion gain of the model at RF_HZ, LO_HZ and PIN_DBM into the load."""
    mixer_in = emf_peak(PIN_DBM) * abs(follower_output(params, code, RF_HZ))
    switching = tanh_fundamental(lo_amplitude(params) / params["lo_knee_v"])
    mixer_out = params["mixer_gm_s"] * mixer_in * switching / 2 * abs(mixer_load(params, IF_HZ))
    half_load = LOAD_OHM / 2
    output = params["buffer_gain"] * mixer_out * half_load / (half_load + params["buffer_ohm"])
    return dbm(output, LOAD_OHM) - PIN_DBM


# Fits

def law_from_codes(low, high, code_low, code_high, rl_ohm):
    """g_m and R_f from the low-frequency LNA gain at two codes, with R_L' known."""
    if not 0 < low < high or code_low >= code_high or rl_ohm <= 0:
        raise BenchError(f"LNA gains {low} at code {code_low} and {high} at code {code_high} fit no gain law")
    gm = 15 * (high - low) / ((code_high - code_low) * rl_ohm)
    feedforward = code_low / 15 * gm - low / rl_ohm
    if feedforward <= 0:
        raise BenchError(f"LNA gains {low} at code {code_low} and {high} at code {code_high} show no feedforward")
    return gm, 1 / feedforward


def shape_terms(k2, k2a, b1, b2):
    """Gain, zero, pole and Q from the four terms of the squared form, with x in units of (10 GHz)^2, or None unless
    they make a real zero and a damped pole pair."""
    if k2 <= 0 or k2a <= 0 or b2 <= 0:
        return None
    pole = b2 ** -0.25
    inverse_q2 = b1 * pole ** 2 + 2
    if inverse_q2 <= 0:
        return None
    return float(math.sqrt(k2)), float(math.sqrt(k2 / k2a)) * 10e9, float(pole) * 10e9, float(inverse_q2 ** -0.5)


def scan_load_shape(frequency, magnitude):
    """The physical fit of least residual with the zero and the pole frequency on log grids over SCAN_HZ, and K^2
    and the damping term solved at each pair, or None. Both frequencies are scanned, because at ss_cold neither a
    zero nor a pole frequency held alone leaves physical values for the other terms."""
    power = np.asarray(magnitude, float) ** 2
    x = (np.asarray(frequency, float) / 10e9) ** 2
    count = round(math.log10(SCAN_HZ[1] / SCAN_HZ[0]) * SCAN_PER_DECADE) + 1
    grid = np.geomspace(*SCAN_HZ, count)
    a = (10e9 / grid) ** 2
    b2 = (10e9 / grid) ** 4

    # columns and target of each pair's system, indexed [zero, pole, point]
    gain_column = ((1 + a[:, None] * x) / power)[:, None, :]
    damping_column = -x
    target = (1 + b2[:, None] * x * x)[None, :, :]

    # two unknowns from their normal equations
    gg = np.sum(gain_column ** 2, axis=-1)
    gd = np.sum(gain_column * damping_column, axis=-1)
    dd = np.sum(damping_column ** 2)
    gt = np.sum(gain_column * target, axis=-1)
    dt = np.sum(damping_column * target, axis=-1)
    determinant = gg * dd - gd ** 2
    k2 = (gt * dd - gd * dt) / determinant
    b1 = (gg * dt - gd * gt) / determinant
    residual = np.sum((k2[..., None] * gain_column + b1[..., None] * damping_column - target) ** 2, axis=-1)

    physical = (k2 > 0) & (b1 / np.sqrt(b2) + 2 > 0) & np.isfinite(residual)
    if not np.any(physical):
        return None
    zero, pole = np.unravel_index(np.argmin(np.where(physical, residual, np.inf)), residual.shape)
    return shape_terms(k2[zero, pole], k2[zero, pole] * a[zero], b1[zero, pole], b2[pole])


def fit_load_shape(frequency, magnitude):
    """Gain, zero and pole pair of K |1 + s/wz| / |1 + s/(Q w0) + s^2/w0^2| through the magnitudes, in the least
    squares of their relative error. The squared form is linear in K^2, K^2/wz^2, (1/Q^2 - 2)/w0^2 and 1/w0^4.

    On a nearly flat response a zero and an underdamped pole pair trade places, and the free solution can hold a
    negative term. The best physical fit then lies on the edge of the physical region, where the scan finds it to
    within a grid step."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise BenchError(f"{frequency.size} frequencies for {magnitude.size} magnitudes of the LNA's response")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)):
        raise BenchError("the LNA's response holds a value that is not finite")
    power = magnitude ** 2
    if len(frequency) < 5 or np.any(power <= 0):
        raise BenchError("too few points, or a zero gain, for the load's poles and zero")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the LNA's response is not on rising frequencies")
    x = (frequency / 10e9) ** 2
    system = np.column_stack([np.ones_like(x), x, -x * power, -x * x * power]) / power[:, None]
    terms, *_ = np.linalg.lstsq(system, np.ones_like(x), rcond=None)
    shape = shape_terms(*terms) or scan_load_shape(frequency, magnitude)
    if shape is None:
        listed = ", ".join(f"{term:g}" for term in terms)
        raise BenchError(f"the LNA's response fits no pole pair with a zero (terms {listed})")
    return shape


def fit(lna, output, block, temperature):
    """Model parameters from the block runs.

    lna: {code: table} of the LNA runs with 1 V of EMF, for the codes in LAW_CODES
    output: table of the LNA output with 1 A in, at the last of LAW_CODES
    block: tables of the follower, mixer and buffer run (op, drive, follower, mixer, buffer, lo, tran)
    """
    for code in LAW_CODES:
        if code not in lna:
            raise BenchError(f"no LNA table at code {code}")
    for name in ("op", "drive", "follower", "mixer", "buffer", "lo", "tran"):
        if name not in block:
            raise BenchError(f"no {name} table of the follower, mixer and buffer run")
    params = {}
    low, high = LAW_CODES
    sweep = lna[high]

    # Input resistance that gives the model's input the base voltage of the transistors
    base = [abs(at(lna[code], differential(lna[code], "v(xlna.base_p)", "v(xlna.base_n)"), RF_HZ))
            for code in LAW_CODES]
    share = float(np.mean(base))
    params["rin_ohm"] = resistance_for(share)

    # Load shape from the LNA output at full code
    out = abs(differential(sweep, "v(lna_p)", "v(lna_n)"))
    chosen = (sweep["scale"] >= SHAPE_HZ[0] * 0.999) & (sweep["scale"] <= SHAPE_HZ[1] * 1.001)
    shape = fit_load_shape(sweep["scale"][chosen], out[chosen])
    params["lna_zero_hz"], params["lna_pole_hz"], params["lna_pole_q"] = shape[1:]

    # R_L' at the bottom of the band, then the law through two codes
    impedance = differential(output, "v(lna_p)", "v(lna_n)") / 2
    params["rl_ohm"] = float(at(output, impedance, BAND_HZ[0]).real)
    shape = abs(pole_zero(params, RF_HZ))
    gains = [abs(at(lna[code], differential(lna[code], "v(lna_p)", "v(lna_n)"), RF_HZ)) / (share * shape)
             for code in LAW_CODES]
    params["gm_s"], params["rf_ohm"] = law_from_codes(gains[0], gains[1], low, high, params["rl_ohm"])

    # Follower into the mixer input
    drive = block["drive"]
    voltage = differential(drive, "v(follower_p)", "v(follower_n)")[0]
    admittance = complex(differential(drive, "i(vsense_p)", "i(vsense_n)")[0] / voltage)
    if admittance.real <= 0 or admittance.imag < 0:
        raise BenchError(f"the mixer input admittance {admittance:.4g} S is not a resistor and a capacitor")
    params["mixer_in_ohm"] = 1 / admittance.real
    params["mixer_in_f"] = admittance.imag / (2 * math.pi * RF_HZ)
    both = complex(differential(block["follower"], "v(follower_p)", "v(follower_n)")[0] / 2)
    params["follower_ohm"] = (1 / (1 / both - admittance)).real
    if params["follower_ohm"] <= 0:
        raise BenchError(f"the follower output resistance {params['follower_ohm']:.4g} ohm is not positive")
    follower = differential(sweep, "v(follower_p)", "v(follower_n)") / differential(sweep, "v(lna_p)", "v(lna_n)")
    loaded = abs(at(sweep, follower, RF_HZ))
    params["follower_gain"] = loaded / abs(follower_share(params, RF_HZ))

    # LO termination that gives the pins their LO amplitude, and the switching pair's knee
    params["lo_ohm"] = resistance_for(abs(differential(block["lo"], "v(lo_p)", "v(lo_n)")[0]))
    params["lo_knee_v"] = 2 * BOLTZMANN_OVER_Q * (temperature + 273.15)

    # Mixer load and conversion
    mixer = complex(differential(block["mixer"], "v(mixer_p)", "v(mixer_n)")[0] / 2)
    load = 1 / mixer
    if load.real <= 0 or load.imag < 0:
        raise BenchError(f"the mixer load admittance {load:.4g} S is not a resistor and a capacitor")
    params["mixer_ohm"] = 1 / load.real
    params["mixer_f"] = load.imag / (2 * math.pi * IF_HZ)
    tran = block["tran"]
    times = tran["scale"]
    mixer_in = abs(tone(times, differential(tran, "v(follower_p)", "v(follower_n)"), RF_HZ, *WINDOW))
    mixer_out = abs(tone(times, differential(tran, "v(mixer_p)", "v(mixer_n)"), IF_HZ, *WINDOW))
    if_out = abs(tone(times, differential(tran, "v(if_p)", "v(if_n)"), IF_HZ, *WINDOW))
    if min(mixer_in, mixer_out, if_out) <= 0:
        raise BenchError("the mixer run shows no signal")
    switching = tanh_fundamental(lo_amplitude(params) / params["lo_knee_v"])
    params["mixer_gm_s"] = mixer_out / mixer_in * 2 / (switching * abs(mixer_load(params, IF_HZ)))

    # IF buffer into the load
    params["buffer_ohm"] = float((differential(block["buffer"], "v(if_p)", "v(if_n)")[0] / 2).real)
    if params["buffer_ohm"] <= 0:
        raise BenchError(f"the IF buffer output resistance {params['buffer_ohm']:.4g} ohm is not positive")
    half_load = LOAD_OHM / 2
    params["buffer_gain"] = if_out / mixer_out * (half_load + params["buffer_ohm"]) / half_load
    operating = block["op"]
    params["if_dc_v"] = float((operating["v(if_p)"][0] + operating["v(if_n)"][0]) / 2)

    for name in PARAMETERS:
        finite(params[name], name)
    return params


def band_error_db(params, lna, code):
    """Largest difference of the model's gain from the EMF to the mixer input against the transistors', over the
    band."""
    table = lna[code]
    chosen = (table["scale"] >= BAND_HZ[0] * 0.999) & (table["scale"] <= BAND_HZ[1] * 1.001)
    measured = abs(differential(table, "v(follower_p)", "v(follower_n)"))[chosen]
    model = abs(follower_output(params, code, table["scale"][chosen]))
    return float(np.max(abs(20 * np.log10(model / measured))))


# Runs

def model_card(params, corner):
    values = " ".join(f"{name}={params[name]:.6g}" for name in PARAMETERS)
    return f"* Pegrin model parameters fitted at {corner}\n.model pegrin_fitted pegrin {values}\n"


# An operating point that dynamic gmin stepping misses can still be found by true gmin or source stepping. Only when
# those fail too does ngspice fall back to a transient operating point, which can leave a loop in a wrong state.
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"unable to open|no such command|could not find|source stepping failed|transient op",
                        re.I | re.M)


def log_error(text):
    """The first line of an ngspice log that makes its results worthless, or None."""
    found = LOG_ERRORS.search(text)
    return found.group(0).strip() if found else None


def run_deck(folder, name, text, environment):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    found = log_error(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found or f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed on {deck} ({reason}); see {log}")


def gains_db(folder, title):
    gains = {}
    for code in CODES:
        gains[code] = finite(window_gain_db(read_table(folder / f"{title}_code{code}.txt", ["v(if_p)", "v(if_n)"]),
                                            PIN_DBM), f"{title} gain at code {code}")
    return gains


def largest_difference(model, channel):
    """The largest |model - transistors| over CODES, and its code."""
    for gains, what in ((model, "model"), (channel, "transistors")):
        missing = [code for code in CODES if code not in gains]
        if missing:
            raise BenchError(f"no {what} gain at codes {missing}")
        for code in CODES:
            finite(gains[code], f"{what} gain at code {code}")
    worst = max(CODES, key=lambda code: abs(model[code] - channel[code]))
    return abs(model[worst] - channel[worst]), worst


# Tables for the datasheet

BAND_POINTS = 51


def band_deck(files, osdi, dut, codes, vdd, points):
    """AC of the compiled model from 1 V of differential EMF to its mixer input node, at each code."""
    runs = []
    for code in codes:
        runs.append(f"""{decks.alter_code(code, vdd)}
ac lin {points} {BAND_HZ[0]:g} {BAND_HZ[1]:g}
let mixer_in = ndut#mixer_in
wrdata model_ac_code{code}.txt mixer_in""")
    return f"""Pegrin model bench, the model's LNA and follower at each code
{decks.includes(files)}

vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50
vlo_p lo_a_p 0 dc 0
vlo_n lo_a_n 0 dc 0
rlo_p lo_a_p lo_p 50
rlo_n lo_a_n lo_n 50

{decks.code_drivers(codes[0], vdd)}
vpd pd_a 0 0
rpd pd_a pd 100

rload if_p if_n 100
{dut}

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def write_gains(path, corner, model, channel):
    lines = [f"# generated by model/fit.py at {corner}: conversion gain at {RF_HZ / 1e9:g} GHz, {PIN_DBM:g} dBm in",
             "code,model_db,transistors_db"]
    lines += [f"{code},{model[code]:.4f},{channel[code]:.4f}" for code in CODES]
    path.write_text("\n".join(lines) + "\n")


def band_gains_db(folder, codes, reference_db):
    """The model's conversion gain over the band at each code. The LNA and follower come from the model's AC to its
    mixer input; the mixer and IF buffer add what the model's own transient gives on top of that AC at RF_HZ and the
    last code."""
    responses = {}
    for code in codes:
        table = read_table(folder / f"model_ac_code{code}.txt", ["mixer_in"])
        responses[code] = (table["scale"], abs(table["mixer_in"]))
    frequency, last = responses[codes[-1]]
    if np.any(last <= 0):
        raise BenchError("the model's AC shows no signal at its mixer input")
    offset = reference_db - 20 * math.log10(at({"scale": frequency}, last, RF_HZ))
    gains = {}
    for code in codes:
        scale, magnitude = responses[code]
        if len(scale) != len(frequency) or np.any(abs(scale - frequency) > 1e-6 * frequency):
            raise BenchError(f"the model's AC at code {code} ran at other frequencies")
        if np.any(magnitude <= 0):
            raise BenchError(f"the model's AC at code {code} shows no signal at its mixer input")
        gains[code] = finite(20 * np.log10(magnitude) + offset, f"model band gain at code {code}")
    return frequency, gains


def write_band(path, corner, frequency, gains):
    codes = sorted(gains)
    lines = [f"# generated by model/fit.py at {corner}: the compiled model's conversion gain in dB, {PIN_DBM:g} dBm in",
             " ".join(["rf_ghz"] + [f"code{code}" for code in codes])]
    for index, value in enumerate(frequency):
        lines.append(" ".join([f"{value / 1e9:.4f}"] + [f"{gains[code][index]:.4f}" for code in codes]))
    path.write_text("\n".join(lines) + "\n")


def required(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(required("SIGNOFF_DIR"))
    header = Path(required("SIGNOFF_HEADER"))
    netlist = Path(required("SIGNOFF_NETLIST"))
    corner = required("SIGNOFF_CORNER")
    vdd = float(required("SIGNOFF_VDD"))
    temperature = float(required("SIGNOFF_TEMP"))
    osdi = root / "build" / "model" / "pegrin.osdi"
    for path in (header, netlist, osdi):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    environment = dict(os.environ, ROOT=str(root))
    circuits = [root / "circuits" / name for name in ("coil.sp", "lna.sp")]
    host = root / "benches" / "host.sp"
    started = time.process_time()

    # LNA and follower
    files = [header, netlist, *circuits, host, root / "benches" / "lna_load.sp"]
    run_deck(folder, "lna", decks.lna_deck(files, LAW_CODES, vdd, *SHAPE_HZ, SWEEP_POINTS), environment)
    names = ["v(xlna.base_p)", "v(xlna.base_n)", "v(lna_p)", "v(lna_n)", "v(follower_p)", "v(follower_n)"]
    lna = {code: read_table(folder / f"lna_code{code}.txt", names) for code in LAW_CODES}
    output = read_table(folder / "lna_output.txt", ["v(lna_p)", "v(lna_n)"])
    operating = read_table(folder / "lna_op.txt", ["v(lna_p)", "v(lna_n)"])
    lna_dc = float((operating["v(lna_p)"][0] + operating["v(lna_n)"][0]) / 2)
    full = lna[LAW_CODES[-1]]
    drive = emf_peak(PIN_DBM) * abs(at(full, differential(full, "v(lna_p)", "v(lna_n)"), RF_HZ))
    source = float(at(output, differential(output, "v(lna_p)", "v(lna_n)") / 2, RF_HZ).real)

    # follower, mixer and IF buffer
    text = decks.block_deck([header, netlist, host], lna_dc, source, drive, RF_HZ, LO_HZ, emf_peak(LO_DBM), IF_HZ, STOP)
    run_deck(folder, "block", text, environment)
    block = {
        "op": read_table(folder / "block_op.txt", ["v(if_p)", "v(if_n)"]),
        "drive": read_table(folder / "block_drive.txt",
                            ["v(follower_p)", "v(follower_n)", "i(vsense_p)", "i(vsense_n)"]),
        "follower": read_table(folder / "block_follower.txt", ["v(follower_p)", "v(follower_n)"]),
        "mixer": read_table(folder / "block_mixer.txt", ["v(mixer_p)", "v(mixer_n)"]),
        "buffer": read_table(folder / "block_buffer.txt", ["v(if_p)", "v(if_n)"]),
        "lo": read_table(folder / "block_lo.txt", ["v(lo_p)", "v(lo_n)"]),
        "tran": read_table(folder / "block_tran.txt", ["v(follower_p)", "v(follower_n)", "v(mixer_p)", "v(mixer_n)",
                                                       "v(if_p)", "v(if_n)"]),
    }
    params = fit(lna, output, block, temperature)
    card = folder / "pegrin_fitted.sp"
    card.write_text(model_card(params, corner))

    # the model and the transistors at every code
    stimulus = dict(codes=list(CODES), vdd=vdd, rf_hz=RF_HZ, rf_peak=emf_peak(PIN_DBM), lo_hz=LO_HZ,
                    lo_peak=emf_peak(LO_DBM), stop=STOP)
    model_dut = "ndut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 pegrin_fitted"
    text = decks.conversion_deck("model", [header, host, card], model_dut, step=MODEL_STEP,
                                 control=f"pre_osdi {osdi}\n", **stimulus)
    run_deck(folder, "model", text, environment)
    channel_dut = "xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 pegrin"
    files = [header, netlist, *circuits, root / "circuits" / "pegrin.sp", host, root / "build" / "probes" / "channel_guesses.sp"]
    run_deck(folder, "channel", decks.conversion_deck("channel", files, channel_dut, **stimulus), environment)
    model = gains_db(folder, "model")
    channel = gains_db(folder, "channel")

    print(f"Conversion gain at {RF_HZ / 1e9:g} GHz, {PIN_DBM:g} dBm in, {corner}")
    print("code  transistors dB  model dB  difference dB")
    for code in CODES:
        print(f"{code:4d}  {channel[code]:14.3f}  {model[code]:8.3f}  {model[code] - channel[code]:13.3f}")
    error, worst = largest_difference(model, channel)
    print(f"largest difference at code {worst}")
    print(f"cg_error_db = {error:.4f}")
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    print(f"band_error_db = {finite(band_error_db(params, lna, LAW_CODES[-1]), 'band_error_db'):.4f}")
    print(f"cpu_s = {time.process_time() - started + sum(os.times()[2:4]):.1f}")

    # Tables for the datasheet, written after every figure is printed so that the bench's own CPU time stays as it
    # was. A failure here still fails the bench.
    write_gains(folder / "gains.csv", corner, model, channel)
    band_codes = list(range(16))
    text = band_deck([header, host, card], osdi, model_dut, band_codes, vdd, BAND_POINTS)
    run_deck(folder, "model_ac", text, environment)
    frequency, band = band_gains_db(folder, band_codes, model[band_codes[-1]])
    write_band(folder / "model_band.txt", corner, frequency, band)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
