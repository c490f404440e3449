# Jitter estimate tests

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import jitter  # noqa: E402
from model.params import ModelError, read_loop  # noqa: E402


def synthetic_ring(gamma, charge=4e-18, kicks=20, spacing=2, period=222e-12, drift=2e-4):
    # Crossings of a ring whose half period settles slowly, with alternating
    # kicks spread over one cycle and a phase shift from the given ISF
    kick_times = 5e-9 + 4.37 * period + np.arange(kicks) * (spacing + 1 / kicks) * period
    charges = charge * np.where(np.arange(kicks) % 2, -1.0, 1.0)
    crossings = []
    shift = 0.0
    k = 0
    n = 0
    time = 5e-9
    while time < kick_times[-1] + 3 * period:
        half = period / 2 * (1 + drift * math.exp(-(time - 5e-9) / 3e-9))
        time += half
        n += 1
        while k < kicks and kick_times[k] < time:
            phase = ((kick_times[k] - (time - half)) / period + (0.5 if n % 2 else 0.0)) % 1.0
            shift -= gamma(phase) * charges[k] * period / (2 * math.pi)
            k += 1
        crossings.append((time + shift, 1.0 if n % 2 else -1.0))
    return np.array(crossings), np.column_stack([kick_times, charges])


class Integration(unittest.TestCase):
    def test_single_pole_plateau(self):
        print("jitter: single-pole plateau against its closed form")
        level = 1e-10
        corner = 1e6
        frequency = jitter.band()
        ssb = level / (1 + (frequency / corner) ** 2)
        exact = math.sqrt(2 * level * corner * (math.atan(jitter.BAND_HIGH_HZ / corner)
                                                 - math.atan(jitter.BAND_LOW_HZ / corner))) / (2 * math.pi * 4.5e9)
        self.assertAlmostEqual(jitter.jitter_rms_s(frequency, ssb, 4.5e9) / exact, 1.0, delta=1e-3)

    def test_flat_profile(self):
        print("jitter: flat profile over the band")
        frequency = jitter.band()
        ssb = np.full_like(frequency, 1e-12)
        exact = math.sqrt(2 * 1e-12 * (jitter.BAND_HIGH_HZ - jitter.BAND_LOW_HZ)) / (2 * math.pi * 4.5e9)
        self.assertAlmostEqual(jitter.jitter_rms_s(frequency, ssb, 4.5e9) / exact, 1.0, delta=1e-3)


class Sensitivity(unittest.TestCase):
    def test_fit_recovers_isf(self):
        print("jitter: ISF fit on a synthetic ring with settling drift")
        gamma = lambda x: 4e14 * math.cos(2 * math.pi * x) + 2e13
        crossings, kicks = synthetic_ring(gamma)
        isf = jitter.fit_isf(crossings, kicks)
        expected = np.array([gamma(x) for x in isf.phases])
        self.assertLess(np.max(np.abs(isf.gamma - expected)), 0.02 * 4e14)
        dc = jitter.cycle_mean(isf.phases, isf.gamma)
        self.assertAlmostEqual(dc / 2e13, 1.0, delta=0.1)

    def test_unequal_kicks_refused(self):
        print("jitter: kicks of unequal charge are refused")
        crossings, kicks = synthetic_ring(lambda x: 1e14)
        kicks[3, 1] *= 2
        with self.assertRaises(ModelError):
            jitter.fit_isf(crossings, kicks)


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "jitter", self.folder, dirs_exist_ok=True)
        self.loop = read_loop(CASES / "tt_n18.params")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_case_estimate(self):
        print("jitter: estimate on the example tables")
        result = jitter.estimate(self.loop, str(self.folder))
        figures = jitter.figures(result)
        total = math.sqrt(sum(figures[f"rj_{name}_ps"] ** 2 for name in jitter.SOURCES))
        self.assertAlmostEqual(figures["rj_ps"] / total, 1.0, delta=1e-9)
        self.assertGreater(figures["sj_pp_ps"], 0)

    def test_missing_table(self):
        print("jitter: a missing noise table is refused")
        (self.folder / "bias.txt").unlink()
        with self.assertRaisesRegex(ModelError, "bias.txt: missing"):
            jitter.estimate(self.loop, str(self.folder))

    def test_empty_table(self):
        print("jitter: an empty noise table is refused")
        (self.folder / "stage.txt").write_text("# nothing\n")
        with self.assertRaisesRegex(ModelError, "empty"):
            jitter.estimate(self.loop, str(self.folder))

    def test_garbled_table(self):
        print("jitter: a garbled noise table is refused")
        path = self.folder / "pump1_on.txt"
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(ModelError, "not a number"):
            jitter.estimate(self.loop, str(self.folder))

    def test_short_row(self):
        print("jitter: a row with a missing field is refused")
        path = self.folder / "div2.txt"
        path.write_text(path.read_text() + "1e11\n")
        with self.assertRaisesRegex(ModelError, "fields"):
            jitter.estimate(self.loop, str(self.folder))

    def test_missing_setting(self):
        print("jitter: a settings file without the pushing is refused")
        path = self.folder / "settings.txt"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("pushing")))
        with self.assertRaisesRegex(ModelError, "missing pushing"):
            jitter.estimate(self.loop, str(self.folder))


if __name__ == "__main__":
    unittest.main()
