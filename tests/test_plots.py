"""Tests of the reading and the worst figures of doc/plots.py (python3 -m unittest)."""

import atexit
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

TAU = 1e3 * 159.155e-15

# The raw files are made once per test run from tests/cases/plots_rc.sp, because waveforms are not committed
_RAW_FOLDER = []


def simulated(name):
    if not _RAW_FOLDER:
        folder = Path(tempfile.mkdtemp(prefix="pegrin_plots_"))
        atexit.register(shutil.rmtree, folder, True)
        shutil.copy(CASES / "plots_rc.sp", folder)
        done = subprocess.run(["ngspice", "-b", "plots_rc.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or not (folder / "plots_ac.raw").exists():
            raise RuntimeError(f"ngspice could not make the raw files: {done.stdout[-500:]}{done.stderr[-500:]}")
        _RAW_FOLDER.append(folder)
    return _RAW_FOLDER[0] / name


class Worst(unittest.TestCase):
    def test_min_row_takes_the_least_in_both_orders(self):
        values = [(12.5, "ss_hot rf_ghz=12"), (20.1, "tt rf_ghz=7")]
        for order in (values, values[::-1]):
            self.assertEqual(plots.worst(order, minimum=12), [(12.5, "ss_hot rf_ghz=12")])

    def test_max_row_takes_the_greatest_in_both_orders(self):
        values = [(-9.4, "tt"), (-7.3, "ss_cold")]
        for order in (values, values[::-1]):
            self.assertEqual(plots.worst(order, maximum=-7), [(-7.3, "ss_cold")])

    def test_values_past_the_limit(self):
        values = [(-6.0, "ff_hot"), (-6.5, "tt")]
        for order in (values, values[::-1]):
            self.assertEqual(plots.worst(order, maximum=-7), [(-6.0, "ff_hot")])
            self.assertEqual(plots.worst(order, minimum=-6.2), [(-6.5, "tt")])

    def test_both_limits_take_the_smaller_margin(self):
        values = [(1.0, "a"), (1.9, "b"), (0.3, "c")]
        for order in (values, values[::-1]):
            self.assertEqual(plots.worst(order, minimum=0.0, maximum=2.0), [(1.9, "b")])

    def test_reported_row_gives_its_range(self):
        values = [(-34.7, "tt sample 3"), (-25.8, "tt sample 2"), (-40.7, "tt sample 1")]
        for order in (values, values[::-1]):
            self.assertEqual(plots.worst(order), [(-40.7, "tt sample 1"), (-25.8, "tt sample 2")])

    def test_no_values(self):
        with self.assertRaises(plots.InputError):
            plots.worst([], minimum=0)


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        run = self.folder / "run"
        (run / "spec").mkdir(parents=True)
        shutil.copy(CASES / "plots_values.csv", run / "spec" / "values.csv")
        for bench, point in [("conversion", "tt_rf_ghz_2"), ("conversion", "ss_hot_rf_ghz_12"),
                             ("conversion", "ff_cold_rf_ghz_7"), ("conversion", "tt_rf_ghz_7_sample_1"),
                             ("conversion", "tt_rf_ghz_7_sample_2"), ("conversion", "tt_rf_ghz_7_sample_3")]:
            (run / "spec" / bench / point).mkdir(parents=True)
            shutil.copy(CASES / "plots_cells.spice", run / "spec" / bench / point / "cells.spice")
        for point in ("tt", "ss_cold", "ff_hot"):
            (run / "spec" / "lna" / point).mkdir(parents=True)
            (run / "spec" / "lna" / point / "cells.spice").write_text("* The cells of bench lna\n")
        self.run = run

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_rows_known(self):
        values = plots.read_values(self.run / "spec" / "values.csv")
        rows = plots.table_rows(self.run, values, plots.Config(plots.CHANNEL_CONFIG))
        self.assertEqual(rows, [
            ["``conversion_gain``", "min 12 dB", "16.25 dB", "ss_hot rf_ghz=12", "extracted core"],
            ["``s11``", "max -7 dB", "-8.2 dB", "ss_cold", "schematic"],
            ["``lo_leakage``", "reported (stretch)", "-40.7 to -25.8 dBm",
             "tt rf_ghz=7 sample 1 (lowest), tt rf_ghz=7 sample 2 (highest)", "extracted core"],
        ])

    def test_missing_cells_record(self):
        (self.run / "spec" / "lna" / "ss_cold" / "cells.spice").unlink()
        values = plots.read_values(self.run / "spec" / "values.csv")
        with self.assertRaisesRegex(plots.InputError, "ss_cold/cells.spice"):
            plots.table_rows(self.run, values, plots.Config(plots.CHANNEL_CONFIG))

    def test_row_of_no_configuration(self):
        path = self.run / "spec" / "values.csv"
        path.write_text(path.read_text() + "core_s11,tt,-9.0,dB,layout\n")
        with self.assertRaisesRegex(plots.InputError, "core_s11 is in no"):
            plots.table_rows(self.run, plots.read_values(path), plots.Config(plots.CHANNEL_CONFIG))

    def test_written_table_says_it_is_generated(self):
        path = self.folder / "rows.rst"
        plots.write_table(path, ["build/signoff/pegrin"], [["``s11``", "max -7 dB", "-8.2 dB", "ss_cold", "schematic"]])
        lines = path.read_text().splitlines()
        self.assertTrue(lines[0].startswith(".. Generated by doc/plots.py from build/signoff/pegrin."))
        self.assertIn("   * - ``s11``", lines)


class Values(unittest.TestCase):
    def test_known(self):
        values = plots.read_values(CASES / "plots_values.csv")
        self.assertEqual(len(values), 9)
        self.assertEqual(values[1]["where"], "ss_hot rf_ghz=12")
        self.assertEqual(values[1]["value"], 16.25)

    def test_garbled_value(self):
        with self.assertRaisesRegex(plots.InputError, "line 3: '20.2x8' is not a number"):
            plots.read_values(CASES / "plots_values_garbled.csv")

    def test_not_finite(self):
        with self.assertRaisesRegex(plots.InputError, "not finite"):
            plots.read_values(CASES / "plots_values_nan.csv")

    def test_missing_field(self):
        with self.assertRaisesRegex(plots.InputError, "4 fields"):
            plots.read_values(CASES / "plots_values_short.csv")

    def test_missing_and_empty(self):
        with self.assertRaisesRegex(plots.InputError, "no file"):
            plots.read_values(CASES / "plots_values_none.csv")
        with tempfile.NamedTemporaryFile("w", suffix=".csv") as empty:
            with self.assertRaisesRegex(plots.InputError, "is empty"):
                plots.read_values(empty.name)

    def test_where_and_its_folder(self):
        self.assertEqual(plots.parse_where("tt rf_ghz=7 sample 3"), ("tt", {"rf_ghz": "7"}, "3"))
        self.assertEqual(plots.parse_where("ss_hot temp=105 vdd=2.625"),
                         ("ss_hot", {"temp": "105", "vdd": "2.625"}, None))
        self.assertEqual(plots.point_folder("run", "lna", "tt rf_ghz=7.0 sample 2"),
                         Path("run/spec/lna/tt_rf_ghz_7.0_sample_2"))


class Tables(unittest.TestCase):
    def test_s11_known(self):
        table = plots.read_table(CASES / "plots_lna_code.txt", ["frequency", "s11_re", "s11_im"])
        np.testing.assert_allclose(plots.s11_db(table), [20 * math.log10(0.5), -20.0], atol=1e-9)

    def test_missing_table(self):
        with tempfile.TemporaryDirectory() as folder:
            for code in plots.CODES:
                if code != 9:
                    shutil.copy(CASES / "plots_lna_code.txt", Path(folder) / f"lna_code{code}.txt")
            with self.assertRaisesRegex(plots.InputError, "no file .*lna_code9.txt"):
                plots.lna_tables(Path(folder))

    def test_missing_column(self):
        with self.assertRaisesRegex(plots.InputError, "no column nf_band_db"):
            plots.read_table(CASES / "plots_lna_code.txt", ["nf_band_db"])

    def test_garbled_table(self):
        with self.assertRaisesRegex(plots.InputError, "columns"):
            plots.read_table(CASES / "model_cut.txt", [])
        with self.assertRaisesRegex(plots.InputError, "not a number|not finite"):
            plots.read_table(CASES / "model_garbled.txt", [])


class Raw(unittest.TestCase):
    def test_transient_known(self):
        raw = plots.read_raw(simulated("plots_tran.raw"))
        self.assertEqual(list(raw), ["time", "v(in)", "v(out)"])
        times = raw["time"]
        self.assertAlmostEqual(times[-1], 2e-9, delta=1e-15)
        self.assertAlmostEqual(np.interp(0.5e-9, times, raw["v(in)"]), 1.0, delta=1e-9)
        self.assertAlmostEqual(np.interp(1.5e-9, times, raw["v(in)"]), -0.5, delta=1e-9)
        # one time constant after the edge, and one after the fall of 1.5 V
        self.assertAlmostEqual(np.interp(TAU, times, raw["v(out)"]), 1 - math.exp(-1), delta=0.005)
        self.assertAlmostEqual(np.interp(1e-9 + TAU, times, raw["v(out)"]), 1 - 1.5 * (1 - math.exp(-1)),
                               delta=0.01)

    def test_ac_known(self):
        raw = plots.read_raw(simulated("plots_ac.raw"))
        np.testing.assert_allclose(raw["frequency"], [0.5e9, 1e9, 1.5e9])
        # 1 / (1 + j f / 1 GHz)
        expected = 1 / (1 + 1j * raw["frequency"] / 1e9)
        np.testing.assert_allclose(raw["v(out)"], expected, atol=1e-6)

    def test_cut_short(self):
        data = (simulated("plots_tran.raw")).read_bytes()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cut.raw"
            path.write_bytes(data[:-100])
            with self.assertRaisesRegex(plots.InputError, "cut short"):
                plots.read_raw(path)
            path.write_bytes(data + b"tail of something else")
            with self.assertRaisesRegex(plots.InputError, "start no other plot"):
                plots.read_raw(path)
            path.write_bytes(data.replace(b"Flags: real", b"Flags: wild"))
            with self.assertRaisesRegex(plots.InputError, "neither real nor complex"):
                plots.read_raw(path)
            path.write_bytes(data.replace(b"\t1\tv(in)", b"\t7\tv(in)"))
            with self.assertRaisesRegex(plots.InputError, "variable 1 reads"):
                plots.read_raw(path)
            path.write_bytes(data[:data.index(b"Binary:")])
            with self.assertRaisesRegex(plots.InputError, "header ends"):
                plots.read_raw(path)

    def test_missing(self):
        with self.assertRaisesRegex(plots.InputError, "no raw file"):
            plots.read_raw(CASES / "plots_none.raw")


class Wakeup(unittest.TestCase):
    def test_running_average_known(self):
        times = np.linspace(0, 4e-9, 4001)
        grid = np.array([1e-9, 2.5e-9, 4e-9])
        np.testing.assert_allclose(plots.running_average(times, times, 1e-9, grid), grid - 0.5e-9, atol=1e-18)
        wave = 0.3 + 0.2 * np.sin(2 * math.pi * 1e9 * times)
        np.testing.assert_allclose(plots.running_average(times, wave, 1e-9, grid), 0.3, atol=1e-6)

    def test_tails_normalised_to_their_end(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            shutil.copy(simulated("plots_tran.raw"), folder / "wakeup.raw")
            shutil.copy(CASES / "plots_wakeup.sp", folder / "run.sp")
            found = plots.wakeup_currents(folder, plots.read_tails(CASES / "plots_tails.txt"))
            self.assertEqual(list(found["curves"]), ["input", "output"])
            # the input holds 1 V over the first nanosecond and about -0.5 V over the last
            index = int(np.argmin(abs(found["time_ns"] - 1.0)))
            self.assertAlmostEqual(found["time_ns"][index], 1.0, places=9)
            self.assertAlmostEqual(found["curves"]["input"][index], -2.0, delta=0.01)
            self.assertAlmostEqual(found["curves"]["input"][-1], 1.0, delta=1e-12)

    def test_missing_node(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            shutil.copy(simulated("plots_tran.raw"), folder / "wakeup.raw")
            shutil.copy(CASES / "plots_wakeup.sp", folder / "run.sp")
            with self.assertRaisesRegex(plots.InputError, r"no vector v\(xdut.tail\)"):
                plots.wakeup_currents(folder, [("tail", "xdut.tail", "0")])


if __name__ == "__main__":
    unittest.main()
