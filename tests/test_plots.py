# Datasheet plot script tests

import contextlib
import importlib.util
import io
import pathlib
import shutil
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

TT_POWERS = {"vco": 7000.0, "pump2": 400.0, "pump1": 30.0, "lpf": 600.0, "pfd": 40.0, "div2": 300.0,
             "tspc_div": 60.0, "outbuf": 570.0}


class RunCopy:
    # A copy of the made-up sign-off run that a test may change

    def __enter__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.spec = pathlib.Path(self.temporary.name) / "spec"
        shutil.copytree(CASES / "run" / "spec", self.spec)
        return self

    def __exit__(self, *error):
        self.temporary.cleanup()

    def edit(self, relative, old, new):
        path = self.spec / relative
        text = path.read_text()
        if old not in text:
            raise AssertionError(f"{relative} has no '{old}'")
        path.write_text(text.replace(old, new))


def quiet(action, *arguments):
    with contextlib.redirect_stdout(io.StringIO()):
        return action(*arguments)


class TuningTest(unittest.TestCase):
    def test_known_curves(self):
        print("tuning: every band's points at tt and ss")
        curves = plots.tuning_curves(CASES / "run" / "spec" / "vco" / "tt" / "command.log")
        self.assertEqual(sorted(curves), list(range(8)))
        self.assertEqual(curves[3], [(-0.12, 2.0), (0.0, 3.2), (0.12, 4.4)])
        slow = plots.tuning_curves(CASES / "run" / "spec" / "vco" / "ss" / "command.log")
        self.assertEqual(slow[7], [(-0.12, 3.4), (0.0, 4.6), (0.12, 5.8)])

    def test_missing_band_fails(self):
        print("tuning: a corner without band 5 fails")
        with RunCopy() as run:
            path = run.spec / "vco" / "ff" / "command.log"
            lines = [line for line in path.read_text().splitlines() if not line.startswith("vco band 5 ")]
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(plots.PlotError, "no point of band 5"):
                plots.tuning_curves(path)
            with self.assertRaisesRegex(plots.PlotError, "no point of band 5"):
                quiet(plots.plot_tuning, run.spec, run.spec, "test")

    def test_missing_point_fails(self):
        print("tuning: a band whose control voltages differ from the others fails")
        with RunCopy() as run:
            run.edit("vco/ss/command.log", "vco band 2 vd +0.120 V", "vco band 2 vd +0.100 V")
            with self.assertRaisesRegex(plots.PlotError, "band 2 has control voltages"):
                plots.tuning_curves(run.spec / "vco" / "ss" / "command.log")

    def test_missing_corner_fails(self):
        print("tuning: a missing corner's log fails")
        with RunCopy() as run:
            shutil.rmtree(run.spec / "vco" / "ff")
            with self.assertRaisesRegex(plots.PlotError, "missing .*ff/command.log"):
                quiet(plots.plot_tuning, run.spec, run.spec, "test")

    def test_labels_kept_apart(self):
        print("tuning: band labels moved apart about their mean, in order")
        placed = plots.spread_labels([1.01, 5.0, 1.0], 0.1)
        self.assertAlmostEqual(placed[2], 0.955)
        self.assertAlmostEqual(placed[0], 1.055)
        self.assertEqual(placed[1], 5.0)


class PowerTest(unittest.TestCase):
    def test_known_powers(self):
        print("power: each block's figure and the supply's at tt, N = 18")
        powers, total = plots.block_powers(CASES / "run" / "spec" / "loop" / "tt_ndiv_18" / "command.log")
        self.assertEqual(powers, TT_POWERS)
        self.assertEqual(total, 9.0)

    def test_runs_in_order(self):
        print("power: tt at N = 18 first, a run without power figures left out")
        runs = quiet(plots.loop_runs, CASES / "run" / "spec")
        self.assertEqual([label for label, _, _ in runs], ["tt, N = 18", "ff, N = 18"])
        self.assertEqual(runs[1][1]["vco"], 9500.0)
        self.assertEqual(runs[1][2], 12.0)

    def test_partial_powers_fail(self):
        print("power: a run with some block figures missing fails")
        with RunCopy() as run:
            run.edit("loop/ff_ndiv_18/command.log", "power_div2_uw = 400\n", "")
            with self.assertRaisesRegex(plots.PlotError, "no power figure of div2"):
                quiet(plots.loop_runs, run.spec)

    def test_garbled_figure_fails(self):
        print("power: a figure that is not a finite number fails")
        for value in ("4O0", "nan", "inf"):
            with self.subTest(value=value), RunCopy() as run:
                run.edit("loop/tt_ndiv_18/command.log", "power_pump2_uw = 400", f"power_pump2_uw = {value}")
                with self.assertRaisesRegex(plots.PlotError, "power_pump2_uw"):
                    quiet(plots.loop_runs, run.spec)

    def test_no_supply_power_fails(self):
        print("power: block figures without power_mw fail")
        with RunCopy() as run:
            run.edit("loop/ff_ndiv_18/command.log", "power_mw = 12.0\n", "")
            with self.assertRaisesRegex(plots.PlotError, "no power_mw"):
                quiet(plots.loop_runs, run.spec)

    def test_typical_run_required(self):
        print("power: no tt run at N = 18, or one without power figures, fails")
        with RunCopy() as run:
            shutil.rmtree(run.spec / "loop" / "tt_ndiv_18")
            with self.assertRaisesRegex(plots.PlotError, "no loop run at tt, N = 18"):
                quiet(plots.loop_runs, run.spec)
        with RunCopy() as run:
            path = run.spec / "loop" / "tt_ndiv_18" / "command.log"
            path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                    if not line.startswith("power_")))
            with self.assertRaisesRegex(plots.PlotError, "tt_ndiv_18/command.log: no power figures"):
                quiet(plots.loop_runs, run.spec)

    def test_strange_folder_fails(self):
        print("power: a loop folder that names no corner and N fails")
        with RunCopy() as run:
            (run.spec / "loop" / "typical").mkdir()
            with self.assertRaisesRegex(plots.PlotError, "not a loop run folder"):
                quiet(plots.loop_runs, run.spec)


class WholeTest(unittest.TestCase):
    def test_three_plots(self):
        print("plots: the made-up run gives the three plots")
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder)
            quiet(plots.main, [str(CASES / "run" / "spec"), folder, "test run"])
            for name in ("tuning.png", "lock_tt_n18.png", "power_by_block.png"):
                self.assertGreater((out / name).stat().st_size, 1000, name)

    def test_short_lock_run_fails(self):
        print("plots: a lock run shorter than the window fails")
        with RunCopy() as run:
            path = run.spec / "loop" / "tt_ndiv_18" / "loop_offsets.txt"
            path.write_text("\n".join(path.read_text().splitlines()[:12]) + "\n")
            with self.assertRaises(SystemExit) as raised:
                quiet(plots.main, [str(run.spec), str(run.spec), "test run"])
            self.assertIn("fewer than the 20-cycle window", str(raised.exception))


if __name__ == "__main__":
    unittest.main()
