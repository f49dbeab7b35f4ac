import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import lock_plot  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "lock_plot.py")

# the record's reference rises at 10 ps (the reset edge) and at 15, 35, 55 and 75 ns with 50 ps edges, and fb
# rises 2 ns late, 1 ns late, 0.5 ns early and on time
REF_EDGES = np.array([15.025, 35.025, 55.025, 75.025]) * 1e-9
ERRORS = np.array([2000.0, 1000.0, -500.0, 0.0]) * 1e-12


class CyclePhase(unittest.TestCase):
    def test_known_errors(self):
        columns = lock_plot.read_record(os.path.join(CASES, "lock_plot_settle.txt"))
        ref, errors = lock_plot.cycle_phase(columns)
        np.testing.assert_allclose(ref, REF_EDGES, atol=0.1e-12)
        np.testing.assert_allclose(errors, ERRORS, atol=0.1e-12)

    def test_threshold_follows_the_supply(self):
        columns = lock_plot.read_record(os.path.join(CASES, "lock_plot_settle.txt"))
        for name in ("v(ref)", "v(fb)"):
            columns[name] = columns[name] * 1.71 / 1.8
        ref, errors = lock_plot.cycle_phase(columns)
        np.testing.assert_allclose(ref, REF_EDGES, atol=0.1e-12)
        np.testing.assert_allclose(errors, ERRORS, atol=0.1e-12)

    def test_flat_reference_fails(self):
        columns = lock_plot.read_record(os.path.join(CASES, "lock_plot_settle.txt"))
        columns["v(ref)"] = np.zeros_like(columns["v(ref)"])
        with self.assertRaises(measure.MeasureError):
            lock_plot.cycle_phase(columns)


class Record(unittest.TestCase):
    def test_missing_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            lock_plot.read_record(os.path.join(CASES, "lock_plot_absent.txt"))

    def test_record_without_fb_fails(self):
        with self.assertRaises(measure.MeasureError):
            lock_plot.read_record(os.path.join(CASES, "lock_plot_no_fb.txt"))

    def test_script_exits_with_an_error_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            picture = os.path.join(folder, "lock.png")
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "settle.txt"), "--out", picture],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no such record", result.stderr)
            self.assertFalse(os.path.exists(picture))


if __name__ == "__main__":
    unittest.main()
