"""Tests of the linearity sweep's measurement and parsing (python3 -m unittest)."""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import sweep  # noqa: E402
from fit import BenchError  # noqa: E402


def gain_table(name):
    data = np.loadtxt(CASES / name, skiprows=1)
    return list(data[:, 0]), list(data[:, 1])


class Compression(unittest.TestCase):
    # the same known answers as tests/linearity.tcl holds for benches/linearity.tcl
    def test_known_point(self):
        # the gain falls through 19 dB between -17 and -14 dBm, 0.6 of the way
        ip1db, op1db, index = sweep.compression(*gain_table("linearity_known.txt"))
        self.assertAlmostEqual(ip1db, -15.2, places=9)
        self.assertAlmostEqual(op1db, 3.8, places=9)
        self.assertEqual(index, 3)

    def test_reference_is_the_lowest_level(self):
        ip1db, op1db, _ = sweep.compression(*gain_table("linearity_expansion.txt"))
        self.assertAlmostEqual(ip1db, -15.2, places=9)
        self.assertAlmostEqual(op1db, 3.8, places=9)

    def test_point_a_third_of_the_way(self):
        # 19 dB lies a third of the way from 19.4 dB at -28 dBm to 18.2 dB at -26 dBm
        ip1db, op1db, index = sweep.compression(*gain_table("sweep_gains.txt"))
        self.assertAlmostEqual(ip1db, -28 + 2 / 3, places=9)
        self.assertAlmostEqual(op1db, -28 + 2 / 3 + 19.0, places=9)
        self.assertEqual(index, 3)

    def test_never_compresses(self):
        with self.assertRaisesRegex(BenchError, r"0\.900 dB.*never 1 dB"):
            sweep.compression(*gain_table("linearity_flat.txt"))
        with self.assertRaisesRegex(BenchError, r"0\.850 dB below the reference up to -24\.00 dBm"):
            sweep.compression(*gain_table("sweep_gains_flat.txt"))

    def test_levels_must_rise(self):
        with self.assertRaisesRegex(BenchError, "does not rise"):
            sweep.compression([-40, -20, -20, -14], [20, 19.9, 19.6, 18.6])

    def test_gain_missing(self):
        with self.assertRaisesRegex(BenchError, "3 input levels for 2 gains"):
            sweep.compression([-40, -20, -17], [20, 19.9])
        with self.assertRaisesRegex(BenchError, "not finite"):
            sweep.compression([-40, -20, -17], [20, float("nan"), 19.6])


class LevelGains(unittest.TestCase):
    def test_known_gains(self):
        # the IF carries each level of linearity_known.txt in its own window, over an 8 GHz tone
        inputs, gains = gain_table("linearity_known.txt")
        timing = {"t_first": 3e-9, "t_slot": 3e-9, "t_settle": 1e-9, "t_window": 2e-9, "if_hz": 1e9, "rload": 100.0}
        times = np.arange(0, 3e-9 + len(inputs) * 3e-9, 1e-12)
        level = np.clip(np.floor((times - 2e-9) / 3e-9).astype(int), 0, len(inputs) - 1)
        power = np.array(inputs)[level] + np.array(gains)[level]
        amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (power / 10))
        output = amplitude * np.sin(2 * math.pi * 1e9 * times) + 0.01 * np.cos(2 * math.pi * 8e9 * times)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.txt"
            rows = "\n".join(f"{t:.6e} {1.5 + v / 2:.9e} {1.5 - v / 2:.9e}" for t, v in zip(times, output))
            path.write_text(f"time v(if_p) v(if_n)\n{rows}\n")
            found = sweep.level_gains(path, inputs, timing)
        for value, expected in zip(found, gains):
            self.assertAlmostEqual(value, expected, delta=0.005)
        ip1db, op1db, _ = sweep.compression(inputs, found)
        self.assertAlmostEqual(ip1db, -15.2, delta=0.01)
        self.assertAlmostEqual(op1db, 3.8, delta=0.01)


class Levels(unittest.TestCase):
    def test_levels_and_timing(self):
        self.assertEqual(sweep.bench_levels(CASES / "sweep_run.sp"), [-40, -30, -28, -26, -24])
        timing = sweep.bench_timing(CASES / "sweep_run.sp")
        self.assertEqual((timing["t_first"], timing["t_window"], timing["rload"]), (3e-9, 2e-9, 100.0))

    def test_bench_deck(self):
        levels = sweep.bench_levels(sweep.BENCH_DECK)
        self.assertEqual(levels[:2], [-40, -26])
        self.assertEqual(set(np.diff(levels[1:])), {2.0})

    def test_extended(self):
        self.assertEqual(sweep.extended([-40, -30, -28, -26], -21), [-40, -30, -28, -26, -24, -22])
        self.assertEqual(sweep.extended([-40, -30, -28], -30), [-40, -30, -28])

    def edited(self, old, new):
        folder = Path(tempfile.mkdtemp(prefix="sweep_levels_"))
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "run.sp"
        text = (CASES / "sweep_run.sp").read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))
        return path

    def test_falling_level(self):
        with self.assertRaisesRegex(BenchError, "level -30 dBm does not rise"):
            sweep.bench_levels(self.edited("pin2_dbm=-28", "pin2_dbm=-30"))

    def test_level_missing(self):
        with self.assertRaisesRegex(BenchError, "sets no .param pin4_dbm"):
            sweep.bench_levels(self.edited("pin4_dbm=-24", ""))

    def test_level_not_a_number(self):
        with self.assertRaisesRegex(BenchError, "pin3_dbm = -2b is not a plain number"):
            sweep.bench_levels(self.edited("pin3_dbm=-26", "pin3_dbm=-2b"))

    def test_deck_steps_on_zero_crossings(self):
        timing = sweep.bench_timing(CASES / "sweep_run.sp")
        levels = [-40, -30, -28]
        text = sweep.level_deck([], "ndut", 7, [15, 3], 2.5, levels, timing, "run")
        total = 0.0
        for index, level in enumerate(levels):
            line = next(line for line in text.splitlines() if line.startswith(f"vlevel{index} "))
            words = line.rstrip(")").split("sin(")[1].split()
            total += float(words[1])
            self.assertAlmostEqual(total, fit.emf_peak(level) / 2, places=8)
            if index:
                delay = float(words[3])
                self.assertAlmostEqual(delay * 7e9, round(delay * 7e9), places=6)
                step = 3e-9 + index * 3e-9 - 1e-9
                self.assertTrue(step <= delay < step + 1 / 7e9)
        self.assertIn("wrdata run_code3.txt v(if_p) v(if_n)", text)
        self.assertIn("sin(0 0.447214 8e+09)", text)


class Printouts(unittest.TestCase):
    def test_figures(self):
        figures = sweep.read_figures(CASES / "sweep_post.txt")
        self.assertEqual(figures, {"gain_db": 20.497, "op1db_dbm": -0.803539, "ip1db_dbm": -20.3005,
                                   "vce_max_v": 1.65489})

    def test_garbled_figure(self):
        with self.assertRaisesRegex(BenchError, "op1db_dbm is '-0.80,3539', not a number"):
            sweep.read_figures(CASES / "sweep_post_garbled.txt")

    def test_missing_printout(self):
        with self.assertRaisesRegex(BenchError, "no printout"):
            sweep.read_figures(CASES / "sweep_none.txt")

    def run_folder(self, ghz=12, corner="tt", post="sweep_post.txt"):
        out = Path(tempfile.mkdtemp(prefix="sweep_runs_"))
        self.addCleanup(shutil.rmtree, out)
        folder = out / "spec" / "linearity" / f"{corner}_rf_ghz_{ghz}"
        folder.mkdir(parents=True)
        text = (CASES / "sweep_run.sp").read_text()
        (folder / "run.sp").write_text(text.replace("rf_ghz=12", f"rf_ghz={ghz}").replace("at tt,", f"at {corner},"))
        shutil.copy(CASES / post, folder / "post.log")
        return out

    def test_transistor_run(self):
        figures = sweep.transistor_figures(self.run_folder(), 12, [-40, -30, -28, -26, -24])
        self.assertEqual(figures["op1db_dbm"], -0.803539)
        self.assertEqual(figures["ip1db_dbm"], -20.3005)

    def test_run_missing_figure(self):
        with self.assertRaisesRegex(BenchError, "prints no ip1db_dbm"):
            sweep.transistor_figures(self.run_folder(post="sweep_post_short.txt"), 12, [-40, -30, -28, -26, -24])

    def test_run_at_another_frequency(self):
        with self.assertRaisesRegex(BenchError, "no linearity run at 12 GHz"):
            sweep.transistor_figures(self.run_folder(ghz=2), 12, [-40, -30, -28, -26, -24])

    def test_run_at_another_corner(self):
        with self.assertRaisesRegex(BenchError, "was not run at tt"):
            sweep.transistor_figures(self.run_folder(corner="ss_hot"), 12, [-40, -30, -28, -26, -24])

    def test_run_with_other_levels(self):
        with self.assertRaisesRegex(BenchError, "steps other levels"):
            sweep.transistor_figures(self.run_folder(), 12, [-40, -30, -28, -26, -22])

    def test_sim_with_a_missed_row(self):
        missed = sweep.sim_outcome("linearity", 1, (CASES / "sweep_sim.txt").read_text())
        self.assertEqual(len(missed), 1)
        self.assertTrue(missed[0].startswith("row op1db, missed"))

    def test_sim_with_a_failed_run(self):
        text = (CASES / "sweep_sim_failed.txt").read_text()
        for status in (0, 1):
            with self.assertRaisesRegex(BenchError, "failed: ngspice: timestep too small"):
                sweep.sim_outcome("linearity", status, text)

    def test_sim_other_exits(self):
        text = (CASES / "sweep_sim.txt").read_text()
        with self.assertRaisesRegex(BenchError, "exited with status 2"):
            sweep.sim_outcome("linearity", 2, text)
        clean = "\n".join(line for line in text.splitlines() if not line.startswith("row "))
        with self.assertRaisesRegex(BenchError, "exited with status 1"):
            sweep.sim_outcome("linearity", 1, clean)
        with self.assertRaisesRegex(BenchError, "printed no run at tt"):
            sweep.sim_outcome("model", 0, text)


class Card(unittest.TestCase):
    def test_card(self):
        name, params = sweep.read_card(CASES / "sweep_card.sp")
        self.assertEqual(name, "pegrin_fitted")
        self.assertEqual(list(params)[:2], ["rin_ohm", "gm_s"])
        self.assertEqual(params["lna_pole_hz"], "2.70546e+10")
        self.assertEqual(params["if_dc_v"], "1.46101")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "card.sp"
            sweep.write_card(path, name, params, 0.3121)
            again = sweep.read_card(path)
        self.assertEqual(again[1], {**params, "rf_knee_v": "0.3121"})

    def test_garbled_card(self):
        with self.assertRaisesRegex(BenchError, "mixer_gm_s is '0.02l7993', not a number"):
            sweep.read_card(CASES / "sweep_card_garbled.sp")

    def test_card_lacks_a_parameter(self):
        with self.assertRaisesRegex(BenchError, "lacks mixer_gm_s"):
            sweep.read_card(CASES / "sweep_card_short.sp")


class Agreement(unittest.TestCase):
    def test_both_signs(self):
        transistors = {"op1db_dbm": -0.8, "ip1db_dbm": -20.3}
        rows = [(2, {"op1db_dbm": 0.4, "ip1db_dbm": -20.5}, transistors),
                (7, {"op1db_dbm": -0.8, "ip1db_dbm": -19.4}, transistors),
                (12, {"op1db_dbm": -1.9, "ip1db_dbm": -21.5}, transistors)]
        found = sweep.disagreements(rows)
        self.assertEqual([(ghz, label) for ghz, label, _ in found], [(2, "OP1dB"), (12, "OP1dB"), (12, "IP1dB")])
        for (_, _, difference), expected in zip(found, (1.2, -1.1, -1.2)):
            self.assertAlmostEqual(difference, expected, places=9)


if __name__ == "__main__":
    unittest.main()
