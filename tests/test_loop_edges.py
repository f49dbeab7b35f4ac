import math
import os
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import loop_edges  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402
import noise_budget  # noqa: E402
import small_step  # noqa: E402
import loop_bench  # noqa: E402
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


class Crossover(unittest.TestCase):
    def test_slow_loop_crossover_is_continuous(self):
        # far below the reference the sampled loop's unity gain falls where the continuous loop's does
        current = 10e-6
        sweep = np.geomspace(1e3, 25e6, 20000)
        gain = noise_budget.loop_gain(sweep, dict(LOOP, icp=current))[0]
        continuous = sweep[np.argmax(np.abs(gain) < 1)]
        self.assertAlmostEqual(loop_edges.sampled_crossover(LOOP, current) / continuous, 1, delta=0.05)

    def test_twice_the_current(self):
        # above the filter's zero the open loop falls about as 1/f, so the crossover nearly doubles
        once = loop_edges.sampled_crossover(LOOP, CURRENT)
        twice = loop_edges.sampled_crossover(LOOP, 2 * CURRENT)
        self.assertGreater(twice / once, 1.6)
        self.assertLess(twice / once, 2.3)

    def test_crossover_below_the_bandwidth(self):
        self.assertLess(loop_edges.sampled_crossover(LOOP, CURRENT), small_step.sampled_bandwidth(LOOP, CURRENT))

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_edges.sampled_crossover(LOOP, 1e-12)


class Repeat(unittest.TestCase):
    def test_spread_in_both_orders(self):
        for values in ((1.60e6, 1.68e6), (1.68e6, 1.60e6)):
            self.assertAlmostEqual(loop_edges.repeat_spread(values), 0.08 / 1.64, delta=1e-9)

    def test_round_that_repeats_gives_its_mean(self):
        outcome = loop_edges.round_outcome([4.44e6, 4.60e6, 4.52e6])
        self.assertTrue(outcome["repeats"])
        self.assertAlmostEqual(outcome["mean"], 4.52e6, delta=1)

    def test_round_that_does_not_repeat_gives_no_mean(self):
        for values in ((1.49e6, 1.62e6), (1.62e6, 1.49e6), (1.0e6, 2.0e6)):
            outcome = loop_edges.round_outcome(values)
            self.assertFalse(outcome["repeats"])
            self.assertIsNone(outcome["mean"])
        self.assertAlmostEqual(loop_edges.repeat_spread((1.0e6, 2.0e6)), 2 / 3, delta=1e-9)

    def test_garbled_figures_fail(self):
        for values in ((1.6e6,), (), (1.6e6, math.nan), (1.6e6, -1.6e6), (1.6e6, 0.0), [[1.6e6, 1.6e6]]):
            with self.assertRaises(measure.MeasureError):
                loop_edges.repeat_spread(values)


class Margins(unittest.TestCase):
    def test_crossover(self):
        margins = loop_edges.margins("crossover", 1.60e6)
        self.assertAlmostEqual(margins["row"], 0.10e6, delta=1)
        self.assertAlmostEqual(margins["goal"], -0.05e6, delta=1)

    def test_bandwidth(self):
        margins = loop_edges.margins("bandwidth", 4.44e6)
        self.assertAlmostEqual(margins["row"], 0.56e6, delta=1)
        self.assertAlmostEqual(margins["goal"], 0.06e6, delta=1)
        outside = loop_edges.margins("bandwidth", 5.2e6)
        self.assertLess(outside["row"], 0)

    def test_garbled_figure_fails(self):
        for figure in (None, math.nan, -1.6e6):
            with self.assertRaises(measure.MeasureError):
                loop_edges.margins("crossover", figure)
        with self.assertRaises(ValueError):
            loop_edges.margins("margin", 1.6e6)

    def test_outcome_sentence(self):
        def result(figure):
            return {"kind": "crossover", "reached": True, "figure": figure,
                    "margins": loop_edges.margins("crossover", figure)}

        decided = {("ss", "crossover"): result(1.58e6), ("tt", "crossover"): result(1.59e6),
                   ("ff", "crossover"): result(1.70e6), ("ff", "bandwidth"): {"kind": "bandwidth", "error": "x"}}
        text = loop_edges.deciding_outcome(decided)
        self.assertIn("ss least crossover, tt least crossover lie inside their rows but less than 10 % inside", text)
        self.assertIn("ff least crossover lies at least 10 % inside its row", text)
        self.assertIn("ff greatest bandwidth failed", text)

    def test_verdicts(self):
        def result(figure, kind="crossover", **extra):
            found = {"kind": kind, "reached": True, "figure": figure, **extra}
            if figure is not None:
                found["margins"] = loop_edges.margins(kind, figure)
            return found

        self.assertEqual(loop_edges.deciding_verdict(result(1.70e6)), "met")
        self.assertEqual(loop_edges.deciding_verdict(result(1.60e6)), "short")
        self.assertEqual(loop_edges.deciding_verdict(result(1.45e6)), "outside")
        self.assertEqual(loop_edges.deciding_verdict(result(4.40e6, "bandwidth")), "met")
        self.assertEqual(loop_edges.deciding_verdict(result(4.70e6, "bandwidth")), "short")
        self.assertEqual(loop_edges.deciding_verdict(result(None)), "unsteady")
        self.assertEqual(loop_edges.deciding_verdict(result(1.70e6, error="free: ngspice returned 1")), "failed")
        self.assertEqual(loop_edges.deciding_verdict({"kind": "crossover", "reached": False}), "failed")


class Rounds(unittest.TestCase):
    LEAD = -300e-12

    def runner(self, figures):
        """A pair whose figure comes from figures by name, started 30 ps early; the first pair holds 20 ps below the
        lock and every later one 22 ps below."""
        self.calls = []

        def measured(pair, first, centre):
            self.calls.append((pair["name"], first, centre, pair["half"]))
            held = self.LEAD - (20e-12 if pair["name"] == "twin" else 22e-12)
            return {"crossover": figures[pair["name"]], "start": -30e-12, "held": held}

        return measured

    def rounds(self, figures, steep=-100e-12):
        return loop_edges.run_rounds(loop_edges.FIRST_PAIR, loop_edges.ROUNDS, "crossover", self.LEAD, steep, 1e-6,
                                     self.runner(figures))

    def test_first_round_repeats(self):
        found = self.rounds({"twin": 1.40e6, "held": 1.60e6, "held_wide": 1.66e6})
        self.assertAlmostEqual(found["figure"], 1.63e6, delta=1)
        self.assertEqual([call[0] for call in self.calls], ["twin", "held", "held_wide"])
        # the first pair starts from the free run about the lock lead, and the round from the fb edge it measured,
        # about the lead it held
        self.assertEqual(self.calls[0][1:3], (1e-6, self.LEAD))
        for _, first, centre, _ in self.calls[1:]:
            self.assertAlmostEqual(first, 1e-6 - 30e-12, delta=1e-18)
            self.assertAlmostEqual(centre, self.LEAD - 20e-12, delta=1e-18)
        self.assertEqual([call[3] for call in self.calls[1:]], [30e-12, 60e-12])

    def test_second_round_on_every_lead_held(self):
        figures = {"twin": 1.40e6, "held": 1.49e6, "held_wide": 1.62e6, "long": 1.55e6, "long_narrow": 1.58e6}
        found = self.rounds(figures)
        self.assertFalse(found["rounds"][0]["repeats"])
        self.assertTrue(found["rounds"][1]["repeats"])
        # the first round's pairs and the first pair are printed, never averaged in
        self.assertAlmostEqual(found["figure"], 1.565e6, delta=1)
        self.assertEqual(set(found["pairs"]), set(figures))
        for _, _, centre, _ in self.calls[3:]:
            self.assertAlmostEqual(centre, self.LEAD - 64e-12 / 3, delta=1e-18)

    def test_no_round_repeats(self):
        figures = {"twin": 1.60e6, "held": 1.49e6, "held_wide": 1.62e6, "long": 1.50e6, "long_narrow": 1.70e6}
        found = self.rounds(figures)
        self.assertIsNone(found["figure"])
        self.assertEqual(len(found["rounds"]), len(loop_edges.ROUNDS))

    def test_pair_past_the_swallowed_band_is_not_run(self):
        # The sweep's band starts 35 ps above its lock lead, and the loop holds 20 ps below that lead, so the band
        # starts 15 ps above the sweep's lock lead in the loop: the 60 and 45 ps half steps about the held lead
        # would reach into it.
        figures = {"twin": 1.49e6, "held": 1.55e6, "held_wide": 1.56e6, "long": 1.57e6, "long_narrow": 1.58e6}
        found = self.rounds(figures, steep=self.LEAD + 35e-12)
        self.assertAlmostEqual(found["band_edge"], self.LEAD + 15e-12, delta=1e-18)
        self.assertIn("skipped", found["pairs"]["held_wide"])
        self.assertIn("skipped", found["pairs"]["long"])
        self.assertEqual([call[0] for call in self.calls], ["twin", "held", "long_narrow"])
        self.assertIsNone(found["figure"])
        self.assertNotIn("repeats", found["rounds"][0])
        # 10 ps more room lets the 45 ps step in, but not the 60 ps one
        found = self.rounds(figures, steep=self.LEAD + 45e-12)
        self.assertIn("skipped", found["pairs"]["held_wide"])
        self.assertNotIn("skipped", found["pairs"]["long"])
        self.assertAlmostEqual(found["figure"], 1.575e6, delta=1)

    def test_no_band_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.rounds({"twin": 1.6e6}, steep=None)
        self.assertEqual(self.calls, [])


class KeptResults(unittest.TestCase):
    def test_result_made_for_other_inputs_is_made_again(self):
        made = []

        def make():
            made.append(1)
            return {"code": 2 + len(made)}

        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "preset.json"
            self.assertEqual(loop_edges.saved(path, make, [18, 2, 0.6871])["code"], 3)
            self.assertEqual(loop_edges.saved(path, make, [18, 2, 0.6871])["code"], 3)
            self.assertEqual(loop_edges.saved(path, make, [18, 1, 0.6871])["code"], 4)
            self.assertEqual(loop_edges.saved(path, make)["code"], 4)
        self.assertEqual(len(made), 2)


class KeptTwins(unittest.TestCase):
    def test_only_a_twin_with_the_same_edges_is_kept(self):
        path = CASES / "kept_twin.json"
        self.assertTrue(loop_edges.kept_twin(path, 3.1629e-08, -5.131e-10, 16))
        self.assertFalse(loop_edges.kept_twin(path, 3.1629e-08, -5.130e-10, 16))
        self.assertFalse(loop_edges.kept_twin(path, 3.1630e-08, -5.131e-10, 16))
        self.assertFalse(loop_edges.kept_twin(path, 3.1629e-08, -5.131e-10, 24))
        self.assertFalse(loop_edges.kept_twin(CASES / "no_such_twin.json", 3.1629e-08, -5.131e-10, 16))

    def test_twin_kept_without_its_edges_runs_again(self):
        self.assertFalse(loop_edges.kept_twin(CASES / "kept_twin_old.json", 3.1629e-08, -5.131e-10, 16))


class SteepLead(unittest.TestCase):
    leads = np.array(loop_edges.CHARGE_LEADS)

    def charges(self):
        # 68 fC/ns up to -170 ps and three times as steep above, as at ss near the top of the window
        return np.where(self.leads < -170e-12, 68e-6 * (self.leads + 216e-12),
                        68e-6 * 46e-12 + 204e-6 * (self.leads + 170e-12))

    def test_edge_of_the_steep_part(self):
        edge = loop_edges.steep_lead(self.leads, self.charges(), -216e-12, 68e-6)
        self.assertAlmostEqual(edge * 1e12, -190, delta=1e-6)

    def test_order_of_leads(self):
        order = np.random.default_rng(4).permutation(len(self.leads))
        edge = loop_edges.steep_lead(self.leads[order], self.charges()[order], -216e-12, 68e-6)
        self.assertAlmostEqual(edge * 1e12, -190, delta=1e-6)

    def test_twice_the_slope_at_lock_finds_no_edge(self):
        # against a lock slope twice as steep, a chord three times 68 fC/ns is only 1.5 times it
        self.assertIsNone(loop_edges.steep_lead(self.leads, self.charges() * 0 + 1e-4 * self.leads, -216e-12, 1e-4))
        self.assertIsNone(loop_edges.steep_lead(self.leads, self.charges(), -216e-12, 2 * 204e-6 / 1.5))

    def test_garbled_sweep_fails(self):
        charges = self.charges()
        charges[4] = math.nan
        for arguments in ((self.leads, charges, -216e-12, 68e-6), (self.leads, self.charges()[:-1], -216e-12, 68e-6),
                          (self.leads, self.charges(), -216e-12, -68e-6)):
            with self.assertRaises(measure.MeasureError):
                loop_edges.steep_lead(*arguments)


class CaseReading(unittest.TestCase):
    def test_padded_model_output(self):
        # Icarus pads "margin" to the width of "crossover" in the loop run's worst-case lines
        output = (CASES / "model_loop_worst.log").read_text()
        self.assertIn("worst    margin", output)
        cases = loop_edges.read_cases(output)
        self.assertEqual(cases["crossover"], [18, 2, 0.6871])
        self.assertEqual(cases["bandwidth"], [10, 131, 1.023])
        self.assertAlmostEqual(cases["crossover_model"], 1.69508e6, delta=1)
        self.assertAlmostEqual(cases["bandwidth_model"], 4.36516e6, delta=1)

    def test_missing_or_garbled_fails(self):
        output = (CASES / "model_loop_worst.log").read_text()
        for text in (output.replace("worst crossover", "best crossover"), output.replace("bw_max_mhz", "bw_top_mhz"),
                     output.replace("vc 1.0230", "vc x"), output.replace("bw_min_mhz = 1.69508", "bw_min_mhz = -1"),
                     ""):
            with self.assertRaises(SimulationError):
                loop_edges.read_cases(text)


class FakeCorner:
    vdd = 1.8
    header = "/corner/header.spice"
    netlist = "/corner/cells.spice"
    folder = pathlib.Path("/corner/position")


class FakeRing(unittest.TestCase):
    """A ring whose 1/f bends with the code, so that the line through codes 0 and 128 misses by a code or two, and
    whose lock vc at 1 GHz rises 4 mV a code."""

    def frequency(self, code, vc):
        return (0.6e9 + 0.8e9 * vc) / (1 + 0.002 * code + 5e-6 * code ** 2)

    def setUp(self):
        self.asked = []
        self.free_scale = 1.0
        self.saved = (loop_bench.frequencies, loop_bench.compile_logic, loop_bench.comparator_start,
                      loop_edges.free_run)

        def frequencies(corner, points):
            self.asked.append(list(points))
            return {point: self.frequency(*point) for point in points}

        def free_run(corner, vvp, code, vc, ratio):
            return 1e-6, 0.0, self.frequency(code, vc) * self.free_scale

        loop_bench.frequencies = frequencies
        loop_bench.compile_logic = lambda corner: "loop_ctrl.vvp"
        loop_bench.comparator_start = lambda corner: {}
        loop_edges.free_run = free_run

    def tearDown(self):
        (loop_bench.frequencies, loop_bench.compile_logic, loop_bench.comparator_start,
         loop_edges.free_run) = self.saved

    def lock(self, code, goal=1e9):
        return ((1 + 0.002 * code + 5e-6 * code ** 2) * goal - 0.6e9) / 0.8e9


class SearchOffTheFirstCode(FakeRing):
    def test_tuning_points_of_the_code_found(self):
        found = loop_edges.preset(FakeCorner(), {"share": 0.5, "ratio": 20})
        slope = (1 / self.frequency(128, 0.9) - 1 / self.frequency(0, 0.9)) / 128
        first = round((1 / 1e9 - 1 / self.frequency(0, 0.9)) / slope)
        self.assertGreaterEqual(abs(found["code"] - first), 1)
        # the code found had its tuning points simulated after the search's first round, which did not hold them
        points = loop_edges.tuning_points(FakeCorner(), 0.9, found["code"])
        self.assertFalse(set(points) <= set(self.asked[1]))
        self.assertTrue(set(points) <= {point for batch in self.asked for point in batch})
        self.assertEqual(found["tuning_v"], [vc for _, vc in points])
        self.assertAlmostEqual(found["vc"], self.lock(found["code"]), delta=1e-4)
        self.assertLessEqual(abs(self.frequency(found["code"], 0.9) - 1e9),
                             abs(self.frequency(found["code"] + 1, 0.9) - 1e9))
        self.assertLessEqual(abs(self.frequency(found["code"], 0.9) - 1e9),
                             abs(self.frequency(found["code"] - 1, 0.9) - 1e9))

    def test_target_follows_the_ratio(self):
        found = loop_edges.preset(FakeCorner(), {"share": 0.5, "ratio": 19})
        self.assertAlmostEqual(found["target"], 0.95e9, delta=1)
        self.assertGreater(found["code"], 140)
        self.assertAlmostEqual(self.frequency(found["code"], found["vc"]) / 0.95e9, 1, delta=1e-4)


class WindowLock(FakeRing):
    def window_below(self, code):
        """A window whose bottom lies 2 mV above the code's lock."""
        return self.lock(code) + 0.002, 1.2

    def test_code_just_below_the_window_is_passed_over(self):
        case = (20, 100, self.lock(100))
        found = loop_edges.preset(FakeCorner(), {"ratio": 20}, case, self.window_below(100))
        self.assertEqual(found["code"], 101)
        self.assertEqual(found["codes"][0]["code"], 100)
        self.assertFalse(found["codes"][0]["free"])
        self.assertEqual(found["codes"][-1]["code"], 101)
        self.assertTrue(found["codes"][-1]["free"])

    def test_code_just_above_the_window_steps_down(self):
        case = (20, 100, self.lock(100))
        found = loop_edges.preset(FakeCorner(), {"ratio": 20}, case, (0.5, self.lock(100) - 0.002))
        self.assertEqual(found["code"], 99)

    def test_nearer_code_inside_is_taken(self):
        # the model's vc lies 3 mV above code 100's lock and 0.8 mV below code 101's
        case = (20, 100, self.lock(100) + 0.003)
        found = loop_edges.preset(FakeCorner(), {"ratio": 20}, case, (0.5, 1.2))
        self.assertEqual(found["code"], 101)
        case = (20, 101, self.lock(100) + 0.001)
        self.assertEqual(loop_edges.preset(FakeCorner(), {"ratio": 20}, case, (0.5, 1.2))["code"], 100)

    def test_nearer_code_outside_is_not_taken(self):
        case = (20, 100, self.lock(100) + 0.003)
        found = loop_edges.preset(FakeCorner(), {"ratio": 20}, case, (0.5, self.lock(100) + 0.002))
        self.assertEqual(found["code"], 100)

    def test_free_run_moves_the_lock_out(self):
        # the loop's ring runs 0.2 % fast, 2.5 mV of vc, so code 100 locks below a window 2 mV under its table lock
        self.free_scale = 1.002
        case = (20, 100, self.lock(100))
        found = loop_edges.preset(FakeCorner(), {"ratio": 20}, case, (self.lock(100) - 0.002, 1.2))
        self.assertEqual([entry["code"] for entry in found["codes"] if entry["free"]], [100, 101])
        self.assertLess(found["codes"][0]["vc"], self.lock(100) - 0.002)
        self.assertEqual(found["code"], 101)
        self.assertGreaterEqual(found["vc"], self.lock(100) - 0.002)

    def test_no_code_inside_fails(self):
        case = (20, 100, self.lock(100))
        with self.assertRaises(SimulationError):
            loop_edges.preset(FakeCorner(), {"ratio": 20}, case, (self.lock(100) + 0.05, self.lock(100) + 0.051))

    def test_window_bounds_take_the_offset_signed(self):
        # tt: the comparators trip 1.6 mV inside the thresholds, ss: 0.46 mV outside them
        for offset, low, high in ((0.0015957, 0.722046, 1.077954), (-0.00046, 0.71999, 1.08001)):
            with self.subTest(offset=offset), tempfile.TemporaryDirectory() as folder:
                path = pathlib.Path(folder) / "model.params"
                path.write_text(f"vdd 1.8\ntemp 27\nvl_v 0.72\nvh_v 1.08\ncmp_offset_v {offset}\n"
                                "ripple_v 0.00045\nosc 27 0 0.9 1e9\n")
                bounds = loop_edges.window_bounds(path)
                self.assertAlmostEqual(bounds[0], low, delta=2e-6)
                self.assertAlmostEqual(bounds[1], high, delta=2e-6)
        with self.assertRaises(SimulationError):
            loop_edges.window_bounds(CASES / "model_params_garbled.txt")

    def test_window_side(self):
        self.assertEqual(loop_edges.window_side(0.80, (0.684, 1.026)), 0)
        self.assertEqual(loop_edges.window_side(0.6815, (0.684, 1.026)), -1)
        self.assertEqual(loop_edges.window_side(1.03, (0.684, 1.026)), 1)
        with self.assertRaises(SimulationError):
            loop_edges.window_side(math.nan, (0.684, 1.026))
        with self.assertRaises(SimulationError):
            loop_edges.window_side(0.8, (1.026, 0.684))


class HeldCode(unittest.TestCase):
    time = np.linspace(0, 400e-9, 4001)

    def columns(self, code, stepped=None, at=150e-9, vdd=1.8):
        columns = {}
        for bit in range(8):
            level = np.full(len(self.time), vdd * (code >> bit & 1))
            if stepped is not None:
                level[self.time >= at] = vdd * (stepped >> bit & 1)
            columns[f"v(code{bit})"] = level
        return columns

    def test_held_code_passes(self):
        loop_edges.held_code(self.time, self.columns(42), 42, 1.8)

    def test_step_within_the_run_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "from 42 to 43 at 150.0 ns"):
            loop_edges.held_code(self.time, self.columns(42, 43), 42, 1.8)
        with self.assertRaisesRegex(measure.MeasureError, "from 43 to 42"):
            loop_edges.held_code(self.time, self.columns(43, 42), 43, 1.8)

    def test_wrong_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_edges.held_code(self.time, self.columns(42), 43, 1.8)

    def test_preset_before_the_start_is_not_read(self):
        columns = self.columns(42, 42)
        columns["v(code1)"][self.time < 1e-9] = 0.0
        loop_edges.held_code(self.time, columns, 42, 1.8)

    def test_missing_or_short_record_fails(self):
        columns = self.columns(42)
        del columns["v(code3)"]
        with self.assertRaises(measure.MeasureError):
            loop_edges.held_code(self.time, columns, 42, 1.8)
        with self.assertRaises(measure.MeasureError):
            loop_edges.held_code(self.time[:10], {name: values[:10] for name, values in self.columns(42).items()},
                                 42, 1.8)


class RatioDecks(unittest.TestCase):
    def deck(self, ratio, pump=True):
        return loop_edges.loop_deck(FakeCorner(), "loop_ctrl.vvp", 42, 0.9, ratio, 300e-9, [(0, 0), (1e-9, 0)],
                                    "/corner/twin.txt", locked=pump, pump=pump)

    def test_levels_at_twenty_are_the_loop_bench_ones(self):
        for code in (0, 42, 255):
            self.assertEqual(loop_edges.preset_levels(code, 20, 1.8), loop_bench.preset_levels(code, 1.8))

    def test_ratio_ten_holds_its_own_lines(self):
        deck = self.deck(10)
        self.assertIn('"+code=42" "+locked=1" "+ratio=10"]', deck)
        # N = 10: icp 01010, p 0101, s 0, no thermometer unit
        for name in ("icp3", "icp1", "p2", "p0"):
            self.assertIn(f"bpreset_{name} preset_{name} 0", deck)
        for name in ("icp4", "icp2", "p3", "p1", "s", "cth0", "cth9"):
            self.assertNotIn(f"bpreset_{name} ", deck)
            self.assertIn(f"\nrdrive_{name} drive_{name} {name} 1k\n", deck)

    def test_odd_ratio_sets_the_swallow(self):
        deck = self.deck(19)
        for name in ("s", "icp4", "icp1", "icp0", "p3", "p0", "cth8"):
            self.assertIn(f"bpreset_{name} preset_{name} 0", deck)
        for name in ("icp2", "p1", "cth9"):
            self.assertNotIn(f"bpreset_{name} ", deck)

    def test_twenty_is_the_loop_bench_deck_with_the_code_lines(self):
        deck = self.deck(20)
        plain = loop_bench.loop_deck(FakeCorner(), "loop_ctrl.vvp", 42, 0.9, 300e-9, [(0, 0), (1e-9, 0)], [], 1, True,
                                     "/corner/twin.txt")
        self.assertNotIn("+ratio=", deck)
        self.assertEqual(deck.replace(" " + " ".join(loop_edges.CODE_LINES), ""), plain)
        self.assertEqual(deck.count(" ".join(loop_edges.CODE_LINES)), 2)

    def test_free_run_deck_moves_too(self):
        deck = self.deck(10, pump=False)
        self.assertIn('"+locked=0" "+ratio=10"]', deck)
        self.assertIn("bpreset_icp3", deck)

    def test_deck_without_the_expected_line_fails(self):
        with self.assertRaises(SimulationError):
            loop_edges.at_ratio("* loop at N = 20, code 42, logic in the loop\n", 42, 10, True, 1.8)
        with self.assertRaises(SimulationError):
            loop_edges.with_code_lines("* loop\n", "/corner/twin.txt")
        with self.assertRaises(SimulationError):
            loop_edges.at_ratio(self.deck(20), 42, 21, True, 1.8)

    def test_inputs_deck_filter_at_the_ratio(self):
        deck = loop_edges.inputs_deck(FakeCorner(), 0.9, 10, "/corner/inputs.txt")
        self.assertIn("xlpf vc vcap 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lpf", deck)


class DividedCounts(unittest.TestCase):
    def test_counts(self):
        out = np.arange(0, 100e-9, 1e-9) + 0.3e-9
        fb = np.array([10e-9, 30e-9, 50e-9, 70e-9])
        self.assertEqual(loop_edges.divided_counts(fb, out), [20, 20, 20])
        self.assertEqual(loop_edges.divided_counts(fb, np.delete(out, 35)), [20, 19, 20])
        self.assertEqual(loop_edges.divided_counts(fb[::2], out), [40])

    def test_too_few_feedback_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            loop_edges.divided_counts([10e-9], np.arange(0, 100e-9, 1e-9))


class RangeErrors(unittest.TestCase):
    def log(self, name):
        return (CASES / name).read_text()

    def test_range_error_before_a_converged_point_is_forgiven(self):
        # the ff top free run: the lock window's resistor body overflows on the first Newton step, gmin stepping
        # then reaches the operating point and the transient runs to its end
        output = self.log("ngspice_range_recovered.log")
        self.assertTrue(loop_edges.spice.trouble_lines(output))
        self.assertEqual(loop_edges.run_trouble(output), [])

    def test_unconverged_point_still_fails(self):
        trouble = loop_edges.run_trouble(self.log("ngspice_range_unconverged.log"))
        self.assertTrue(any("out of range" in line for line in trouble))
        self.assertTrue(any("timestep too small" in line for line in trouble))

    def test_range_error_in_the_transient_fails(self):
        trouble = loop_edges.run_trouble(self.log("ngspice_range_in_transient.log"))
        self.assertEqual(trouble, ["Error: 3.1e+301, 2 out of range for ^"])

    def test_run_without_its_rusage_report_fails(self):
        output = self.log("ngspice_range_recovered.log")
        self.assertTrue(loop_edges.run_trouble(output.split("No. of Data Rows")[0]))

    def test_other_errors_still_fail(self):
        output = self.log("ngspice_range_recovered.log") + "Error: no such vector v(code9)\n"
        self.assertEqual(loop_edges.run_trouble(output), ["Error: no such vector v(code9)"])

    def test_singular_matrix_as_before(self):
        self.assertEqual(loop_edges.run_trouble(self.log("ngspice_op_recovered.log")), [])
        self.assertTrue(loop_edges.run_trouble(self.log("ngspice_op_failed.log")))


class Finish(unittest.TestCase):
    class Child:
        def __init__(self, log, returncode):
            self.name, self.log, self.returncode, self.seconds = "free", log, returncode, 37.2
            self.started, self.ended = 100.0, 137.5
            self.waiter = type("Waiter", (), {"join": lambda self: None})()

    def test_forgiven_run_passes_and_a_failed_exit_fails(self):
        log = CASES / "ngspice_range_recovered.log"
        self.assertEqual(loop_edges.checked_finish(None, [self.Child(log, 0)]), {"free": 37.2})
        with self.assertRaises(SimulationError):
            loop_edges.checked_finish(None, [self.Child(log, 1)])
        with self.assertRaises(SimulationError):
            loop_edges.checked_finish(None, [self.Child(CASES / "ngspice_range_in_transient.log", 0)])

    def test_characterisation_keeps_the_strict_check(self):
        saved = (loop_edges.spice.SLOTS, loop_edges.spice.Child, loop_edges.spice.finish_decks, loop_edges.FORGIVING,
                 loop_edges.LEDGER.path, os.environ.get("GORSET_SLOTS"))
        corner = type("Corner", (), {"folder": CASES})()
        try:
            os.environ["GORSET_SLOTS"] = str(CASES)
            loop_edges.use_slots(CASES.parent / "unused", forgiving=False)
            loop_edges.LEDGER.path = None
            with self.assertRaises(SimulationError):
                loop_edges.timed_finish(corner, [self.Child(CASES / "ngspice_range_recovered.log", 0)])
        finally:
            (loop_edges.spice.SLOTS, loop_edges.spice.Child, loop_edges.spice.finish_decks, loop_edges.FORGIVING,
             loop_edges.LEDGER.path, slots) = saved
            if slots is None:
                os.environ.pop("GORSET_SLOTS", None)
            else:
                os.environ["GORSET_SLOTS"] = slots


if __name__ == "__main__":
    unittest.main()
