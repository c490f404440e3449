# Jitter estimate tests

import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
RING = CASES / "ring"
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import jitter  # noqa: E402
from model.__main__ import main  # noqa: E402
from model.params import ModelError, read_loop  # noqa: E402

# Values of tests/cases/model/ring/generate.py
POLE_HZ = 1e9
DIFFERENTIAL = 3e-23
COMMON = 8e-24
F0 = 4.5e9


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


def known_isf(coefficients, points=20):
    # ISF of the given cosine amplitudes (DC first) at evenly spaced phases
    phases = np.arange(points) / points
    gamma = sum(a * np.cos(2 * math.pi * k * phases) for k, a in enumerate(coefficients))
    return jitter.Isf(phases, gamma, np.zeros(points), 4e-18, 1 / F0, 0.0)


def pole(frequency):
    return 1 / (1 + (np.asarray(frequency) / POLE_HZ) ** 2)


class RingHarmonics(unittest.TestCase):
    def test_pole_closed_form(self):
        print("jitter: ring term on a one-pole stage spectrum against its closed form")
        c0, a1, a2, a3 = 2e13, 4e14, 1e14, 1.5e14
        isf = known_isf([c0, a1, a2, a3])
        self.assertEqual(jitter.harmonic_count(isf), 3)
        phases, spectra = jitter.read_stage(str(RING / "stage_pole.txt"), 3 * F0)
        frequency = jitter.band()
        ssb = jitter.ring_noise(isf, 4, phases, spectra, frequency)

        # Differential sees 2 a_k at odd k, common mode 2 c0 and 2 a_k at
        # even k; a cosine of amplitude b gives b^2 / 2 times the density
        harmonics = (2 * a1) ** 2 / 2 * DIFFERENTIAL * pole(F0) \
            + (2 * a3) ** 2 / 2 * DIFFERENTIAL * pole(3 * F0) \
            + (2 * a2) ** 2 / 2 * COMMON * pole(2 * F0)
        near = (2 * c0) ** 2 * COMMON
        exact = 4 / 2 * (harmonics + near * pole(frequency)) / (2 * math.pi * frequency) ** 2
        self.assertLess(np.max(np.abs(ssb / exact - 1)), 0.01)

        # Jitter from the closed-form integral
        low, high = jitter.BAND_LOW_HZ, jitter.BAND_HIGH_HZ
        flat = harmonics * (1 / low - 1 / high)
        shaped = near * (1 / low - 1 / high - (math.atan(high / POLE_HZ) - math.atan(low / POLE_HZ)) / POLE_HZ)
        rms = math.sqrt(2 * 4 / 2 * (flat + shaped) / (2 * math.pi) ** 2) / (2 * math.pi * F0)
        self.assertAlmostEqual(jitter.jitter_rms_s(frequency, ssb, F0) / rms, 1.0, delta=0.01)

    def test_levels_at_harmonics(self):
        print("jitter: the first harmonic takes the noise at f0, not at 300 MHz")
        isf = known_isf([0.0, 4e14])
        phases, spectra = jitter.read_stage(str(RING / "stage_pole.txt"), F0)
        ssb = jitter.ring_noise(isf, 4, phases, spectra, np.array([1e6]))
        at_f0 = 4 / 2 * (2 * 4e14) ** 2 / 2 * DIFFERENTIAL * pole(F0) / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(float(ssb[0]) / at_f0, 1.0, delta=0.01)

    def test_cyclostationary(self):
        print("jitter: noise amplitude over the cycle mixes the ISF's harmonics")
        a1, m = 4e14, 0.5
        isf = known_isf([0.0, a1], points=8)
        phases, spectra = jitter.read_stage(str(RING / "stage_cycle.txt"), F0)
        frequency = np.array([1e5, 1e6, 1e7])
        ssb = jitter.ring_noise(isf, 4, phases, spectra, frequency)

        # 2 a1 cos(x) times 1 + m cos(x) has DC a1 m, then a1 and a1 m / 2
        # (two-sided) at the first and second harmonic, the second taken at
        # f0 as the power beyond the last harmonic
        near = (a1 * m) ** 2 * DIFFERENTIAL * pole(frequency)
        beyond = 2 * (a1 ** 2 + (a1 * m / 2) ** 2) * DIFFERENTIAL * pole(F0)
        exact = 4 / 2 * (near + beyond) / (2 * math.pi * frequency) ** 2
        self.assertLess(np.max(np.abs(ssb / exact - 1)), 0.01)

    def test_short_spectrum_refused(self):
        print("jitter: a stage spectrum that stops short of the harmonics is refused")
        path = RING / "stage_short.txt"
        with self.assertRaisesRegex(ModelError, r"stage_short.txt: phase 0 ends at 1e\+10 Hz, "
                                                r"but the ring term needs the noise up to 1.35e\+10 Hz"):
            jitter.read_stage(str(path), 3 * F0)

    def test_garbled_spectrum_refused(self):
        print("jitter: a garbled stage spectrum is refused")
        with self.assertRaisesRegex(ModelError, r"stage_garbled.txt row 42 is not a number"):
            jitter.read_stage(str(RING / "stage_garbled.txt"), F0)

    def test_coarse_isf_refused(self):
        print("jitter: an ISF whose power lies beyond the kicks' resolution is refused")
        index = np.arange(20)
        phases = index * 0.6180339887 % 1
        order = np.argsort(phases)
        gamma = 1e14 * np.cos(2 * index ** 2)
        isf = jitter.Isf(phases[order], gamma[order], np.zeros(20), 4e-18, 1 / F0, 0.0)
        with self.assertRaisesRegex(ModelError, "beyond harmonic 10"):
            jitter.harmonic_count(isf)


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

    def test_common_mode_bias(self):
        print("jitter: the common-mode bias term scales with its own df/dI against the differential one")
        flat = "frequency_hz current_a2_per_hz\n" + "".join(
            f"{10 ** (3 + k / 10):.6g} 1e-22\n" for k in range(81))
        for name in ("bias.txt", "bias_alone.txt", "bias_common.txt"):
            (self.folder / name).write_text(flat)
        path = self.folder / "settings.txt"
        lines = [line for line in path.read_text().splitlines() if not line.startswith("dfdi_common_hz_per_a")]
        path.write_text("\n".join(lines + ["dfdi_common_hz_per_a = -1.5e14"]) + "\n")
        figures = jitter.figures(jitter.estimate(self.loop, str(self.folder)))
        self.assertAlmostEqual(figures["rj_bias_cm_ps"] / figures["rj_bias_ps"], 1.5e14 / self.loop.dfdi, delta=1e-6)
        self.assertEqual(figures["rj_pump2_ps"], 0.0)

        # Flat density through the loop's error transfer, by hand
        frequency = jitter.band()
        error, _ = jitter.error_transfers(self.loop, frequency)
        ssb = 1.5e14 ** 2 * 1e-22 / (2 * frequency ** 2) * error
        f0 = jitter.read_settings(str(path)).f0
        rms = math.sqrt(2 * np.trapezoid(ssb, frequency)) / (2 * math.pi * f0)
        self.assertAlmostEqual(figures["rj_bias_cm_ps"] / (rms * 1e12), 1.0, delta=1e-6)

    def test_missing_common_mode(self):
        print("jitter: a missing common-mode bias table or gain is refused")
        (self.folder / "bias_common.txt").unlink()
        with self.assertRaisesRegex(ModelError, "bias_common.txt: missing"):
            jitter.estimate(self.loop, str(self.folder))
        path = self.folder / "settings.txt"
        path.write_text("".join(line for line in path.read_text().splitlines(True)
                                if not line.startswith("dfdi_common")))
        with self.assertRaisesRegex(ModelError, "missing dfdi_common_hz_per_a"):
            jitter.estimate(self.loop, str(self.folder))

    def test_missing_setting(self):
        print("jitter: a settings file without the pushing is refused")
        path = self.folder / "settings.txt"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("pushing")))
        with self.assertRaisesRegex(ModelError, "missing pushing"):
            jitter.estimate(self.loop, str(self.folder))


if __name__ == "__main__":
    unittest.main()


class RingCommand(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "jitter", self.folder, dirs_exist_ok=True)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_command(self, *arguments):
        output = io.StringIO()
        errors = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = main(["ring", str(self.folder), *arguments])
        figures = {}
        for line in output.getvalue().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name] = float(value)
        return status, figures, errors.getvalue()

    def test_same_as_jitter(self):
        print("jitter: the ring command gives the jitter command's free-running ring at 1 MHz")
        status, figures, _ = self.run_command()
        self.assertEqual(status, 0)
        result = jitter.estimate(read_loop(CASES / "tt_n18.params"), str(self.folder))
        self.assertAlmostEqual(figures["ring_l_dbc_hz"], jitter.figures(result)["ring_free_l1mhz_dbc"], delta=1e-4)
        self.assertEqual(figures["ring_stages"], 4)

    def test_offset_slope(self):
        print("jitter: a decade further out gives 20 dB less on the white part")
        _, near, _ = self.run_command("--offset-hz", "1e6")
        _, far, _ = self.run_command("--offset-hz", "1e7")
        self.assertAlmostEqual(near["ring_l_dbc_hz"] - far["ring_l_dbc_hz"], 20.0, delta=0.5)

    def test_stages_option(self):
        print("jitter: twice the stages give 3 dB more")
        _, four, _ = self.run_command()
        _, eight, _ = self.run_command("--stages", "8")
        self.assertAlmostEqual(eight["ring_l_dbc_hz"] - four["ring_l_dbc_hz"], 10 * math.log10(2), delta=1e-3)

    def test_stages_missing(self):
        print("jitter: the ring command without a stage count is refused")
        (self.folder / "settings.txt").write_text("f0_hz = 4.5e9\n")
        status, _, errors = self.run_command()
        self.assertEqual(status, 1)
        self.assertRegex(errors, r"settings.txt: missing stages, and no --stages given")

    def test_short_stage_refused(self):
        print("jitter: the ring command refuses a stage table short of the harmonics")
        shutil.copy(RING / "stage_short.txt", self.folder / "stage.txt")
        status, _, errors = self.run_command()
        self.assertEqual(status, 1)
        self.assertEqual(len(errors.splitlines()), 1)
        self.assertRegex(errors, r"stage.txt: phase 0 ends at 1e\+10 Hz, but the ring term needs the noise up to")

    def test_offset_refused(self):
        print("jitter: an offset below the stage table is refused")
        status, _, errors = self.run_command("--offset-hz", "100")
        self.assertEqual(status, 1)
        self.assertRegex(errors, "below")
