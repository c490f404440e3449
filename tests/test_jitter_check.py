# Transient jitter check tests

import importlib.util
import math
import pathlib
import re
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "jitter_check"
SPEC = importlib.util.spec_from_file_location("jitter_check", ROOT / "scripts" / "jitter_check.py")
jitter_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter_check)

F0 = 4.5e9
SETTLE = 4e-9


def level_dbc_hz(diffusion, offset=1e6):
    return 10 * math.log10(F0 ** 2 * diffusion / offset ** 2)


def random_walk_ring(diffusion, periods, seed, bounded=0.5):
    # Rises of a ring whose periods carry white noise of variance c T, a
    # repeating ten-period load pattern, slow settling, and a crossing error
    # that does not accumulate
    generator = np.random.default_rng(seed)
    period = 1 / F0
    sigma = math.sqrt(diffusion * period)
    index = np.arange(periods)
    lengths = (period + generator.normal(0, sigma, periods)
               + 0.4e-12 * np.sin(2 * math.pi * index / 10) + 0.2e-12 * (index % 10 == 3)
               + 1.5e-12 * np.exp(-index / 60)
               + np.diff(generator.normal(0, bounded * sigma, periods + 1)))
    return SETTLE + 1e-12 + np.concatenate([[0.0], np.cumsum(lengths)])


def tone_ring(level, periods, seed, offset=1e6):
    # Rises of sin(2 pi f0 t + phi) where phi is a sum of tones whose one-sided
    # spectrum is S_phi(f) = 2 L(f), with L(f) = level (offset / f)^2, the
    # textbook definition; no diffusion constant enters
    generator = np.random.default_rng(seed)
    duration = periods / F0
    spacing = 1 / duration
    tones = np.arange(1, periods // 2) * spacing
    spectrum = 2 * level * (offset / tones) ** 2
    amplitudes = np.sqrt(2 * spectrum * spacing)
    angles = generator.uniform(0, 2 * math.pi, tones.size)
    phase = lambda t: np.cos(2 * math.pi * np.outer(t, tones) + angles) @ amplitudes
    index = np.arange(periods + 1)
    times = index / F0
    for _ in range(8):
        times = (index - phase(times) / (2 * math.pi)) / F0
    pattern = 0.3e-12 * np.cos(2 * math.pi * (index % 10) / 10)
    return SETTLE + 1e-12 + times + pattern + 2e-12 * np.exp(-index / 80)


def write_crossings(path, rises):
    falls = (rises[:-1] + rises[1:]) / 2
    rows = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# synthetic crossings\ntime_s edge\n")
        for time, edge in rows:
            handle.write(f"{time:.15g} {edge}\n")


class VarianceGrowth(unittest.TestCase):
    def test_random_walk_gives_its_level(self):
        print("jitter check: a random walk of known c gives its L(1 MHz) within 1 dB")
        diffusion = 2e-14
        for seed in (1, 2):
            result = jitter_check.variance_growth(random_walk_ring(diffusion, 3000, seed))
            measured = jitter_check.phase_noise_dbc_hz(result["diffusion_s"], result["f0_hz"])
            self.assertAlmostEqual(measured, level_dbc_hz(diffusion), delta=1.0)
            self.assertAlmostEqual(result["f0_hz"] / F0, 1.0, delta=1e-3)

    def test_twice_the_diffusion_is_3_db_up(self):
        print("jitter check: twice the diffusion reads about 3 dB higher")
        low = jitter_check.variance_growth(random_walk_ring(1e-14, 3000, 7))
        high = jitter_check.variance_growth(random_walk_ring(2e-14, 3000, 7))
        step = 10 * math.log10(high["diffusion_s"] / low["diffusion_s"])
        self.assertAlmostEqual(step, 3.01, delta=0.5)

    def test_tones_check_the_factor(self):
        print("jitter check: a phase built from S_phi = 2 L gives L(1 MHz) within 1 dB")
        level = 10 ** (-64 / 10)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "crossings.txt"
            write_crossings(path, tone_ring(level, 1200, 3))
            result = jitter_check.measure(str(path), SETTLE)
        self.assertGreaterEqual(result["periods"], 1100)
        self.assertAlmostEqual(result["l_dbc_hz"], -64.0, delta=1.0)

    def test_pattern_alone_shows_no_growth(self):
        print("jitter check: a ring with a pattern and settling but no noise reads far below the noise")
        rises = random_walk_ring(1e-30, 400, 4, bounded=0.0)
        result = jitter_check.variance_growth(rises)
        self.assertLess(abs(result["diffusion_s"]), 1e-20)

    def test_no_growth_has_no_level(self):
        print("jitter check: a deviation that does not grow has no L")
        with self.assertRaisesRegex(jitter_check.CheckError, "does not grow"):
            jitter_check.phase_noise_dbc_hz(-1e-20, F0)

    def test_missing_crossing_fails(self):
        print("jitter check: a lost crossing fails")
        rises = random_walk_ring(2e-14, 300, 5)
        with self.assertRaisesRegex(jitter_check.CheckError, "missing or extra"):
            jitter_check.variance_growth(np.delete(rises, 150))


class CrossingFiles(unittest.TestCase):
    def test_too_few_crossings_fail(self):
        print("jitter check: a file with 40 periods fails")
        with self.assertRaisesRegex(jitter_check.CheckError, r"few_crossings.txt: 40 rising crossings .* at least 101"):
            jitter_check.measure(str(CASES / "few_crossings.txt"), SETTLE - 1e-12)

    def test_missing_file_fails(self):
        print("jitter check: a missing file fails")
        with self.assertRaisesRegex(jitter_check.CheckError, "no_such_crossings.txt: missing"):
            jitter_check.measure(str(CASES / "no_such_crossings.txt"), SETTLE)

    def test_garbled_file_fails(self):
        print("jitter check: a garbled row fails with its line")
        with self.assertRaisesRegex(jitter_check.CheckError, "garbled_crossings.txt line 15: 3 fields"):
            jitter_check.measure(str(CASES / "garbled_crossings.txt"), SETTLE)

    def test_unpaired_edges_fail(self):
        print("jitter check: two rises in a row fail")
        with self.assertRaisesRegex(jitter_check.CheckError, "do not alternate"):
            jitter_check.measure(str(CASES / "unpaired_crossings.txt"), SETTLE)

    def test_wrong_header_fails(self):
        print("jitter check: a stage table is not a crossing file")
        with self.assertRaisesRegex(jitter_check.CheckError, "header"):
            jitter_check.measure(str(CASES / "stage.txt"), SETTLE)


class Noise(unittest.TestCase):
    def test_phase_average(self):
        print("jitter check: stage densities are averaged over the phases")
        densities = jitter_check.stage_density(str(CASES / "stage.txt"), 4.5e9)
        self.assertAlmostEqual(densities["differential"] / 3e-23, 1.0, delta=1e-9)
        self.assertAlmostEqual(densities["common"] / 0.75e-23, 1.0, delta=1e-9)

    def test_frequency_outside_sweep_fails(self):
        print("jitter check: a frequency outside the sweep fails")
        with self.assertRaisesRegex(jitter_check.CheckError, "outside the sweep"):
            jitter_check.stage_density(str(CASES / "stage.txt"), 2e10)

    def test_flat_stage(self):
        print("jitter check: the flat stage table keeps the sweep and carries the injected levels")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "stage.txt"
            jitter_check.write_flat_stage(str(CASES / "stage.txt"), str(path), 2e-23, 5e-24)
            phases, frequency, table = jitter_check.read_stage(str(path))
        self.assertEqual(list(phases), [0, 0.25, 0.5, 0.75])
        self.assertEqual(list(frequency), [1e3, 1e6, 1e9, 4.5e9, 1e10])
        self.assertTrue(np.all(table[:, 2] == 2e-23) and np.all(table[:, 3] == 5e-24))

    def test_flat_stage_rolls_off_with_the_samples(self):
        print("jitter check: the injected table falls by sinc^4 of frequency times spacing")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "stage.txt"
            jitter_check.write_flat_stage(str(CASES / "stage.txt"), str(path), 2e-23, 5e-24, 50e-12)
            _, frequency, table = jitter_check.read_stage(str(path))
        rows = table[table[:, 0] == 0]
        self.assertAlmostEqual(rows[0, 2] / 2e-23, 1.0, delta=1e-9)
        # 1e10 Hz times 50 ps is half the sample rate, where sinc is 2 / pi
        self.assertAlmostEqual(rows[-1, 2] / 2e-23, (2 / math.pi) ** 4, delta=1e-9)
        self.assertAlmostEqual(rows[-1, 3] / 5e-24, (2 / math.pi) ** 4, delta=1e-9)

    def test_sources_carry_the_density(self):
        print("jitter check: PWL sources carry the density, direction and independence asked for")
        spacing = 4e-12
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sources.spice"
            jitter_check.write_sources(str(path), 11, 2e-23, 8e-24, spacing, 20e-9)
            text = path.read_text()
        sources = {}
        for block in re.findall(r"^(inoise_\w+ \S+ \S+) pwl\(\n(.*?)\n\+ \)", text, re.M | re.S):
            numbers = np.array(" ".join(line[2:] for line in block[1].splitlines()).split(), dtype=float)
            sources[block[0]] = numbers[1::2]
            self.assertTrue(np.allclose(np.diff(numbers[0::2]), spacing))
        self.assertEqual(len(sources), 12)
        across = sources["inoise_d0 ph0n ph0p"]
        plus = sources["inoise_p0 0 ph0p"]
        self.assertTrue(np.array_equal(plus, sources["inoise_n0 0 ph0n"]))
        self.assertAlmostEqual(2 * np.var(across) * spacing / 2e-23, 1.0, delta=0.05)
        self.assertAlmostEqual(2 * np.var(plus) * spacing / 8e-24, 1.0, delta=0.05)
        self.assertLess(abs(np.corrcoef(across, sources["inoise_d1 ph1n ph1p"])[0, 1]), 0.05)
        self.assertLess(abs(np.corrcoef(across, plus)[0, 1]), 0.05)

    def test_sources_spectrum_is_the_table(self):
        print("jitter check: the PWL sources' spectrum is the flat table with its sinc^4 roll-off")
        spacing = 4e-12
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sources.spice"
            jitter_check.write_sources(str(path), 3, 2e-23, 0.0, spacing, 200e-9)
            text = path.read_text()
        block = re.search(r"^inoise_d0 ph0n ph0p pwl\(\n(.*?)\n\+ \)", text, re.M | re.S).group(1)
        values = np.array(" ".join(line[2:] for line in block.splitlines()).split(), dtype=float)[1::2]

        # The waveform ngspice follows, on a grid eight times finer, then
        # its one-sided density averaged over blocks of 4096 points
        fine = spacing / 8
        wave = np.interp(np.arange(0, (values.size - 1) * spacing, fine), np.arange(values.size) * spacing, values)
        blocks = wave[: wave.size // 4096 * 4096].reshape(-1, 4096)
        density = 2 * fine / 4096 * np.mean(np.abs(np.fft.rfft(blocks, axis=1)) ** 2, axis=0)
        frequency = np.fft.rfftfreq(4096, fine)
        for low, high in ((5e9, 2e10), (1.15e11, 1.35e11)):
            band = (frequency >= low) & (frequency <= high)
            table = np.mean(jitter_check.injected(2e-23, frequency[band], spacing))
            self.assertAlmostEqual(np.mean(density[band]) / table, 1.0, delta=0.1)

    def test_sources_are_seeded(self):
        print("jitter check: one seed gives one set of sources")
        with tempfile.TemporaryDirectory() as folder:
            texts = []
            for name, seed in (("a", 5), ("b", 5), ("c", 6)):
                path = pathlib.Path(folder) / name
                jitter_check.write_sources(str(path), seed, 2e-23, 8e-24, 4e-12, 1e-9)
                texts.append(path.read_text())
        self.assertEqual(texts[0], texts[1])
        self.assertNotEqual(texts[0], texts[2])


def results_text(**changes):
    values = {
        "corner": "ss", "commit": "0123abc", "seeds": "1 2", "target_hz": "4.5e9", "settle_s": "4e-9",
        "band": "7", "vd_v": "0.0446", "search_failed": "0", "density_hz": "4.5e9",
        "differential_a2_per_hz": "1.74e-23", "common_a2_per_hz": "7.47e-24", "model": "ok",
        "model_l_dbc_hz": "-66.0", "model_harmonics": "6", "step_s": "1.11e-12", "spacing_s": "3.97e-12",
        "periods_floor": "301", "f0_hz_floor": "4.5e9", "diffusion_s_floor": "-1e-21", "cpu_s_floor": "900",
        "periods_seed1": "301", "diffusion_s_seed1": "1.2e-14", "l_dbc_hz_seed1": "-66.3", "cpu_s_seed1": "950",
        "spread_db_seed1": "0.7", "f0_hz_seed1": "4.501e9",
        "periods_seed2": "301", "diffusion_s_seed2": "1.3e-14", "l_dbc_hz_seed2": "-65.9", "cpu_s_seed2": "960",
        "spread_db_seed2": "0.6", "f0_hz_seed2": "4.502e9",
    }
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


class Report(unittest.TestCase):
    def write(self, **changes):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        (pathlib.Path(folder.name) / "results.txt").write_text(results_text(**changes))
        out = pathlib.Path(folder.name) / "page.md"
        jitter_check.write_report(folder.name, str(out))
        return out.read_text()

    def test_page_carries_the_figures(self):
        print("jitter check: the page carries both seeds, the floor, the model and the difference")
        page = self.write()
        self.assertIn("Generated by `make jitter-check`", page.splitlines()[2])
        for text in ("| Transient, seed 1 | 301 | -66.3 | 0.7 |", "| Transient, seed 2 | 301 | -65.9 | 0.6 |",
                     "| Transient, sources at zero | 301 | no growth |", "| Model, same injected noise | | -66.0 |",
                     "commit 0123abc", "-0.1 dB from the model (6 harmonics of the impulse sensitivity), within"):
            self.assertIn(text, page)

    def test_page_reports_disagreement(self):
        print("jitter check: a difference beyond 1 dB is stated")
        page = self.write(model_l_dbc_hz="-68.0")
        self.assertIn("+1.9 dB from the model (6 harmonics of the impulse sensitivity), outside", page)

    def test_page_reports_failed_model(self):
        print("jitter check: a failed model figure is shown as failed")
        page = self.write(model="model ring failed", model_l_dbc_hz=None)
        self.assertIn("| Model, same injected noise | | failed |", page)
        self.assertIn("could not be computed (model ring failed)", page)

    def test_missing_figure_fails(self):
        print("jitter check: a results file without a seed's figure fails")
        with self.assertRaisesRegex(jitter_check.CheckError, "no l_dbc_hz_seed2"):
            self.write(l_dbc_hz_seed2=None)


if __name__ == "__main__":
    unittest.main()
