import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TREF = 20e-9


def clock(period, count, start=0.0, duty=0.5, points=40):
    """A square-ish wave with finite edges, sampled on a fine grid, and its rising-edge times."""
    time = np.linspace(start, start + period * count, int(count * points), endpoint=False)
    phase = ((time - start) / period) % 1.0
    voltage = np.where(phase < duty, 1.8, 0.0)
    return time, voltage


class Edges(unittest.TestCase):
    def test_sine_crossings(self):
        time = np.linspace(0, 10e-9, 100001)
        voltage = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
        edges = measure.rising_edges(time, voltage, 0.9)
        self.assertEqual(len(edges), 9)
        np.testing.assert_allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-13)

    def test_falling_edges_are_not_rising(self):
        time, voltage = clock(1e-9, 5, duty=0.3)
        edges = measure.rising_edges(time, voltage, 0.9)
        np.testing.assert_allclose(edges, np.arange(1, 5) * 1e-9, atol=2.6e-11)
        falling = measure.rising_edges(time, 1.8 - voltage, 0.9)
        np.testing.assert_allclose(falling, np.arange(0, 5) * 1e-9 + 0.3e-9, atol=2.6e-11)


class CycleErrors(unittest.TestCase):
    def test_late_feedback_is_positive(self):
        ref = np.arange(10) * TREF
        errors = measure.cycle_errors(ref, ref + 100e-12)
        np.testing.assert_allclose(errors, 100e-12, atol=1e-15)

    def test_early_feedback_is_negative(self):
        ref = np.arange(10) * TREF + TREF
        errors = measure.cycle_errors(ref, ref - 2e-9)
        np.testing.assert_allclose(errors, -2e-9, atol=1e-15)

    def test_too_few_edges(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycle_errors(np.array([0.0]), np.array([1e-9]))


def locked_edges(ratio, cycles, phase=None):
    """Reference and output edges of a loop, the output displaced by phase(t) seconds."""
    ref = np.arange(cycles + 1) * TREF + 1e-9
    out = ref[0] + np.arange(cycles * ratio + 1) * TREF / ratio
    if phase is not None:
        out = out + phase(out)
    fb = out[::ratio] + 150e-12
    return ref, fb, out


class OutputPhase(unittest.TestCase):
    def test_step_appears_at_full_size(self):
        ref, _, out = locked_edges(20, 40, lambda t: np.where(t > 20 * TREF, 200e-12, 0.0))
        edges, phase = measure.output_phase(out, ref, 20, 0.0)
        self.assertAlmostEqual(phase[0], 0.0, delta=1e-15)
        self.assertAlmostEqual(phase[-1], 200e-12, delta=1e-15)

    def test_wrong_ratio_shows_as_a_ramp(self):
        ref, _, out = locked_edges(20, 40)
        _, phase = measure.output_phase(out, ref, 10, 0.0)
        self.assertGreater(abs(phase[-1]), 1e-9)


class Hold(unittest.TestCase):
    def test_clean_lock_holds_every_cycle(self):
        ref, fb, out = locked_edges(20, 30)
        held, centre = measure.hold_cycles(ref, fb, out, 20)
        self.assertEqual(held, 20)
        self.assertAlmostEqual(centre, 150e-12, delta=1e-15)

    def test_one_wide_cycle_is_lost(self):
        ref, fb, out = locked_edges(20, 30)
        fb = fb.copy()
        fb[25] += 60e-12
        held, _ = measure.hold_cycles(ref, fb, out, 20)
        self.assertEqual(held, 19)

    def test_a_missing_output_edge_is_lost(self):
        ref, fb, out = locked_edges(20, 30)
        out = np.delete(out, 25 * 20 + 7)
        held, _ = measure.hold_cycles(ref, fb, out, 20)
        self.assertEqual(held, 19)

    def test_static_offset_is_still_held(self):
        ref, fb, out = locked_edges(20, 30, lambda t: 0 * t + 300e-12)
        held, centre = measure.hold_cycles(ref, fb, out, 20)
        self.assertEqual(held, 20)
        self.assertAlmostEqual(centre, 450e-12, delta=1e-15)

    def test_short_run_fails(self):
        ref, fb, out = locked_edges(20, 10)
        with self.assertRaises(measure.MeasureError):
            measure.hold_cycles(ref, fb, out, 20)


def decay(peak, tau, strike, undershoot=0.0):
    def phase(t):
        after = np.clip(t - strike, 0, None)
        shape = np.exp(-after / tau) - undershoot * (1 - np.exp(-after / tau)) * np.exp(-after / (4 * tau))
        return np.where(t >= strike, peak * shape, 0.0)
    return phase


class Deposit(unittest.TestCase):
    strike = 20 * TREF + 1e-9 + 0.5e-9

    def run_case(self, phase, cycles=60):
        ref, _, out = locked_edges(20, cycles, phase)
        edges, error = measure.output_phase(out, ref, 20, 0.0)
        return measure.deposit_response(edges, error, ref, self.strike)

    # The first output edge comes 0.5 ns after the strike, so the sampled peak is 300 ps * exp(-0.5 ns / tau).
    # With tau = 2.8 cycles the phase falls to 5 % of that 168.3 ns after the strike, between the 8th and 9th
    # reference edges (159.5 and 179.5 ns after it), so recovery takes 9 cycles. Twice tau gives 336.0 ns, 17 cycles.
    def test_decay_peak_and_recovery(self):
        peak, cycles = self.run_case(decay(300e-12, 2.8 * TREF, self.strike))
        self.assertAlmostEqual(peak, 300e-12 * np.exp(-0.5e-9 / (2.8 * TREF)), delta=1e-15)
        self.assertEqual(cycles, 9)

    def test_negative_deposit(self):
        peak, cycles = self.run_case(decay(-300e-12, 2.8 * TREF, self.strike))
        self.assertAlmostEqual(peak, 300e-12 * np.exp(-0.5e-9 / (2.8 * TREF)), delta=1e-15)
        self.assertEqual(cycles, 9)

    def test_slower_decay_takes_twice_as_long(self):
        _, cycles = self.run_case(decay(300e-12, 5.6 * TREF, self.strike), cycles=80)
        self.assertEqual(cycles, 17)

    def test_peak_is_the_larger_of_either_sign(self):
        def first_up(t):
            return np.where((t > self.strike) & (t < self.strike + 2 * TREF), 100e-12,
                            np.where((t >= self.strike + 2 * TREF) & (t < self.strike + 4 * TREF), -250e-12, 0.0))

        def first_down(t):
            return np.where((t > self.strike) & (t < self.strike + 2 * TREF), -250e-12,
                            np.where((t >= self.strike + 2 * TREF) & (t < self.strike + 4 * TREF), 100e-12, 0.0))

        self.assertAlmostEqual(self.run_case(first_up)[0], 250e-12, delta=1e-15)
        self.assertAlmostEqual(self.run_case(first_down)[0], 250e-12, delta=1e-15)

    def test_unsettled_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_case(decay(300e-12, 30 * TREF, self.strike))

    def test_strike_too_early_fails(self):
        ref, _, out = locked_edges(20, 40)
        edges, error = measure.output_phase(out, ref, 20, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.deposit_response(edges, error, ref, 5 * TREF)


class Power(unittest.TestCase):
    def test_supply_current_sign(self):
        time = np.linspace(0, 1e-6, 1001)
        current = np.full_like(time, -2e-3)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.8, 0, 1e-6), 3.6e-3, delta=1e-9)

    def test_window_picks_its_own_part(self):
        time = np.linspace(0, 2e-6, 2001)
        current = np.where(time < 1e-6, -1e-3, -3e-3)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.8, 1.2e-6, 2e-6), 5.4e-3, delta=1e-8)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.8, 0.0, 0.8e-6), 1.8e-3, delta=1e-8)


class Files(unittest.TestCase):
    def test_good_file(self):
        columns = measure.read_columns(os.path.join(CASES, "wrdata_good.txt"), ["time", "v(ref)"])
        self.assertEqual(len(columns["time"]), 4)
        self.assertAlmostEqual(columns["v(ref)"][2], 1.8)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            measure.read_columns(os.path.join(CASES, "no_such_file.txt"), ["time"])

    def test_missing_column(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(CASES, "wrdata_good.txt"), ["time", "v(fb)"])

    def test_garbled_line(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(CASES, "wrdata_garbled.txt"), ["time", "v(ref)"])

    def test_empty_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(CASES, "wrdata_empty.txt"), ["time"])


class Level(unittest.TestCase):
    time = np.linspace(0, 10e-9, 101)
    voltage = np.where(time >= 4e-9, 1.8, 0.0)

    def test_low_then_high(self):
        self.assertEqual(measure.logic_level(self.time, self.voltage, 3e-9, 1.8), 0)
        self.assertEqual(measure.logic_level(self.time, self.voltage, 5e-9, 1.8), 1)

    def test_inverted_node(self):
        self.assertEqual(measure.logic_level(self.time, 1.8 - self.voltage, 5e-9, 1.8), 0)

    def test_time_outside_the_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.logic_level(self.time, self.voltage, 12e-9, 1.8)


def settling(step, tau, cycles=30):
    return step * np.exp(-np.arange(cycles) / tau)


class ModelError(unittest.TestCase):
    def test_equal_records_agree(self):
        errors = settling(2e-9, 3.0)
        self.assertEqual(measure.model_error(errors, errors.copy()), 0.0)

    # 2 ns exp(-k/3) against 2 ns exp(-k/4): the largest gap is 2 ns (e^-k/4 - e^-k/3) at k = 3 or 4,
    # 0.4724 - 0.3679 = 0.1045 at k = 3 and 0.3679 - 0.2636 = 0.1043 at k = 4, so 10.45 %.
    def test_slower_model_in_either_order(self):
        fast, slow = settling(2e-9, 3.0), settling(2e-9, 4.0)
        gap = np.max(np.exp(-np.arange(30) / 4.0) - np.exp(-np.arange(30) / 3.0))
        self.assertAlmostEqual(measure.model_error(fast, slow), gap, delta=1e-12)
        self.assertAlmostEqual(gap, 0.1045, delta=5e-4)
        self.assertAlmostEqual(measure.model_error(slow, fast), gap, delta=1e-12)

    def test_sign_error_is_caught(self):
        errors = settling(2e-9, 3.0)
        self.assertAlmostEqual(measure.model_error(errors, -errors), 2.0, delta=1e-12)

    def test_share_of_a_negative_step(self):
        errors = settling(-2e-9, 3.0)
        model = errors + 100e-12
        self.assertAlmostEqual(measure.model_error(errors, model), 0.05, delta=1e-12)

    def test_lengths_must_match(self):
        with self.assertRaises(measure.MeasureError):
            measure.model_error(settling(2e-9, 3.0, 30), settling(2e-9, 3.0, 29))

    def test_short_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.model_error(settling(2e-9, 3.0, 5), settling(2e-9, 3.0, 5))

    def test_nan_fails(self):
        model = settling(2e-9, 3.0)
        model[7] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.model_error(settling(2e-9, 3.0), model)

    def test_no_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.model_error(np.zeros(20), np.zeros(20))


class Fewest(unittest.TestCase):
    def test_smallest_in_either_order(self):
        self.assertEqual(measure.fewest({"settle": 20, "struck": 17}), ("struck", 17))
        self.assertEqual(measure.fewest({"struck": 17, "settle": 20}), ("struck", 17))

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.fewest({})


if __name__ == "__main__":
    unittest.main()
