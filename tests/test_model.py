"""Tests of the model bench's fit, its parsing, and the compiled Verilog-A model (python3 -m unittest)."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "pegrin.osdi"
sys.path.insert(0, str(ROOT / "model"))

import decks  # noqa: E402
import fit  # noqa: E402

KNOWN = {
    "rin_ohm": 97.0, "gm_s": 0.15, "rf_ohm": 440.0, "rl_ohm": 42.0, "lna_zero_hz": 18e9, "lna_pole_hz": 27e9,
    "lna_pole_q": 0.52, "follower_gain": 0.95, "follower_ohm": 17.0, "mixer_in_ohm": 1050.0, "mixer_in_f": 33e-15,
    "lo_ohm": 91.0, "lo_knee_v": 2 * fit.BOLTZMANN_OVER_Q * 300.15, "mixer_gm_s": 0.02, "mixer_ohm": 190.0,
    "mixer_f": 0.23e-12, "buffer_gain": 0.92, "buffer_ohm": 7.4, "if_dc_v": 1.46,
}


def pair(name, value):
    """p and n columns of a differential value."""
    return {f"v({name}_p)": value / 2, f"v({name}_n)": -value / 2}


def wave(times, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * times + phase)


def measured(params):
    """Block-run tables that a channel with exactly these parameters would give."""
    sweep = np.linspace(2e9, 20e9, 19)
    share = params["rin_ohm"] / (params["rin_ohm"] + fit.SOURCE_OHM)
    lna = {}
    for code in fit.LAW_CODES:
        out = share * fit.lna_law(params, code) * fit.pole_zero(params, sweep)
        follower = out * params["follower_gain"] * fit.follower_share(params, sweep)
        lna[code] = {"scale": sweep, **pair("xlna.base", share * np.exp(-0.3j) * np.ones(len(sweep))),
                     **pair("lna", out), **pair("follower", follower)}
    output = {"scale": sweep, **pair("lna", 2 * params["rl_ohm"] * np.ones(len(sweep), complex))}

    omega = 2 * math.pi * fit.RF_HZ
    admittance = 1 / params["mixer_in_ohm"] + 1j * omega * params["mixer_in_f"]
    drive = np.array([0.8 - 0.1j])
    follower = 2 / (1 / params["follower_ohm"] + admittance)
    mixer = 2 * fit.mixer_load(params, fit.IF_HZ)
    lo = params["lo_ohm"] / (params["lo_ohm"] + fit.SOURCE_OHM)

    times = np.arange(0, fit.STOP + 0.5e-12, 1e-12)
    amplitude = 0.026
    switching = fit.tanh_fundamental(fit.lo_amplitude(params) / params["lo_knee_v"])
    mixer_out = params["mixer_gm_s"] * amplitude * switching / 2 * abs(fit.mixer_load(params, fit.IF_HZ))
    half = fit.LOAD_OHM / 2
    if_out = params["buffer_gain"] * mixer_out * half / (half + params["buffer_ohm"])
    block = {
        "op": {"scale": np.array([0.0]), "v(if_p)": np.array([params["if_dc_v"] + 0.01]),
               "v(if_n)": np.array([params["if_dc_v"] - 0.01])},
        "drive": {"scale": np.array([fit.RF_HZ]), **pair("follower", drive), "i(vsense_p)": admittance * drive / 2,
                  "i(vsense_n)": -admittance * drive / 2},
        "follower": {"scale": np.array([fit.RF_HZ]), **pair("follower", np.array([follower]))},
        "mixer": {"scale": np.array([fit.IF_HZ]), **pair("mixer", np.array([mixer]))},
        "buffer": {"scale": np.array([fit.IF_HZ]), **pair("if", np.array([2 * params["buffer_ohm"] + 0j]))},
        "lo": {"scale": np.array([fit.LO_HZ]), **pair("lo", np.array([lo * np.exp(0.4j)]))},
        "tran": {"scale": times, **pair("follower", wave(times, amplitude, fit.RF_HZ)),
                 **pair("mixer", wave(times, mixer_out, fit.IF_HZ, 0.3)),
                 **pair("if", wave(times, if_out, fit.IF_HZ, 2.0))},
    }
    return lna, output, block


class Law(unittest.TestCase):
    def test_known_gm_and_rf(self):
        # (k/15 * 0.232 - 1/350) * 40 at codes 1 and 15
        low = (0.232 / 15 - 1 / 350) * 40
        high = (0.232 - 1 / 350) * 40
        gm, rf = fit.law_from_codes(low, high, 1, 15, 40.0)
        self.assertAlmostEqual(gm, 0.232, places=9)
        self.assertAlmostEqual(rf, 350.0, places=6)

    def test_other_codes_and_load(self):
        low = (4 / 15 * 0.12 - 1 / 500) * 60
        high = (12 / 15 * 0.12 - 1 / 500) * 60
        gm, rf = fit.law_from_codes(low, high, 4, 12, 60.0)
        self.assertAlmostEqual(gm, 0.12, places=9)
        self.assertAlmostEqual(rf, 500.0, places=6)

    def test_gains_in_the_wrong_order(self):
        with self.assertRaisesRegex(fit.BenchError, "fit no gain law"):
            fit.law_from_codes(6.0, 0.3, 1, 15, 40.0)

    def test_no_feedforward(self):
        with self.assertRaisesRegex(fit.BenchError, "no feedforward"):
            fit.law_from_codes(0.4, 6.0, 1, 15, 40.0)


class LoadShape(unittest.TestCase):
    def check(self, gain, zero, pole, q):
        frequency = np.linspace(2e9, 20e9, 19)
        params = {"lna_zero_hz": zero, "lna_pole_hz": pole, "lna_pole_q": q}
        magnitude = gain * abs(fit.pole_zero(params, frequency))
        found = fit.fit_load_shape(frequency, magnitude)
        for value, expected in zip(found, (gain, zero, pole, q)):
            self.assertAlmostEqual(value / expected, 1.0, places=6)

    def test_shunt_peaked(self):
        self.check(3.05, 18.3e9, 27.2e9, 0.51)

    def test_higher_q_lower_zero(self):
        self.check(1.7, 9e9, 22e9, 0.8)

    def test_real_poles(self):
        self.check(5.0, 25e9, 15e9, 0.3)

    def test_too_few_points(self):
        with self.assertRaisesRegex(fit.BenchError, "too few points"):
            fit.fit_load_shape([2e9, 7e9, 12e9], [1.0, 1.1, 1.0])

    # Listed miss: the fit now scans the zero and the pole pair when the free fit is not physical, and a falling
    # response fits with its zero at the top of the grid, so it is no longer refused. ss_hot's own LNA output falls
    # 0.6 dB over the span and must give a value.
    @unittest.expectedFailure
    def test_falling_response_has_no_zero(self):
        frequency = np.linspace(2e9, 20e9, 19)
        magnitude = 2 / np.sqrt(1 + (frequency / 10e9) ** 2)
        with self.assertRaisesRegex(fit.BenchError, "no pole pair with a zero"):
            fit.fit_load_shape(frequency, magnitude)

    def test_scan_on_its_grid(self):
        frequency = np.linspace(2e9, 20e9, 19)
        zero = fit.SCAN_HZ[0] * 10 ** (20 / fit.SCAN_PER_DECADE)
        pole = fit.SCAN_HZ[0] * 10 ** (30 / fit.SCAN_PER_DECADE)
        params = {"lna_zero_hz": zero, "lna_pole_hz": pole, "lna_pole_q": 0.8}
        found = fit.scan_load_shape(frequency, 3.0 * abs(fit.pole_zero(params, frequency)))
        for value, expected in zip(found, (3.0, zero, pole, 0.8)):
            self.assertAlmostEqual(value / expected, 1.0, places=6)

    def test_scan_between_grid_points(self):
        frequency = np.linspace(2e9, 20e9, 19)
        params = {"lna_zero_hz": 9e9, "lna_pole_hz": 22e9, "lna_pole_q": 0.8}
        gain, zero, pole, q = fit.scan_load_shape(frequency, 1.7 * abs(fit.pole_zero(params, frequency)))
        step = math.log(10) / fit.SCAN_PER_DECADE
        self.assertAlmostEqual(gain / 1.7, 1.0, delta=0.01)
        self.assertLess(abs(math.log(zero / 9e9)), step)
        self.assertLess(abs(math.log(pole / 22e9)), step)
        self.assertAlmostEqual(q / 0.8, 1.0, delta=0.1)

    def test_flat_responses_of_the_retuned_lna(self):
        # |v(lna_p) - v(lna_n)| at code 15 from the model bench, where the free fit holds a negative term
        corners = ["ss_cold", "ss_hot", "ff_cold"]
        table = fit.read_table(CASES / "model_shape.txt", corners)
        frequency = table["scale"]
        for corner in corners:
            found = fit.fit_load_shape(frequency, table[corner])
            self.assertEqual(found, fit.scan_load_shape(frequency, table[corner]), msg=corner)
            gain, zero, pole, q = found
            for value in found:
                self.assertTrue(math.isfinite(value) and value > 0, msg=corner)
            params = {"lna_zero_hz": zero, "lna_pole_hz": pole, "lna_pole_q": q}
            error = 20 * np.log10(gain * abs(fit.pole_zero(params, frequency)) / table[corner])
            self.assertLess(np.max(abs(error)), 0.05, msg=corner)

    def test_response_not_finite(self):
        frequency = np.linspace(2e9, 20e9, 19)
        magnitude = np.full(19, 3.5)
        magnitude[7] = float("nan")
        with self.assertRaisesRegex(fit.BenchError, "not finite"):
            fit.fit_load_shape(frequency, magnitude)

    def test_response_shorter_than_its_frequencies(self):
        with self.assertRaisesRegex(fit.BenchError, "19 frequencies for 18 magnitudes"):
            fit.fit_load_shape(np.linspace(2e9, 20e9, 19), np.full(18, 3.5))

    def test_frequencies_out_of_order(self):
        frequency = np.linspace(20e9, 2e9, 19)
        with self.assertRaisesRegex(fit.BenchError, "not on rising frequencies"):
            fit.fit_load_shape(frequency, 3.5 * np.ones(19))

    def test_steep_rise_fits_nothing(self):
        frequency = np.linspace(2e9, 20e9, 19)
        with self.assertRaisesRegex(fit.BenchError, "no pole pair with a zero"):
            fit.fit_load_shape(frequency, (frequency / 2e9) ** 2)


class Helpers(unittest.TestCase):
    def test_emf_and_dbm(self):
        self.assertAlmostEqual(fit.emf_peak(-40), math.sqrt(800e-7), places=12)
        self.assertAlmostEqual(fit.emf_peak(0), math.sqrt(0.8), places=12)
        self.assertAlmostEqual(fit.dbm(math.sqrt(0.2), 100), 0.0, places=9)
        self.assertAlmostEqual(fit.dbm(0.01, 50), -30.0, places=9)
        with self.assertRaisesRegex(fit.BenchError, "no signal"):
            fit.dbm(0.0, 100)

    def test_resistance_for_a_share(self):
        self.assertAlmostEqual(fit.resistance_for(0.5), 100.0)
        self.assertAlmostEqual(fit.resistance_for(0.25), 100 / 3)
        with self.assertRaisesRegex(fit.BenchError, "fits no resistance"):
            fit.resistance_for(1.2)

    def test_tanh_fundamental(self):
        # a hard switch gives 4/pi, a small drive the drive itself
        self.assertAlmostEqual(fit.tanh_fundamental(1e4), 4 / math.pi, places=3)
        self.assertAlmostEqual(fit.tanh_fundamental(1e-3), 1e-3, places=8)
        self.assertLess(fit.tanh_fundamental(2.0), fit.tanh_fundamental(8.0))


class Tone(unittest.TestCase):
    def uneven(self, stop, function):
        generator = np.random.default_rng(7)
        times = np.concatenate([[0.0], np.cumsum(2e-12 + 4e-12 * generator.random(int(stop / 3e-12)))])
        times = np.append(times[times < stop], stop)
        return times, function(times)

    def test_known_amplitude_and_phase(self):
        times, values = self.uneven(5e-9, lambda t: 0.5 + 0.3 * np.cos(2 * math.pi * 1e9 * t + 0.7)
                                    + 0.1 * np.cos(2 * math.pi * 8e9 * t))
        phasor = fit.tone(times, values, 1e9, 3e-9, 5e-9)
        self.assertAlmostEqual(abs(phasor), 0.3, delta=0.0015)
        self.assertAlmostEqual(np.angle(phasor), 0.7, delta=0.01)
        self.assertAlmostEqual(abs(fit.tone(times, values, 8e9, 3e-9, 5e-9)), 0.1, delta=0.0015)

    def test_sign_follows_the_signal(self):
        times, values = self.uneven(2e-9, lambda t: -0.2 * np.cos(2 * math.pi * 1e9 * t))
        self.assertAlmostEqual(fit.tone(times, values, 1e9, 0, 2e-9).real, -0.2, delta=0.001)

    def test_window_outside_the_run(self):
        times, values = self.uneven(4e-9, lambda t: np.cos(2 * math.pi * 1e9 * t))
        with self.assertRaisesRegex(fit.BenchError, "does not cover"):
            fit.tone(times, values, 1e9, 3e-9, 5e-9)

    def test_window_gain(self):
        # 0.2 V peak across 100 ohm is -6.99 dBm, so 33.01 dB over -40 dBm
        times = np.arange(0, 5e-9 + 0.5e-12, 1e-12)
        table = {"scale": times, **pair("if", wave(times, 0.2, fit.IF_HZ, 1.0) + wave(times, 0.05, 15e9))}
        expected = 10 * math.log10(0.04 / 200 / 1e-3) + 40
        self.assertAlmostEqual(fit.window_gain_db(table, -40.0), expected, delta=0.01)


class Tables(unittest.TestCase):
    def test_complex_columns(self):
        table = fit.read_table(CASES / "model_ac.txt", ["v(lna_p)", "v(lna_n)"])
        self.assertEqual(list(table["scale"]), [2e9, 7e9, 12e9])
        self.assertEqual(table["v(lna_p)"][1], 1.25 - 0.5j)
        value = fit.at(table, fit.differential(table, "v(lna_p)", "v(lna_n)"), 7e9)
        self.assertEqual(value, 2.5 - 1.0j)

    def test_real_columns(self):
        table = fit.read_table(CASES / "model_tran.txt", ["v(if_p)", "v(if_n)"])
        self.assertEqual(list(table["scale"]), [0.0, 1e-12, 2e-12])
        self.assertAlmostEqual(fit.differential(table, "v(if_p)", "v(if_n)")[2], 0.004, places=12)

    def test_frequency_not_in_the_sweep(self):
        table = fit.read_table(CASES / "model_ac.txt", ["v(lna_p)"])
        with self.assertRaisesRegex(fit.BenchError, "no point at 8e"):
            fit.at(table, table["v(lna_p)"], 8e9)

    def test_missing_file(self):
        with self.assertRaisesRegex(fit.BenchError, "no table"):
            fit.read_table(CASES / "model_none.txt", [])

    def test_missing_column(self):
        with self.assertRaisesRegex(fit.BenchError, r"has no column v\(follower_p\)"):
            fit.read_table(CASES / "model_ac.txt", ["v(follower_p)"])

    def test_garbled_value(self):
        with self.assertRaisesRegex(fit.BenchError, "not a number"):
            fit.read_table(CASES / "model_garbled.txt", ["v(if_p)"])

    def test_row_cut_short(self):
        with self.assertRaisesRegex(fit.BenchError, "has 2 columns, the header 3"):
            fit.read_table(CASES / "model_cut.txt", ["v(if_p)"])

    def test_not_finite(self):
        with self.assertRaisesRegex(fit.BenchError, "not finite"):
            fit.read_table(CASES / "model_nan.txt", ["v(if_p)"])

    def test_no_rows(self):
        with self.assertRaisesRegex(fit.BenchError, "no rows"):
            fit.read_table(CASES / "model_empty.txt", ["v(if_p)"])


class Fit(unittest.TestCase):
    def test_known_parameters(self):
        found = fit.fit(*measured(KNOWN), temperature=27.0)
        for name in fit.PARAMETERS:
            self.assertAlmostEqual(found[name] / KNOWN[name], 1.0, places=3, msg=name)
        for code in (1, 15):
            self.assertAlmostEqual(fit.conversion_gain_db(found, code), fit.conversion_gain_db(KNOWN, code), delta=0.01)

    def test_other_parameters(self):
        other = dict(KNOWN, gm_s=0.2, rf_ohm=350.0, rl_ohm=30.0, follower_ohm=9.0, mixer_ohm=300.0, buffer_ohm=12.0,
                     lo_ohm=110.0)
        found = fit.fit(*measured(other), temperature=27.0)
        for name in fit.PARAMETERS:
            self.assertAlmostEqual(found[name] / other[name], 1.0, places=3, msg=name)

    def test_missing_block_table(self):
        lna, output, block = measured(KNOWN)
        del block["buffer"]
        with self.assertRaisesRegex(fit.BenchError, "no buffer table"):
            fit.fit(lna, output, block, temperature=27.0)

    def test_inductive_mixer_input(self):
        lna, output, block = measured(KNOWN)
        drive = block["drive"]
        inductive = np.conj(drive["i(vsense_p)"] / drive["v(follower_p)"])
        drive["i(vsense_p)"] = inductive * drive["v(follower_p)"]
        drive["i(vsense_n)"] = -drive["i(vsense_p)"]
        with self.assertRaisesRegex(fit.BenchError, "not a resistor and a capacitor"):
            fit.fit(lna, output, block, temperature=27.0)

    def test_dead_mixer(self):
        lna, output, block = measured(KNOWN)
        block["tran"]["v(mixer_p)"] = 0 * block["tran"]["v(mixer_p)"]
        block["tran"]["v(mixer_n)"] = 0 * block["tran"]["v(mixer_n)"]
        with self.assertRaisesRegex(fit.BenchError, "no signal"):
            fit.fit(lna, output, block, temperature=27.0)


class Difference(unittest.TestCase):
    def gains(self, changes):
        base = {code: 10.0 + code for code in fit.CODES}
        return base, {**base, **changes}

    def test_worst_first_code(self):
        model, channel = self.gains({1: 11.6, 15: 25.3})
        error, worst = fit.largest_difference(model, channel)
        self.assertAlmostEqual(error, 0.6)
        self.assertEqual(worst, 1)

    def test_worst_last_code_and_sign(self):
        model, channel = self.gains({1: 11.3, 15: 24.2})
        error, worst = fit.largest_difference(model, channel)
        self.assertAlmostEqual(error, 0.8)
        self.assertEqual(worst, 15)

    def test_missing_code(self):
        model, channel = self.gains({})
        del channel[9]
        with self.assertRaisesRegex(fit.BenchError, r"no transistors gain at codes \[9\]"):
            fit.largest_difference(model, channel)

    def test_not_finite(self):
        model, channel = self.gains({4: float("nan")})
        with self.assertRaisesRegex(fit.BenchError, "not finite"):
            fit.largest_difference(model, channel)


class Decks(unittest.TestCase):
    def test_ngspice_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(fit.BenchError, "ngspice failed"):
                fit.run_deck(Path(folder), "failed", (CASES / "model_failed.sp").read_text(), dict(os.environ))

    def test_stalled_transient_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(fit.BenchError, "(?i)timestep too small"):
                fit.run_deck(Path(folder), "stalled", (CASES / "model_stalled.sp").read_text(), dict(os.environ))

    def test_operating_point_fallbacks(self):
        found_by_true_gmin = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                              "Note: True gmin stepping completed\nNo. of Data Rows : 344\n")
        self.assertIsNone(fit.log_error(found_by_true_gmin))
        transient_op = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                        "Warning: source stepping failed\nNote: Transient op started\n")
        self.assertEqual(fit.log_error(transient_op), "source stepping failed")
        self.assertEqual(fit.log_error("Note: Transient op started\n"), "Transient op")
        self.assertEqual(fit.log_error("Error: no such vector v(if_p)\n"), "Error")

    def test_code_pins(self):
        self.assertEqual(decks.code_levels(5, 2.5), [2.5, 0.0, 2.5, 0.0])
        self.assertEqual(decks.code_levels(8, 2.5), [0.0, 0.0, 0.0, 2.5])

    def test_bench_without_its_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)


class CompiledModel(unittest.TestCase):
    """The Verilog-A model as OpenVAF builds it, in ngspice."""

    def setUp(self):
        if not OSDI.is_file():
            self.fail(f"no {OSDI}; run make all first")
        self.folder = Path(tempfile.mkdtemp(prefix="pegrin_model_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.environment = dict(os.environ, ROOT=str(ROOT))

    def small_signal(self, params, code, frequencies):
        """|v(if) / EMF| of the model by AC, with the LO held at 1 V so that the mixer passes the input as it is."""
        card = self.folder / "card.sp"
        card.write_text(fit.model_card(params, "test"))
        levels = decks.code_levels(code, 2.5)
        runs = "\n".join(f"ac lin 1 {frequency:g} {frequency:g}\nwrdata ac{index}.txt v(if_p) v(if_n)"
                         for index, frequency in enumerate(frequencies))
        deck = f"""Model AC test
.include {card}
vcc vcc 0 2.5
{chr(10).join(f"vcode{bit} code{bit} 0 {level}" for bit, level in enumerate(levels))}
vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50
vlo lo_p 0 1
rload if_p if_n 100
ndut rf_p rf_n lo_p 0 if_p if_n code0 code1 code2 code3 0 0 vcc 0 pegrin_fitted
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""
        fit.run_deck(self.folder, "ac", deck, self.environment)
        gains = []
        for index in range(len(frequencies)):
            table = fit.read_table(self.folder / f"ac{index}.txt", ["v(if_p)", "v(if_n)"])
            gains.append(abs(fit.differential(table, "v(if_p)", "v(if_n)")[0]))
        return gains

    def test_feedforward_law_at_code_1(self):
        # (1/15 * 0.232 - 1/350) / (1/15 * 0.232) = 0.815
        params = dict(KNOWN, gm_s=0.232, rf_ohm=350.0)
        with_feedforward = self.small_signal(params, 1, [1e6, 7e9])
        without = self.small_signal(dict(params, rf_ohm=1e15), 1, [1e6, 7e9])
        for ratio in np.array(with_feedforward) / np.array(without):
            self.assertEqual(round(ratio, 3), 0.815)
            self.assertAlmostEqual(ratio, 1 - 15 / (0.232 * 350), places=6)

    def test_chain_against_the_equations(self):
        half = fit.LOAD_OHM / 2
        frequencies = [1e6, 2e9, 7e9, 12e9]
        for code in (1, 15):
            gains = self.small_signal(KNOWN, code, frequencies)
            for frequency, gain in zip(frequencies, gains):
                expected = abs(fit.follower_output(KNOWN, code, frequency) * KNOWN["mixer_gm_s"]
                               * math.tanh(1 / KNOWN["lo_knee_v"]) * fit.mixer_load(KNOWN, frequency)
                               * KNOWN["buffer_gain"] * half / (half + KNOWN["buffer_ohm"]))
                self.assertAlmostEqual(20 * math.log10(gain / expected), 0.0, delta=0.001,
                                       msg=f"code {code} at {frequency:g} Hz")

    def test_conversion_against_the_equations(self):
        card = self.folder / "card.sp"
        card.write_text(fit.model_card(KNOWN, "test"))
        header = self.folder / "header.sp"
        header.write_text(".param vdd=2.5\n.temp 27\n.option method=gear reltol=1e-4\n")
        dut = "ndut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 pegrin_fitted"
        deck = decks.conversion_deck("model", [header, ROOT / "benches" / "host.sp", card], dut, list(fit.CODES), 2.5,
                                     fit.RF_HZ, fit.emf_peak(fit.PIN_DBM), fit.LO_HZ, fit.emf_peak(fit.LO_DBM),
                                     fit.STOP, step=fit.MODEL_STEP, control=f"pre_osdi {OSDI}\n")
        fit.run_deck(self.folder, "model", deck, self.environment)
        gains = fit.gains_db(self.folder, "model")
        for code in fit.CODES:
            self.assertAlmostEqual(gains[code], fit.conversion_gain_db(KNOWN, code), delta=0.01, msg=f"code {code}")

    def knee_run(self, name, knee=None):
        """Peak mixer input and IF output of a 100 MHz tone at code 15 with the LO held at 1 V, so that the mixer
        passes the RF pair's current as it is."""
        card = self.folder / f"{name}_card.sp"
        text = fit.model_card(KNOWN, "test")
        card.write_text(text if knee is None else f"{text}+ rf_knee_v={knee:.9g}\n")
        frequency = 100e6
        emf = fit.emf_peak(-10.0)
        deck = f"""Model RF knee test
.include {card}
vcc vcc 0 2.5
vcode code 0 2.5
vrf_p rf_a_p 0 dc 0 sin(0 {emf / 2:g} {frequency:g})
vrf_n rf_a_n 0 dc 0 sin(0 {-emf / 2:g} {frequency:g})
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50
vlo lo_p 0 1
rload if_p if_n 100
ndut rf_p rf_n lo_p 0 if_p if_n code code code code 0 0 vcc 0 pegrin_fitted
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 2p
let mixer_in = ndut#mixer_in
wrdata {name}.txt v(if_p) v(if_n) mixer_in
.endc
.end
"""
        fit.run_deck(self.folder, name, deck, self.environment)
        table = fit.read_table(self.folder / f"{name}.txt", ["v(if_p)", "v(if_n)", "mixer_in"])
        output = fit.differential(table, "v(if_p)", "v(if_n)")
        return (abs(fit.tone(table["scale"], table["mixer_in"], frequency, 10e-9, 20e-9)),
                abs(fit.tone(table["scale"], output, frequency, 10e-9, 20e-9)) / emf)

    def test_rf_knee(self):
        # tanh(x cos) keeps a fundamental 1 dB below x at a peak drive x of 0.713 of the knee
        self.assertGreater(fit.tanh_fundamental(0.7125) / 0.7125, 10 ** (-1 / 20))
        self.assertLess(fit.tanh_fundamental(0.7135) / 0.7135, 10 ** (-1 / 20))

        # the default knee leaves the chain as linear as the equations
        drive, linear = self.knee_run("linear")
        half = fit.LOAD_OHM / 2
        expected = abs(fit.follower_output(KNOWN, 15, 100e6) * KNOWN["mixer_gm_s"] * fit.mixer_load(KNOWN, 100e6)
                       * KNOWN["buffer_gain"] * half / (half + KNOWN["buffer_ohm"]))
        self.assertAlmostEqual(20 * math.log10(linear / expected), 0.0, delta=0.001)

        compressed = self.knee_run("knee", drive / 0.713)[1]
        self.assertAlmostEqual(20 * math.log10(compressed / linear), -1.0, delta=0.005)

    def test_power_down_silences_the_output(self):
        card = self.folder / "card.sp"
        card.write_text(fit.model_card(KNOWN, "test"))
        deck = f"""Model power-down test
.include {card}
vcc vcc 0 2.5
vpd pd 0 2.5
vrf_p rf_a_p 0 dc 0 ac 0.5
vrf_n rf_a_n 0 dc 0 ac 0.5 180
rrf_p rf_a_p rf_p 50
rrf_n rf_a_n rf_n 50
vlo lo_p 0 1
rload if_p if_n 100
ndut rf_p rf_n lo_p 0 if_p if_n vcc vcc vcc vcc pd 0 vcc 0 pegrin_fitted
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
ac lin 1 7e9 7e9
wrdata pd.txt v(if_p) v(if_n)
.endc
.end
"""
        fit.run_deck(self.folder, "pd", deck, self.environment)
        table = fit.read_table(self.folder / "pd.txt", ["v(if_p)", "v(if_n)"])
        self.assertLess(abs(fit.differential(table, "v(if_p)", "v(if_n)")[0]), 1e-9)


if __name__ == "__main__":
    unittest.main()
