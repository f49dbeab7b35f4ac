import contextlib
import io
import math
import os
import pathlib
import re
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import small_step  # noqa: E402
import spice  # noqa: E402
import sv_model  # noqa: E402
from tests.test_sv_model import ModelFolder  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
WIDE = CASES / "model_params_gain_wide.txt"
FITTED = CASES / "model_params_ss_fitted.txt"

# ratio 20 and ratio 14 loops of the wide table's filter, the second with parked units
LOOP_20 = {"c1": 20 * 2.4e-12, "c2": 1.23e-12, "r2": 8650.0, "c_park": 0.0, "tau_park": 2.4e-6, "kv": 4.28e8,
           "ratio": 20}
LOOP_14 = {"c1": 14 * 2.4e-12, "c2": 0.492e-12 + 0.246e-12 + 0.123e-12, "r2": 1 / (1 / 21625 + 1 / 43250 + 1 / 86500),
           "c_park": 6 * 2.4e-12, "tau_park": 2.4e-6, "kv": 2.0e8, "ratio": 14}


class Folder:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)


def pair(current, loop, lead=-250e-12, cycles=sv_model.PAIR_CYCLES, step=sv_model.PAIR_STEP):
    """Two runs about a lock lead whose difference is the sampled loop's answer to -step at the current."""
    response = small_step.step_record(current, loop, -step, cycles)
    return lead + response / 2, lead - response / 2


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", text)}


class Fit(unittest.TestCase):
    def test_known_current_comes_back(self):
        for loop, current in ((LOOP_20, 55e-6), (LOOP_14, 30e-6)):
            record = sv_model.pair_record(*pair(current, loop))
            self.assertAlmostEqual(record[0], -60e-12, delta=1e-18)
            fitted, misfit, error = sv_model.gain_error(record, loop, current)
            self.assertAlmostEqual(fitted / current, 1, delta=1e-4)
            self.assertLess(misfit, 1e-4)
            self.assertLess(error, 1e-4)

    def test_error_is_a_share_of_the_model_current(self):
        record = sv_model.pair_record(*pair(55e-6, LOOP_20))
        self.assertAlmostEqual(sv_model.gain_error(record, LOOP_20, 27.5e-6)[2], 1.0, delta=1e-3)
        self.assertAlmostEqual(sv_model.gain_error(record, LOOP_20, 110e-6)[2], 0.5, delta=1e-3)

    def test_long_record_is_not_lost_to_overflow(self):
        # The top of the search range is unstable at this loop and overflows over 600 cycles
        record = small_step.step_record(55e-6, LOOP_20, -60e-12, 600)
        fitted, misfit = small_step.fit_current(record, LOOP_20)
        self.assertAlmostEqual(fitted / 55e-6, 1, delta=1e-4)
        self.assertTrue(math.isfinite(misfit))

    def test_wrong_kv_shows_as_a_wrong_current(self):
        record = sv_model.pair_record(*pair(55e-6, LOOP_20))
        fitted, _, _ = sv_model.gain_error(record, dict(LOOP_20, kv=2 * LOOP_20["kv"]), 55e-6)
        self.assertAlmostEqual(fitted / 27.5e-6, 1, delta=0.02)

    def test_bad_pump_current_fails(self):
        record = sv_model.pair_record(*pair(55e-6, LOOP_20))
        for pump in (0.0, -55e-6, math.nan):
            with self.assertRaises(spice.SimulationError, msg=pump):
                sv_model.gain_error(record, LOOP_20, pump)

    def test_record_the_loop_cannot_follow_fails(self):
        # the pair's difference grows instead of settling
        low, high = pair(55e-6, LOOP_20)
        high = high - np.linspace(0, 200e-12, len(high))
        with self.assertRaises(spice.SimulationError):
            sv_model.gain_error(sv_model.pair_record(low, high), LOOP_20, 55e-6)


class Pair(unittest.TestCase):
    def test_swapped_pair_fails(self):
        low, high = pair(55e-6, LOOP_20)
        with self.assertRaisesRegex(spice.SimulationError, r"\+60\.0 ps"):
            sv_model.pair_record(high, low)

    def test_pair_not_a_step_apart_fails(self):
        low, high = pair(55e-6, LOOP_20, step=30e-12)
        with self.assertRaises(spice.SimulationError):
            sv_model.pair_record(low, high)
        self.assertEqual(len(sv_model.pair_record(low, high, step=30e-12)), sv_model.PAIR_CYCLES)

    def test_unequal_empty_and_garbled_records_fail(self):
        low, high = pair(55e-6, LOOP_20)
        broken = high.copy()
        broken[5] = math.nan
        for first, second in ((low, high[:-1]), ([], []), (low, broken)):
            with self.assertRaises(spice.SimulationError):
                sv_model.pair_record(first, second)


class Lock(unittest.TestCase):
    def test_settled_lead_is_the_tail(self):
        cycles = np.arange(sv_model.LOCK_CYCLES)
        errors = -300e-12 + 300e-12 * np.exp(-cycles / 20) * np.cos(cycles / 3)
        self.assertAlmostEqual(sv_model.settled_lead(errors), -300e-12, delta=1e-15)

    def test_moving_or_ringing_tail_fails(self):
        cycles = np.arange(sv_model.LOCK_CYCLES)
        for errors in (-300e-12 + 300e-12 * np.exp(-cycles / 200),
                       -300e-12 + 2e-12 * np.cos(cycles * math.pi / 2),
                       -300e-12 + np.where(cycles >= sv_model.LOCK_CYCLES - 20, 1e-12, 0.0)):
            with self.assertRaises(spice.SimulationError):
                sv_model.settled_lead(errors)

    def test_short_or_garbled_record_fails(self):
        with self.assertRaises(spice.SimulationError):
            sv_model.settled_lead([-300e-12] * 39)
        errors = [-300e-12] * 100
        errors[-3] = math.inf
        with self.assertRaises(spice.SimulationError):
            sv_model.settled_lead(errors)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        small, large = {"error": 0.03, "ratio": 18}, {"error": 0.07, "ratio": 10}
        for cases in ({"crossover": small, "bandwidth": large}, {"bandwidth": large, "crossover": small}):
            self.assertEqual(sv_model.worst_gain(cases), ("bandwidth", large))
        for cases in ({"crossover": large, "bandwidth": small}, {"bandwidth": small, "crossover": large}):
            self.assertEqual(sv_model.worst_gain(cases), ("crossover", large))

    def test_empty_or_unreadable_fails(self):
        with self.assertRaises(spice.SimulationError):
            sv_model.worst_gain({})
        with self.assertRaises(spice.SimulationError):
            sv_model.worst_gain({"crossover": {"error": 0.03}, "bandwidth": {"error": math.nan}})


GAIN_CASE = """case_lock_vc = 0.687734104
case_kv_hz_per_v = 527210366
case_pump_lock_a = 3.72973055e-05
case_c1_f = 7.31485859e-11
case_c2_f = 1.01274534e-12
case_r2_ohm = 9755.3626
case_c_park_f = 8.12762066e-12
case_tau_park_s = 4.68969751e-06
assertion_failures = 0
"""


class Parts(unittest.TestCase):
    def test_parts_read(self):
        parts = sv_model.case_parts(GAIN_CASE)
        self.assertEqual(parts["kv_hz_per_v"], 527210366)
        self.assertEqual(sv_model.case_parts(GAIN_CASE.replace("8.12762066e-12", "0"))["c_park_f"], 0)

    def test_missing_garbled_or_negative_parts_fail(self):
        for text in (GAIN_CASE.replace("case_kv_hz_per_v = 527210366\n", ""),
                     GAIN_CASE.replace("= 3.72973055e-05", "= fast"),
                     GAIN_CASE.replace("= 9755.3626", "= -9755.3626"),
                     GAIN_CASE.replace("= 1.01274534e-12", "= nan"), ""):
            with self.assertRaises(spice.SimulationError):
                sv_model.case_parts(text)

    def test_loop_takes_the_model_kv_and_checks_its_filter(self):
        # ratio 18 of the fitted table: legs 1 and 4, 18 C1 units and 2 parked
        parts = sv_model.case_parts(GAIN_CASE)
        loop = sv_model.case_loop(FITTED, 18, 2, parts)
        self.assertEqual(loop["kv"], 527210366)
        self.assertAlmostEqual(loop["c_park"] / (2 * 4.06381033e-12), 1, delta=1e-6)
        with self.assertRaisesRegex(spice.SimulationError, "c2"):
            sv_model.case_loop(FITTED, 18, 2, dict(parts, c2_f=2 * parts["c2_f"]))


class Model(ModelFolder):
    """The event model's own small step against pump_lock_a, through the model bench's driver."""

    def consistency(self, params):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            kind, worst = sv_model.gain_consistency(self.corner, params, sv_model.runs(self.corner, params, "loop"))
        return kind, worst, figures(printed.getvalue())

    def test_the_phase_carrying_side_sets_the_gain(self):
        # No extra pump charge and every gain at lock 1. The widest loop, ratio 20 code 78, locks at 1.0773 V,
        # above mid-supply, where the 200 ps reset overlap leaves fb about 98 ps late and the up side carries the
        # phase, so the pair reads the up current (1.8 - vc) / R1 against pump_lock_a's down current vc / R1,
        # 32.9 % above it. The narrowest, ratio 10 code 255 at 0.72 V, locks 100 ps early on the down side and
        # agrees within the droop of vc over its pulses.
        kind, worst, printed = self.consistency(WIDE)
        self.assertEqual(kind, "bandwidth")
        self.assertEqual((printed["gain_bandwidth_ratio"], printed["gain_bandwidth_code"]), (20, 78))
        self.assertAlmostEqual(printed["gain_bandwidth_lock_lead_ps"], 98, delta=5)
        up = (1.8 - worst["vc"]) * 20 / 260e3
        self.assertAlmostEqual(worst["current"] / up, 1, delta=0.05)
        self.assertAlmostEqual(worst["pump"] / (worst["vc"] * 20 / 260e3), 1, delta=1e-6)
        self.assertAlmostEqual(worst["error"], 1 - 0.7227 / 1.0773, delta=0.04)
        self.assertEqual((printed["gain_crossover_ratio"], printed["gain_crossover_code"]), (10, 255))
        self.assertAlmostEqual(printed["gain_crossover_lock_lead_ps"], -100, delta=5)
        self.assertLess(printed["gain_crossover_error_pct"], 6)
        self.assertEqual(printed["gain_consistency_pct"], printed["gain_bandwidth_error_pct"])

    def test_doubled_gain_table_moves_the_figure(self):
        # The fitted ss parameters agree within 10 %; the same with every gain at lock doubled moves bandwidth_high
        # and no agreement row, and must move this figure to about 50 %
        _, plain, printed = self.consistency(FITTED)
        self.assertLess(printed["gain_consistency_pct"], 10)
        self.assertLess(plain["misfit"], 0.01)
        lines = FITTED.read_text()
        doubled = re.sub(r"(?m)^(pump_lock_gain_n\d+_v\d+) (\S+)$", lambda m: f"{m[1]} {2 * float(m[2])!r}", lines)
        self.assertEqual(len(re.findall(r"(?m)^pump_lock_gain_", doubled)), 6)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "doubled.txt"
            path.write_text(doubled)
            _, worst, printed_doubled = self.consistency(path)
        self.assertGreater(printed_doubled["gain_consistency_pct"], 40)
        self.assertGreater(printed_doubled["gain_consistency_pct"] - printed["gain_consistency_pct"], 30)
        # The sweep's cases can move to a neighbouring code once the gain doubles, where the gain at lock differs a
        # little, so the model current of each kind is held to about twice its own, not exactly twice
        for kind in ("crossover", "bandwidth"):
            rise = printed_doubled[f"gain_{kind}_model_ua"] / printed[f"gain_{kind}_model_ua"]
            self.assertGreater(rise, 1.7, kind)
            self.assertLess(rise, 2.3, kind)

    def test_step_response_takes_a_ratio(self):
        # At ratio 10 code 255 the wide table locks 500 MHz at 0.72 V, and the run settles to the lead the reset
        # overlap sets there, as it does at ratio 20 on the code that runs 1 GHz at the same vc
        errors, vcaps = sv_model.step_response(self.corner, WIDE, 255, 0.72, 0.0, 300, ratio=10)
        self.assertEqual((len(errors), len(vcaps)), (300, 300))
        self.assertAlmostEqual(errors[-1], -100e-12, delta=5e-12)
        default, _ = sv_model.step_response(self.corner, WIDE, 0, 0.72, 0.0, 300)
        self.assertAlmostEqual(default[-1], -100e-12, delta=5e-12)
        with self.assertRaises(spice.SimulationError):
            sv_model.step_response(self.corner, WIDE, 255, 0.72, 0.0, 300, ratio=21)

    def test_case_off_the_model_lock_fails(self):
        with self.assertRaisesRegex(spice.SimulationError, "not the case's"):
            sv_model.gain_case(self.corner, WIDE, 20, 78, 1.0800)

    def test_missing_or_garbled_model_output_fails(self):
        loop = sv_model.runs(self.corner, WIDE, "loop")
        for text in (loop.replace("worst bandwidth", "best bandwidth"), re.sub(r"(?m)^worst crossover.*$", "", loop),
                     loop.replace("vc 1.0773", "vc high"), ""):
            with self.assertRaises(spice.SimulationError):
                with contextlib.redirect_stdout(io.StringIO()):
                    sv_model.gain_consistency(self.corner, WIDE, text)

        original = sv_model.runs
        try:
            for run, replace in (("gain_case", lambda output: output.replace("case_pump_lock_a", "case_pump")),
                                 ("gain_case", lambda output: output.replace("case_kv_hz_per_v = ", "case_kv_hz_per_v = x")),
                                 ("step_response", lambda output: output.rsplit("error", 1)[0]),
                                 ("step_response", lambda output: re.sub(r"(?m)^error \S+", "error late", output, 1))):
                def faulty(corner, params, name, arguments=(), run=run, replace=replace):
                    output = original(corner, params, name, arguments)
                    return replace(output) if name == run else output

                sv_model.runs = faulty
                with self.assertRaises(spice.SimulationError, msg=run):
                    sv_model.gain_case(self.corner, WIDE, 20, 78, 1.0773)
        finally:
            sv_model.runs = original
        with self.assertRaises(spice.SimulationError):
            sv_model.gain_case(self.corner, CASES / "no_such_file.txt", 20, 78, 1.0773)


if __name__ == "__main__":
    unittest.main()
