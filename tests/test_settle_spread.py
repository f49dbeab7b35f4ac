import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402

TREF = 20e-9


def edges(errors, cycles=30):
    """Reference edges and feedback edges displaced by the given errors over the last len(errors) cycles."""
    ref = 1e-9 + np.arange(cycles + 1) * TREF
    fb = ref - 250e-12
    fb[-(len(errors) + 1):-1] += np.asarray(errors)
    return ref, fb


def record(path, ref, fb, vdd=1.8, edge=50e-12):
    """A wrdata record of ref and fb as clocks with real edges, as the settling run writes it."""
    times = np.unique(np.concatenate([ref, ref + edge, ref + 10e-9, ref + 10e-9 + edge,
                                      fb, fb + edge, fb + 10e-9, fb + 10e-9 + edge, [0.0]]))

    def wave(rises):
        level = np.zeros_like(times)
        for rise in rises:
            level += np.interp(times, [rise, rise + edge, rise + 10e-9, rise + 10e-9 + edge], [0, vdd, vdd, 0],
                               left=0, right=0)
        return level

    with open(path, "w") as handle:
        handle.write("time v(ref) v(fb)\n")
        for row in zip(times, wave(ref), wave(fb)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def recorded_spread(path, vdd=1.8, cycles=20):
    columns = measure.read_columns(path, ["time", "v(ref)", "v(fb)"])
    ref = measure.rising_edges(columns["time"], columns["v(ref)"], vdd / 2)
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], vdd / 2)
    return measure.phase_spread(ref, fb, cycles)


class Spread(unittest.TestCase):
    def test_wobble_of_four_cycles(self):
        # 13.5 ps amplitude sampled every quarter period: +13.5, 0, -13.5, 0, so 27 ps peak to peak
        wobble = 13.5e-12 * np.sin(np.pi / 2 * (np.arange(20) + 1))
        ref, fb = edges(wobble)
        self.assertAlmostEqual(measure.phase_spread(ref, fb), 27e-12, delta=1e-16)

    def test_ramp(self):
        ref, fb = edges(np.arange(20) * 0.5e-12)
        self.assertAlmostEqual(measure.phase_spread(ref, fb), 9.5e-12, delta=1e-16)

    def test_static_lead_alone_is_no_spread(self):
        ref, fb = edges(np.zeros(20))
        self.assertAlmostEqual(measure.phase_spread(ref, fb), 0.0, delta=1e-16)

    def test_high_and_low_in_either_order(self):
        first = np.zeros(20)
        first[3], first[12] = 6e-12, -2e-12
        second = np.zeros(20)
        second[3], second[12] = -2e-12, 6e-12
        for errors in (first, second):
            ref, fb = edges(errors)
            self.assertAlmostEqual(measure.phase_spread(ref, fb), 8e-12, delta=1e-16)

    def test_only_the_last_cycles_count(self):
        ref, fb = edges(np.zeros(20))
        fb[-22] += 40e-12
        self.assertAlmostEqual(measure.phase_spread(ref, fb), 0.0, delta=1e-16)
        self.assertAlmostEqual(measure.phase_spread(ref, fb, cycles=21), 40e-12, delta=1e-16)

    def test_lost_feedback_edge_fails(self):
        ref, fb = edges(np.zeros(20))
        with self.assertRaises(measure.MeasureError):
            measure.phase_spread(ref, np.delete(fb, len(fb) - 6))

    def test_short_run_fails(self):
        ref, fb = edges(np.zeros(5), cycles=10)
        with self.assertRaises(measure.MeasureError):
            measure.phase_spread(ref, fb)

    def test_no_feedback_fails(self):
        ref, _ = edges(np.zeros(20))
        with self.assertRaises(measure.MeasureError):
            measure.phase_spread(ref, np.array([]))

    def test_not_finite_fails(self):
        ref, fb = edges(np.zeros(20))
        fb[-3] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.phase_spread(ref, fb)


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "settle.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_recorded_wobble(self):
        wobble = 13.5e-12 * np.sin(np.pi / 2 * (np.arange(20) + 1))
        record(self.path, *edges(wobble))
        self.assertAlmostEqual(recorded_spread(self.path), 27e-12, delta=1e-15)

    def test_missing_record_fails(self):
        with self.assertRaises(OSError):
            recorded_spread(self.path)

    def test_record_without_feedback_fails(self):
        record(self.path, *edges(np.zeros(20)))
        with open(self.path) as handle:
            lines = handle.readlines()
        with open(self.path, "w") as handle:
            handle.write("time v(ref)\n")
            handle.writelines(" ".join(line.split()[:2]) + "\n" for line in lines[1:])
        with self.assertRaises(measure.MeasureError):
            recorded_spread(self.path)

    def test_garbled_record_fails(self):
        record(self.path, *edges(np.zeros(20)))
        with open(self.path) as handle:
            lines = handle.readlines()
        lines[len(lines) // 2] = "1.2e-07 1.8 garbled\n"
        with open(self.path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(measure.MeasureError):
            recorded_spread(self.path)

    def test_truncated_record_fails(self):
        ref, fb = edges(np.zeros(20))
        record(self.path, ref, fb)
        with open(self.path) as handle:
            lines = handle.readlines()
        with open(self.path, "w") as handle:
            handle.writelines(lines[:len(lines) // 2])
        with self.assertRaises(measure.MeasureError):
            recorded_spread(self.path)


if __name__ == "__main__":
    unittest.main()
