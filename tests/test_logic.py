"""Tests of the logic bench's script: figures read from the simulator and the ring table it writes."""

import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "benches", "logic", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


class ReadFigure(unittest.TestCase):
    def test_known_value(self):
        text = "case: bad writes\nchecks = 366\nfailures = 3\nFATAL: 3 failures\n"
        self.assertEqual(run.read_figure(text, "failures"), 3)
        self.assertEqual(run.read_figure(text, "checks"), 366)

    def test_last_value_wins(self):
        self.assertEqual(run.read_figure("failures = 0\nfailures = 2\n", "failures"), 2)

    def test_other_names_ignored(self):
        text = "reset_checks = 392\nreset_unknown_outputs = 5\n"
        self.assertEqual(run.read_figure(text, "reset_unknown_outputs"), 5)
        with self.assertRaises(run.BenchError):
            run.read_figure(text, "checks")

    def test_missing(self):
        with self.assertRaises(run.BenchError):
            run.read_figure("", "failures")

    def test_garbled(self):
        for text in ("failures = three\n", "failures = 1.5\n", "failures =\n", "FAIL x: failures = 2 more\n"):
            with self.assertRaises(run.BenchError, msg=text):
                run.read_figure(text, "failures")


class Judge(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(run.judge("failures = 0\n", 0, "failures"), 0)

    def test_failing_run(self):
        self.assertEqual(run.judge("failures = 4\n", 1, "failures"), 4)

    def test_crash_after_a_clean_line(self):
        with self.assertRaises(run.BenchError):
            run.judge("failures = 0\n", 139, "failures")

    def test_failures_with_a_clean_exit(self):
        with self.assertRaises(run.BenchError):
            run.judge("failures = 2\n", 0, "failures")

    def test_negative(self):
        with self.assertRaises(run.BenchError):
            run.judge("failures = -1\n", 1, "failures")


class RingTable(unittest.TestCase):
    def test_mid_window(self):
        # At 0.50 VDD the ring runs at the bank's own frequency
        self.assertAlmostEqual(run.ring_hz(0, 0.9, 1.55e9, 3.8, 27, 1e-3), 1.55e9, delta=1e3)
        self.assertAlmostEqual(run.ring_hz(255, 0.9, 1.55e9, 3.8, 27, 1e-3), 1.55e9 / 4.8, delta=1e3)

    def test_gain(self):
        # Kv/f = 1/(vc + 0.51 VDD): 0.55 /V at mid-window
        step = 1e-3
        f = run.ring_hz(100, 0.9, 1.55e9, 3.8, 27, 0.0)
        slope = (run.ring_hz(100, 0.9 + step, 1.55e9, 3.8, 27, 0.0) - f) / step
        self.assertAlmostEqual(slope / f, 1.0 / (0.9 + 0.918), places=4)

    def test_slows_when_hot(self):
        cold = run.ring_hz(40, 0.9, 1.55e9, 3.8, -40, 1e-3)
        hot = run.ring_hz(40, 0.9, 1.55e9, 3.8, 125, 1e-3)
        self.assertAlmostEqual(cold / hot, 1.067 / 0.902, places=3)

    def test_clamp(self):
        top = run.ring_hz(0, 1.08, 1.55e9, 3.8, 27, 0.0)
        self.assertAlmostEqual(run.ring_hz(0, 1.8, 1.55e9, 3.8, 27, 0.0), 1.3 * top, delta=1e3)

    def test_table_rows(self):
        lines = run.oscillator_table(0.9e9, 0.5, [27], 0.0)
        self.assertEqual(len(lines), len(run.CODES) * len(run.VCS))
        fields = lines[0].split()
        self.assertEqual(fields[:4], ["osc", "27", "0", "0"])
        self.assertIn(255, run.CODES)
        self.assertIn(1.8, run.VCS)


if __name__ == "__main__":
    unittest.main()
