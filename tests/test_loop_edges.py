import math
import os
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import loop_edges  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402
import noise_budget  # noqa: E402
import small_step  # noqa: E402
from spice import REF_PERIOD, SimulationError  # noqa: E402

# a loop of the size of the N = 20 filter
LOOP = {"r2": 4e3, "c1": 80e-12, "c2": 0.9e-12, "c_park": 0.0, "tau_park": 2e-6, "kv": 600e6, "ratio": 20}
CURRENT = 120e-6
STEP = -60e-12
CYCLES = 16


class SampledLoop(unittest.TestCase):
    def test_one_capacitor_integrates(self):
        # With R2 near zero the filter is one capacitor: vc holds each cycle's charge, and fb gains kv vc T / f_out
        # of advance every cycle after.
        loop = dict(LOOP, r2=1e-3)
        errors = small_step.step_record(CURRENT, loop, STEP, 8)
        per_volt = loop["kv"] * REF_PERIOD ** 2 / loop["ratio"]
        vc, advance, expected = 0.0, 0.0, []
        for _ in range(8):
            expected.append(STEP - advance)
            vc += CURRENT * expected[-1] / (loop["c1"] + loop["c2"])
            advance += per_volt * vc
        np.testing.assert_allclose(errors, expected, rtol=1e-4)

    def test_late_feedback_raises_vc(self):
        step, b = small_step.loop_matrices(LOOP)
        state = step @ (CURRENT * 60e-12 * b)
        self.assertGreater(state[0], 0)
        self.assertGreater(state[3], 0)

    def test_parked_units_slow_the_decay(self):
        plain = small_step.step_record(CURRENT, dict(LOOP, ratio=10, c1=40e-12), STEP, CYCLES)
        parked = small_step.step_record(CURRENT, dict(LOOP, ratio=10, c1=40e-12, c_park=40e-12, tau_park=20e-9),
                                        STEP, CYCLES)
        self.assertGreater(abs(parked[-1]), abs(plain[-1]))

    def test_exponential_of_a_rotation(self):
        angle = 3.0
        rotation = small_step.exponential(np.array([[0.0, -angle], [angle, 0.0]]))
        np.testing.assert_allclose(rotation, [[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]],
                                   atol=1e-10)


class FitCurrent(unittest.TestCase):
    def record(self, current, loop=LOOP, cycles=CYCLES):
        return small_step.step_record(current, loop, STEP, cycles)

    def test_known_current(self):
        current, misfit = small_step.fit_current(self.record(CURRENT), LOOP)
        self.assertAlmostEqual(current / CURRENT, 1, delta=0.01)
        self.assertLess(misfit, 1e-3)

    def test_twice_the_current(self):
        once, _ = small_step.fit_current(self.record(CURRENT), LOOP)
        twice, _ = small_step.fit_current(self.record(2 * CURRENT), LOOP)
        self.assertAlmostEqual(twice / once, 2, delta=0.02)

    def test_either_sign_of_step(self):
        current, _ = small_step.fit_current(-self.record(CURRENT), LOOP)
        self.assertAlmostEqual(current / CURRENT, 1, delta=0.01)

    def test_kv_trades_with_current(self):
        current, _ = small_step.fit_current(self.record(CURRENT), dict(LOOP, kv=2 * LOOP["kv"]))
        self.assertAlmostEqual(current / CURRENT, 0.5, delta=0.01)

    def test_measurement_noise(self):
        noise = np.random.default_rng(1).normal(0, 0.5e-12, CYCLES)
        noise[0] = 0
        current, _ = small_step.fit_current(self.record(CURRENT) + noise, LOOP)
        self.assertAlmostEqual(current / CURRENT, 1, delta=0.05)

    def test_short_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            small_step.fit_current(self.record(CURRENT, cycles=small_step.LEAST_CYCLES - 1), LOOP)

    def test_garbled_record_fails(self):
        record = self.record(CURRENT)
        record[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            small_step.fit_current(record, LOOP)
        with self.assertRaises(measure.MeasureError):
            small_step.fit_current(np.zeros(CYCLES), LOOP)

    def test_growing_record_fails(self):
        record = STEP * 1.2 ** np.arange(CYCLES)
        with self.assertRaises(measure.MeasureError):
            small_step.fit_current(record, LOOP)

    def test_scrambled_record_fails(self):
        record = self.record(CURRENT)
        record[1:] = np.random.default_rng(2).permutation(record[1:]) * -1
        with self.assertRaises(measure.MeasureError):
            small_step.fit_current(record, LOOP)

    def test_bandwidth_rises_with_current(self):
        low = small_step.sampled_bandwidth(LOOP, CURRENT)
        high = small_step.sampled_bandwidth(LOOP, 2 * CURRENT)
        self.assertGreater(low, 1e5)
        self.assertGreater(high, 1.3 * low)

    def test_slow_loop_bandwidth_is_continuous(self):
        # far below the reference the sampled loop's -3 dB frequency is the continuous loop's
        current = 10e-6
        sweep = np.geomspace(1e3, 25e6, 20000)
        gain = noise_budget.loop_gain(sweep, dict(LOOP, icp=current))[0]
        continuous = sweep[np.argmax(np.abs(gain / (1 + gain)) < math.sqrt(0.5))]
        self.assertAlmostEqual(small_step.sampled_bandwidth(LOOP, current) / continuous, 1, delta=0.05)


class LockCrossing(unittest.TestCase):
    leads = np.array(loop_edges.CHARGE_LEADS)

    def test_leads_bracket_the_lock(self):
        # The steered pump locks with fb 127 to 520 ps ahead. Every edge must fall on the deck's 5 ps step.
        self.assertLessEqual(self.leads[0], -520e-12 - loop_edges.CROSSING_SPAN)
        self.assertGreaterEqual(self.leads[-1], -127e-12 + loop_edges.CROSSING_SPAN)
        tenths = self.leads / 10e-12
        np.testing.assert_allclose(tenths, np.round(tenths), atol=1e-6)

    def test_crossing_and_slope(self):
        # steeper below -300 ps than above, so a chord to a distant lead would read the wrong slope
        charges = np.where(self.leads < -300e-12, 2e-4 * (self.leads + 300e-12), 1e-4 * (self.leads + 300e-12))
        slope, lead = loop_edges.lock_crossing(self.leads, charges + 2e-4 * 7e-12)
        self.assertAlmostEqual(lead * 1e12, -307, delta=2)
        self.assertAlmostEqual(slope / 2e-4, 1, delta=0.25)

    def test_crossing_on_a_lead(self):
        charges = 1.5e-4 * (self.leads + 130e-12)
        self.assertAlmostEqual(loop_edges.lock_crossing(self.leads, charges)[1] * 1e12, -130, delta=1e-6)

    def test_negative_lock_lead(self):
        charges = 1.5e-4 * (self.leads + 210e-12)
        slope, lead = loop_edges.lock_crossing(self.leads, charges)
        self.assertAlmostEqual(lead * 1e12, -210, delta=0.1)
        self.assertAlmostEqual(slope / 1.5e-4, 1, delta=1e-6)

    def test_order_of_leads(self):
        charges = 1.5e-4 * (self.leads + 455e-12)
        order = np.random.default_rng(3).permutation(len(self.leads))
        _, lead = loop_edges.lock_crossing(self.leads[order], charges[order])
        self.assertAlmostEqual(lead * 1e12, -455, delta=0.1)

    def test_two_crossings_fail(self):
        charges = (self.leads + 500e-12) * (self.leads + 100e-12)
        with self.assertRaises(measure.MeasureError):
            loop_edges.lock_crossing(self.leads, charges)

    def test_falling_charge_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_edges.lock_crossing(self.leads, -1.5e-4 * (self.leads + 300e-12))

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_edges.lock_crossing(self.leads, 1e-4 * (self.leads + 750e-12))

    def test_garbled_sweep_fails(self):
        charges = 1.5e-4 * (self.leads - 40e-12)
        charges[3] = np.inf
        with self.assertRaises(measure.MeasureError):
            loop_edges.lock_crossing(self.leads, charges)
        with self.assertRaises(measure.MeasureError):
            loop_edges.lock_crossing(self.leads, charges[:-1])


class LockPoint(unittest.TestCase):
    def test_quadratic_ring(self):
        volts = [0.684, 0.756, 0.828]
        hertz = [0.9e9 + 1.2e9 * (v - 0.684) + 2e9 * (v - 0.684) ** 2 for v in volts]
        vc, gain = loop_edges.lock_point(volts, hertz)
        self.assertAlmostEqual(0.9e9 + 1.2e9 * (vc - 0.684) + 2e9 * (vc - 0.684) ** 2, 1e9, delta=1e3)
        self.assertAlmostEqual(gain, 1.2e9 + 4e9 * (vc - 0.684), delta=1e3)

    def test_ring_that_slows_fails(self):
        with self.assertRaises(SimulationError):
            loop_edges.lock_point([0.7, 0.75, 0.8], [1.05e9, 1.0e9, 0.95e9])


class Pairs(unittest.TestCase):
    def test_leads_either_side_of_a_negative_lock(self):
        self.assertEqual(loop_edges.pair_leads("centred", -300e-12),
                         {"centred_low": -330e-12, "centred_high": -270e-12})

    def test_start_offset_with_fb_ahead(self):
        # both twins' first fb edges 12 ps later than asked
        lead = -400e-12
        low, high = np.array([-418e-12, -400e-12]), np.array([-358e-12, -390e-12])
        self.assertAlmostEqual(loop_edges.start_offset(low, high, lead) * 1e12, 12, delta=1e-6)
        self.assertAlmostEqual(loop_edges.start_offset(low - 20e-12, high - 20e-12, lead) * 1e12, -8, delta=1e-6)

    def test_reference_follows_fb_by_the_lead(self):
        corner = type("Corner", (), {"vdd": 1.8})()
        fb_first = 1.2e-6
        edges, _, _ = loop_edges.twin_reference(corner, fb_first, -330e-12)
        self.assertAlmostEqual((fb_first - edges[0]) * 1e12, -330, delta=1e-3)
        self.assertEqual(len(edges), loop_edges.TWIN_CYCLES + 1)


def position(first, centred, model=100e-6):
    pairs = {name: {"current": current} for name, current in (("twin", first), ("centred", centred)) if current}
    return {"pairs": pairs, "model_current": model, "kv": 500e6, "kv_model": 500e6}


class Verdict(unittest.TestCase):
    def test_outside_in_either_pair(self):
        results = {("tt", "bottom"): position(105e-6, 95e-6), ("tt", "middle"): position(112e-6, 100e-6),
                   ("tt", "top"): position(100e-6, 89e-6), ("ss", "bottom"): {"reached": False, "code": 0}}
        text = loop_edges.verdict(results)
        self.assertTrue(text.endswith("at tt middle, tt top."), text)
        self.assertNotIn("bottom", text)

    def test_every_position_within(self):
        results = {("ff", "top"): position(109e-6, 91e-6), ("ff", "middle"): position(91e-6, 109e-6)}
        self.assertIn("within 10 % of both fitted ones at every position", loop_edges.verdict(results))

    def test_missing_pair_fails(self):
        results = {("ff", "top"): position(100e-6, None), ("ff", "middle"): position(100e-6, 100e-6),
                   ("ss", "top"): dict(position(100e-6, 100e-6), pairs={})}
        text = loop_edges.verdict(results)
        self.assertIn("both pairs at ff top, ss top, so those positions fail", text)
        self.assertFalse(loop_edges.agrees(results[("ff", "top")]))


class Difference(unittest.TestCase):
    def test_low_less_high(self):
        low, high = np.array([70e-12, 50e-12, 45e-12]), np.array([130e-12, 80e-12, 50e-12])
        np.testing.assert_allclose(loop_edges.step_difference(low, high), [-60e-12, -30e-12, -5e-12])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            loop_edges.step_difference(np.zeros(16), np.zeros(15))


def twin_record(lead, static=-300e-12, startup=0.0, tau=3.0):
    """A twin's fb minus ref settling from lead to the static lead, with a start-up bump shared by every twin."""
    cycles = np.arange(CYCLES)
    return static + (lead - static) * np.exp(-cycles / tau) + startup * cycles * np.exp(-cycles / 2.0)


def twin_vcaps(lead, static=-300e-12, tau=3.0, scale=20.0):
    """vcap's excursion answering the same step: volts a second of step, rising then decaying."""
    cycles = np.arange(CYCLES)
    return 0.9 + scale * (lead - static) * (cycles + 1) * np.exp(-(cycles + 1) / tau)


class PairAgreement(unittest.TestCase):
    def setUp(self):
        self.original = loop_edges.sv_model.step_response, loop_edges.loop_bench.model_lock_vc
        self.calls = []

        def model(corner, params, code, vc, lead, cycles, tau=3.0):
            self.calls.append((vc, lead, cycles))
            return list(twin_record(lead, static=-280e-12, tau=tau)), list(twin_vcaps(lead, static=-280e-12, tau=tau))

        self.model = model
        loop_edges.sv_model.step_response = model
        loop_edges.loop_bench.model_lock_vc = lambda params, code: 0.905

    def tearDown(self):
        loop_edges.sv_model.step_response, loop_edges.loop_bench.model_lock_vc = self.original

    def agreement(self, startup=0.0, vcaps=True):
        low, high = twin_record(-330e-12, startup=startup), twin_record(-270e-12, startup=startup)
        recorded = (twin_vcaps(-330e-12), twin_vcaps(-270e-12)) if vcaps else None
        return loop_edges.pair_agreement(None, {"code": 40}, "params", low, high, recorded)

    def test_shared_start_up_and_static_lead_drop_out(self):
        figures = self.agreement(startup=20e-12)
        self.assertLess(figures["model_phase_error"], 1e-9)
        self.assertLess(figures["model_vc_error"], 1e-6)
        # the model starts at its own lock with each twin's first error
        self.assertEqual([(vc, cycles) for vc, _, cycles in self.calls], [(0.905, CYCLES)] * 2)
        self.assertAlmostEqual(self.calls[0][1] - self.calls[1][1], -60e-12, delta=1e-15)

    def test_slower_model_is_caught(self):
        loop_edges.sv_model.step_response = lambda *arguments: self.model(*arguments, tau=6.0)
        figures = self.agreement()
        self.assertGreater(figures["model_phase_error"], 0.2)
        self.assertGreater(figures["model_vc_error"], 0.2)

    def test_record_without_vcap_gives_no_vc_figure(self):
        figures = self.agreement(vcaps=False)
        self.assertIsNone(figures["model_vc_error"])
        self.assertLess(figures["model_phase_error"], 1e-9)


class AgreementHolds(unittest.TestCase):
    def result(self, first, centred):
        return {"pairs": {"twin": {"model_phase_error": first[0], "model_vc_error": first[1]},
                          "centred": {"model_phase_error": centred[0], "model_vc_error": centred[1]}}}

    def test_either_pair_and_either_figure(self):
        self.assertTrue(loop_edges.agreement_holds(self.result((0.05, 0.19), (0.19, None))))
        self.assertFalse(loop_edges.agreement_holds(self.result((0.21, 0.05), (0.05, 0.05))))
        self.assertFalse(loop_edges.agreement_holds(self.result((0.05, 0.05), (0.05, 0.21))))

    def test_failed_or_missing_pair_does_not_hold(self):
        failed = self.result((0.05, 0.05), (0.05, 0.05))
        failed["pairs"]["centred"]["agreement_error"] = "the model's run failed"
        self.assertFalse(loop_edges.agreement_holds(failed))
        missing = self.result((0.05, 0.05), (0.05, 0.05))
        del missing["pairs"]["centred"]
        self.assertFalse(loop_edges.agreement_holds(missing))


if __name__ == "__main__":
    unittest.main()
