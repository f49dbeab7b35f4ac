import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import zero_step  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402


class Spread(unittest.TestCase):
    def test_known_ramp(self):
        errors = -300e-12 + 0.5e-12 * np.arange(24)
        spread, drift = zero_step.phase_spread(errors)
        self.assertAlmostEqual(spread, 11.5e-12, delta=1e-15)
        self.assertAlmostEqual(drift, 11.5e-12, delta=1e-15)

    def test_peak_in_both_orders(self):
        # a bump up then down and a dip then up: the spread is the same, the drift keeps its sign
        for errors, drift in (([-300e-12, -290e-12, -304e-12, -302e-12], -2e-12),
                              ([-302e-12, -304e-12, -290e-12, -300e-12], 2e-12)):
            spread, found = zero_step.phase_spread(errors)
            self.assertAlmostEqual(spread, 14e-12, delta=1e-15)
            self.assertAlmostEqual(found, drift, delta=1e-15)

    def test_flat_record(self):
        self.assertEqual(zero_step.phase_spread([-250e-12] * 24), (0.0, 0.0))

    def test_garbled_records_fail(self):
        for errors in ([], [-300e-12], [-300e-12, float("nan"), -301e-12], [[1e-12, 2e-12], [3e-12, 4e-12]]):
            with self.assertRaises(measure.MeasureError):
                zero_step.phase_spread(errors)


class NextStart(unittest.TestCase):
    ERRORS = [-250e-12, -262e-12, -270e-12]
    VCAP = [0.9100, 0.9104, 0.9110]

    def test_starts_where_the_run_went(self):
        lead, vc, first = zero_step.next_start(self.ERRORS, self.VCAP, 28e-9, 0.0, 500e6, 0.9100, 29e-12)
        self.assertAlmostEqual(lead, -241e-12, delta=1e-16)
        self.assertAlmostEqual(vc, 0.9110, delta=1e-9)
        # 1 mV at 500 MHz/V runs the ring 0.05 % fast, so the edge 28 ns out comes 14 ps earlier
        self.assertAlmostEqual(first, 28e-9 - 13.993e-12, delta=0.01e-12)

    def test_lower_vcap_delays_the_edge(self):
        _, _, first = zero_step.next_start(self.ERRORS, [0.9090], 28e-9, 1e-9, 500e6, 0.9100, 0.0)
        self.assertAlmostEqual(first - 28e-9, 27e-9 * 5e-4 / (1 - 5e-4), delta=0.01e-12)

    def test_garbled_inputs_fail(self):
        for errors, vcap, gain, ring in ((self.ERRORS[:1], self.VCAP, 500e6, 0.0),
                                         (self.ERRORS, [], 500e6, 0.0),
                                         (self.ERRORS, [float("nan")], 500e6, 0.0),
                                         (self.ERRORS, self.VCAP, -500e6, 0.0),
                                         (self.ERRORS, self.VCAP, 500e6, 30e-9)):
            with self.assertRaises(measure.MeasureError):
                zero_step.next_start(errors, vcap, 28e-9, ring, gain, 0.9100, 29e-12)


if __name__ == "__main__":
    unittest.main()


class Superposed(unittest.TestCase):
    # a linear loop: the phase moves by a record of its own plus records per unit of first error and of vc
    CYCLES = 24
    TAIL = np.exp(-np.arange(24) / 6.0)
    LOCK = (-200e-12, 0.9500)

    def records(self, starts):
        records = []
        for error, vc in starts:
            moves = (self.LOCK[0] - error) * (1 - self.TAIL) + (vc - self.LOCK[1]) * 30e-9 * np.arange(24) * self.TAIL
            records.append(error + moves)
        return records

    def test_known_lock(self):
        starts = [(-217e-12, 0.95008), (-229e-12, 0.95014), (-200e-12, 0.95015)]
        error, vc = zero_step.superposed_start(starts, self.records(starts))
        self.assertAlmostEqual(error, self.LOCK[0], delta=0.01e-12)
        self.assertAlmostEqual(vc, self.LOCK[1], delta=1e-7)

    def test_order_of_the_runs_does_not_matter(self):
        starts = [(-190e-12, 0.9503), (-215e-12, 0.9498), (-205e-12, 0.9501), (-199e-12, 0.9497)]
        forward = zero_step.superposed_start(starts, self.records(starts))
        backward = zero_step.superposed_start(starts[::-1], self.records(starts[::-1]))
        np.testing.assert_allclose(forward, backward, rtol=1e-9)
        self.assertAlmostEqual(forward[0], self.LOCK[0], delta=0.01e-12)

    def test_starts_on_a_line_fail(self):
        starts = [(-210e-12, 0.9500), (-220e-12, 0.9501), (-230e-12, 0.9502)]
        with self.assertRaises(measure.MeasureError):
            zero_step.superposed_start(starts, self.records(starts))

    def test_garbled_inputs_fail(self):
        starts = [(-217e-12, 0.95008), (-229e-12, 0.95014), (-200e-12, 0.95015)]
        records = self.records(starts)
        for given, taken in ((starts[:2], records[:2]), (starts, records[:2]), (starts, [r[:2] for r in records]),
                             (starts, [records[0], records[1], np.full(24, np.nan)])):
            with self.assertRaises(measure.MeasureError):
                zero_step.superposed_start(given, taken)
