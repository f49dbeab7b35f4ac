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

    # 2 ns exp(-k/3) against 2 ns exp(-k/4), each from its last cycle: the largest gap is near
    # e^-3/4 - e^-1 = 0.1045 at k = 3
    def test_slower_model_in_either_order(self):
        fast, slow = settling(2e-9, 3.0), settling(2e-9, 4.0)
        self.assertAlmostEqual(measure.model_error(fast, slow), 0.1045, delta=5e-4)
        self.assertAlmostEqual(measure.model_error(slow, fast), 0.1045, delta=5e-4)

    def test_twice_the_time_constant_is_caught(self):
        self.assertGreater(measure.model_error(settling(2e-9, 3.0), settling(2e-9, 6.0)), 0.2)

    def test_negative_step(self):
        fast, slow = settling(-2e-9, 3.0), settling(-2e-9, 4.0)
        self.assertAlmostEqual(measure.model_error(fast, slow), 0.1045, delta=5e-4)

    # the same dynamics from the same first error towards static leads 40 ps apart
    def test_static_lead_does_not_count(self):
        shape = np.exp(-np.arange(30) / 3.0)
        twin = -300e-12 + (500e-12 + 300e-12) * shape
        model = -260e-12 + (500e-12 + 260e-12) * shape
        self.assertAlmostEqual(measure.model_error(twin, model), 0.0, delta=1e-9)

    def test_step_the_other_way_fails(self):
        errors = settling(2e-9, 3.0)
        with self.assertRaises(measure.MeasureError):
            measure.model_error(errors, 2e-9 + 2e-9 * (1 - np.exp(-np.arange(30) / 3.0)))
        with self.assertRaises(measure.MeasureError):
            measure.model_error(errors, -errors)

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
        with self.assertRaises(measure.MeasureError):
            measure.model_error(np.full(20, 3e-10), settling(2e-9, 3.0, 20))


class CountErrors(unittest.TestCase):
    def test_clean_lock_counts_right(self):
        ref, fb, out = locked_edges(20, 30)
        self.assertEqual(measure.count_errors(ref, fb, out, 20), 0)

    def test_lost_and_added_edges_in_the_first_cycles(self):
        ref, fb, out = locked_edges(20, 30)
        self.assertEqual(measure.count_errors(ref, fb, np.delete(out, 3 * 20 + 7), 20), 1)
        extra = np.sort(np.append(out, out[5 * 20 + 4] + 0.3e-9))
        self.assertEqual(measure.count_errors(ref, fb, extra, 20), 1)

    def test_a_late_miss_is_outside_the_first_ten(self):
        ref, fb, out = locked_edges(20, 30)
        self.assertEqual(measure.count_errors(ref, fb, np.delete(out, 12 * 20 + 7), 20), 0)

    def test_wrong_ratio_misses_every_cycle(self):
        ref, fb, out = locked_edges(20, 30)
        self.assertEqual(measure.count_errors(ref, fb, out, 10), 10)

    def test_short_run_fails(self):
        ref, fb, out = locked_edges(20, 8)
        with self.assertRaises(measure.MeasureError):
            measure.count_errors(ref, fb, out, 20)


class SamplesAt(unittest.TestCase):
    time = np.linspace(0, 100e-9, 1001)
    ramp = 0.9 + 1e6 * time

    def test_ramp_values(self):
        np.testing.assert_allclose(measure.samples_at(self.time, self.ramp, [20e-9, 40.5e-9]), [0.92, 0.9405])

    def test_time_outside_the_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.samples_at(self.time, self.ramp, [20e-9, 120e-9])


class CorrectionSign(unittest.TestCase):
    falling = 500e-12 * np.exp(-np.arange(10) / 2.0)
    rising = 0.9 + 5e-3 * (1 - np.exp(-np.arange(10) / 2.0))

    def test_late_feedback_and_rising_vc(self):
        self.assertEqual(measure.correction_sign(self.falling, self.rising), 1)

    def test_late_feedback_and_falling_vc(self):
        self.assertEqual(measure.correction_sign(self.falling, 1.8 - self.rising), -1)

    def test_early_feedback_needs_falling_vc(self):
        self.assertEqual(measure.correction_sign(-self.falling, 1.8 - self.rising), 1)
        self.assertEqual(measure.correction_sign(-self.falling, self.rising), -1)

    def test_growing_error_is_no_correction(self):
        growing = 500e-12 * (1 + 0.1 * np.arange(10))
        self.assertEqual(measure.correction_sign(growing, self.rising), -1)

    def test_still_vc_is_no_correction(self):
        self.assertEqual(measure.correction_sign(self.falling, np.full(10, 0.9)), -1)

    def test_start_too_near_lock_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.falling * 0.3, self.rising)

    def test_short_or_broken_records_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.falling[:4], self.rising[:4])
        vcs = self.rising.copy()
        vcs[2] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.correction_sign(self.falling, vcs)


def loop_response(c1, cycles=24, lead=500e-12, icp=69e-6, r2=8.65e3, c2=1.23e-12, kv=550e6, f0=1e9, offset=0.0):
    """Phase error at each reference edge, and vcap's excursion from lock 0.9 of a period later, of a sampled
    second-order loop started lead out of lock with vc and vcap offset from their lock voltage.

    Each reference edge puts icp times the error on C2 at once, then vc and vcap share it through R2 over the
    period, and the oscillator's period follows vc. The defaults are the loop's design numbers at N = 20.
    """
    tau = r2 * c1 * c2 / (c1 + c2)
    decay, late = np.exp(-TREF / tau), np.exp(-0.9 * TREF / tau)
    error, vc, vcap = lead, offset, offset
    errors, vcaps = [], []
    for _ in range(cycles):
        errors.append(error)
        vc += icp * error / c2
        final = (c2 * vc + c1 * vcap) / (c1 + c2)
        vcaps.append(final + (vcap - final) * late)
        error -= kv / f0 * (final * TREF + (vc - final) * tau * (1 - decay))
        vc = final + (vc - final) * decay
        vcap = final + (vcap - final) * decay
    return np.array(errors), np.array(vcaps)


class ModelVcError(unittest.TestCase):
    def test_equal_records_agree(self):
        errors, vcaps = loop_response(48e-12)
        self.assertEqual(measure.model_vc_error(errors, vcaps, errors, vcaps.copy()), 0.0)

    # excursions 0, 10, 20, 10, 0 mV against 0, 10, 15, 10, 0 mV for the same step: 5 mV over a 20 mV peak, or
    # over 15 mV the other way round
    def test_known_excursions_in_either_order(self):
        errors = settling(2e-9, 3.0, 10)
        measured = 1e-3 * np.array([0, 10, 20, 10, 0, 0, 0, 0, 0, 0])
        model = 1e-3 * np.array([0, 10, 15, 10, 0, 0, 0, 0, 0, 0])
        self.assertAlmostEqual(measure.model_vc_error(errors, measured, errors, model), 0.25, delta=1e-9)
        self.assertAlmostEqual(measure.model_vc_error(errors, model, errors, measured), 1 / 3, delta=1e-9)

    # a step 10 % larger moves vcap 10 % further, which is not counted
    def test_larger_step_does_not_count(self):
        errors, vcaps = loop_response(48e-12)
        larger_errors, larger_vcaps = loop_response(48e-12, lead=550e-12)
        self.assertAlmostEqual(measure.model_vc_error(errors, vcaps, larger_errors, larger_vcaps), 0.0, delta=1e-3)

    def test_sign_error_is_caught(self):
        errors, vcaps = loop_response(48e-12)
        self.assertAlmostEqual(measure.model_vc_error(errors, vcaps, errors, -vcaps), 2.0, delta=1e-9)

    def test_half_c1_is_caught(self):
        errors, design = loop_response(48e-12)
        half_errors, half = loop_response(24e-12)
        self.assertGreater(measure.model_vc_error(errors, design, half_errors, half), 0.2)
        self.assertGreater(measure.model_vc_error(half_errors, half, errors, design), 0.2)

    # Once listed as a miss, when vc was read at the reference edge: 15 % of each C2 step was still on vc there,
    # whatever C1, and a doubled C1 gave 15.2 and 15.8 %. Read late in the cycle, vcap carries C1 alone.
    def test_double_c1_is_caught(self):
        errors, design = loop_response(48e-12)
        double_errors, double = loop_response(96e-12)
        self.assertGreater(measure.model_vc_error(errors, design, double_errors, double), 0.25)
        self.assertGreater(measure.model_vc_error(double_errors, double, errors, design), 0.25)

    def test_phase_record_does_not_see_double_c1(self):
        design, _ = loop_response(48e-12)
        double, _ = loop_response(96e-12)
        self.assertLess(measure.model_error(design, double), 0.1)

    # A model started 3 mV off its lock runs 1.65 MHz fast or slow at first, a ramp of 33 ps a cycle that the
    # loop then takes out. Compared with the design loop it must come out worse than the same model from its lock.
    def test_model_off_its_lock_is_not_flattered(self):
        errors, vcaps = loop_response(48e-12)
        for offset in (3e-3, -3e-3):
            off_errors, off_vcaps = loop_response(48e-12, offset=offset)
            self.assertGreater(measure.model_error(errors, off_errors), 0.05, msg=offset)
            self.assertGreater(measure.model_vc_error(errors, vcaps, off_errors, off_vcaps), 0.2, msg=offset)

    def test_broken_records_fail(self):
        errors, vcaps = loop_response(48e-12)
        with self.assertRaises(measure.MeasureError):
            measure.model_vc_error(errors, vcaps, errors, vcaps[:-1])
        with self.assertRaises(measure.MeasureError):
            measure.model_vc_error(errors[:5], vcaps[:5], errors[:5], vcaps[:5])
        broken = vcaps.copy()
        broken[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.model_vc_error(errors, vcaps, errors, broken)
        with self.assertRaises(measure.MeasureError):
            measure.model_vc_error(errors, np.zeros(24), errors, vcaps)
        with self.assertRaises(measure.MeasureError):
            measure.model_vc_error(errors[:20], vcaps, errors[:20], vcaps[:20])


class ShareError(unittest.TestCase):
    def test_known_share_in_either_order(self):
        self.assertAlmostEqual(measure.share_error(300e-12, 250e-12), 0.2, delta=1e-12)
        self.assertAlmostEqual(measure.share_error(250e-12, 300e-12), 1 / 6, delta=1e-12)

    def test_bad_values_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.share_error(300e-12, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.share_error(300e-12, -250e-12)
        with self.assertRaises(measure.MeasureError):
            measure.share_error(np.nan, 250e-12)


class DividerDelay(unittest.TestCase):
    out = 0.5e-9 + np.arange(100) * 1e-9

    def test_delay_within_a_period(self):
        self.assertAlmostEqual(measure.divider_delay(self.out, self.out[19::20] + 0.3e-9), 0.3e-9, delta=1e-15)

    def test_delay_past_a_period_comes_back_modulo(self):
        self.assertAlmostEqual(measure.divider_delay(self.out, self.out[19::20] + 1.3e-9), 0.3e-9, delta=1e-15)

    def test_no_output_edge_before_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.divider_delay(self.out, np.array([0.1e-9]))


class Fewest(unittest.TestCase):
    def test_smallest_in_either_order(self):
        self.assertEqual(measure.fewest({"settle": 20, "struck": 17}), ("struck", 17))
        self.assertEqual(measure.fewest({"struck": 17, "settle": 20}), ("struck", 17))

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.fewest({})


if __name__ == "__main__":
    unittest.main()


class StaticLead(unittest.TestCase):
    @staticmethod
    def approach(lead, cycles=150, start=466e-12, tau=12.0):
        index = np.arange(cycles)
        return lead + (start - lead) * np.exp(-index / tau)

    def test_known_lead_and_its_sign(self):
        lead, error = measure.static_lead_error(self.approach(-233e-12), -248e-12)
        self.assertAlmostEqual(lead * 1e12, -233, delta=0.01)
        self.assertAlmostEqual(error * 1e12, 15, delta=0.01)
        _, swapped = measure.static_lead_error(self.approach(-248e-12), -233e-12)
        self.assertAlmostEqual(swapped * 1e12, -15, delta=0.01)

    def test_twice_the_lead_is_not_the_same_figure(self):
        _, error = measure.static_lead_error(self.approach(-466e-12), -233e-12)
        self.assertAlmostEqual(error * 1e12, -233, delta=0.01)

    def test_a_model_still_drifting_or_ringing_fails(self):
        drifting = self.approach(-233e-12, tau=60.0)
        ringing = self.approach(-233e-12) + 4e-12 * (-1.0) ** np.arange(150)
        for record in (drifting, ringing):
            with self.assertRaises(measure.MeasureError):
                measure.static_lead_error(record, -248e-12)

    def test_short_missing_and_garbled_records_fail(self):
        settled = self.approach(-233e-12)
        for record, lead in ((settled[:30], -248e-12), ([], -248e-12), (settled, float("nan")),
                             (np.where(np.arange(150) == 140, np.nan, settled), -248e-12)):
            with self.assertRaises(measure.MeasureError):
                measure.static_lead_error(record, lead)
