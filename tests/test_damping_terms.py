# Damping terms report tests

import importlib.util
import pathlib
import shutil
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "damping_terms" / "run"
SPEC = importlib.util.spec_from_file_location("damping_terms", ROOT / "scripts" / "damping_terms.py")
damping_terms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(damping_terms)


class DampingTermsTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.temporary.name)
        shutil.copytree(CASES, self.folder / "run")
        self.output = self.folder / "terms.md"

    def tearDown(self):
        self.temporary.cleanup()

    def report(self):
        status = damping_terms.main([str(self.output), "--run", "made-up run", str(self.folder / "run")])
        return status, self.output.read_text(encoding="utf-8") if self.output.exists() else ""

    def test_known_split(self):
        status, text = self.report()
        self.assertEqual(status, 0)
        self.assertIn("Highest over lowest damping, ss N = 10 over ff N = 10: 2.28", text)
        self.assertIn("| proportional step df/dI Icp2 | 0.889 |", text)
        self.assertIn("| filter capacitance c_f | 1.225 |", text)
        self.assertIn("| steering slope dK/dVd = gm_s / 2 Ib | 1.291 |", text)
        self.assertIn("| band slope df/dK | 1.225 |", text)
        self.assertIn("| first pump Icp1 | 1.323 |", text)
        self.assertIn("| tt | 18 | 5000 | 600 | 4.17 | 20.00 | 4.80 | 15.0 | 5.00 | 120.0 | 1.21 | 9.00 |", text)

    def test_garbled_figure_fails(self):
        log = self.folder / "run" / "ss" / "command.log"
        log.write_text(log.read_text(encoding="utf-8").replace("n10_zeta = 2.12132", "n10_zeta = 2.1x"), encoding="utf-8")
        status, _ = self.report()
        self.assertEqual(status, 1)
        self.assertFalse(self.output.exists())

    def test_missing_parameters_fail(self):
        (self.folder / "run" / "ff" / "model_n18.txt").unlink()
        status, _ = self.report()
        self.assertEqual(status, 1)

    def test_damping_that_disagrees_with_its_parameters_fails(self):
        log = self.folder / "run" / "tt" / "command.log"
        log.write_text(log.read_text(encoding="utf-8").replace("n18_zeta = 1.21244", "n18_zeta = 2.42488"), encoding="utf-8")
        status, _ = self.report()
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
