import math
import os
import re
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import noise_budget  # noqa: E402
import spice  # noqa: E402
import sv_model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class Folder:
    """Stands in for a corner: the model only needs its folder."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)


class ModelFolder(unittest.TestCase):
    """Model runs of a test class share one folder, which stands in for the corner."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.corner = Folder(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()


def exponential(start, step, tau, error, count, target=1e9, period=20e-9):
    """Frequency samples settling exponentially from a relative error to the target."""
    return [(step + k * period, target * (1 + error * math.exp(-k * period / tau))) for k in range(1, count + 1)]


class Settling(unittest.TestCase):
    def test_known_exponential(self):
        # 1% error with tau = 200 ns falls to 0.1% after tau ln 10 = 460.5 ns
        samples = exponential(0, 1e-6, 200e-9, 0.01, 200)
        time = sv_model.settle_time(samples, 1e9, 1e-6)
        self.assertGreaterEqual(time, 460.5e-9)
        self.assertLess(time, 460.5e-9 + 20e-9)

    def test_sign_of_error_does_not_matter(self):
        low = sv_model.settle_time(exponential(0, 0, 200e-9, -0.01, 200), 1e9, 0)
        high = sv_model.settle_time(exponential(0, 0, 200e-9, 0.01, 200), 1e9, 0)
        self.assertAlmostEqual(low, high)

    def test_ringing_counts_the_last_excursion(self):
        samples = [(k * 20e-9, 1e9 * (1 + (0.002 if k in (3, 30) else 0.0))) for k in range(1, 100)]
        self.assertAlmostEqual(sv_model.settle_time(samples, 1e9, 0), 31 * 20e-9)

    def test_not_settled_fails(self):
        with self.assertRaises(spice.SimulationError):
            sv_model.settle_time(exponential(0, 0, 2e-6, 0.01, 100), 1e9, 0)

    def test_too_short_a_settled_tail_fails(self):
        samples = exponential(0, 0, 200e-9, 0.01, 28)
        with self.assertRaises(spice.SimulationError):
            sv_model.settle_time(samples, 1e9, 0)

    def test_empty_and_garbled_fail(self):
        with self.assertRaises(spice.SimulationError):
            sv_model.settle_time([], 1e9, 0)
        with self.assertRaises(spice.SimulationError):
            sv_model.settle_time([(0.0, float("nan"))] * 20, 1e9, 0)


def step_record(cases):
    lines = []
    for start, end, tau in cases:
        lines.append(f"step {start} {end} code 40 vcap 0.7500 at 1.000000000e-06")
        for time, frequency in exponential(0, 1e-6, tau, 0.01, 200, target=end * 50e6):
            lines.append(f"cycle {time:.9e} {frequency:.9e}")
        lines.append("step end")
    return "\n".join(lines) + "\n"


class DecidingCases(unittest.TestCase):
    LINES = ("worst crossover at ratio 18 code 2 vc 0.7272 pump 5.1e-05 A\n"
             "worst bandwidth at ratio 10 code 131 vc 1.0782 pump 3.3e-05 A\n"
             "worst    margin at ratio 20 code 43 vc 0.7326 pump 6e-05 A\n")

    def test_each_case_read(self):
        cases = sv_model.deciding_cases("loop_cases = 12\n" + self.LINES)
        self.assertEqual(cases["crossover"], (18, 2, 0.7272))
        self.assertEqual(cases["bandwidth"], (10, 131, 1.0782))
        self.assertEqual(cases["margin"], (20, 43, 0.7326))

    def test_missing_repeated_and_garbled_fail(self):
        for text in (self.LINES.split("\n", 1)[1], self.LINES + self.LINES.split("\n", 1)[0],
                     self.LINES.replace("vc 1.0782", "vc nan"), self.LINES.replace("code 131", "code 131x"),
                     self.LINES.replace("ratio 18", "ratio 25"), ""):
            with self.assertRaises(spice.SimulationError):
                sv_model.deciding_cases(text)


class RatioSteps(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for order in ([(10, 11, 100e-9), (12, 11, 300e-9)], [(12, 11, 300e-9), (10, 11, 100e-9)]):
            time, case = sv_model.worst_settle(sv_model.ratio_steps(step_record(order)))
            self.assertEqual(case["from"], 12)
            self.assertAlmostEqual(time, 300e-9 * math.log(10), delta=20e-9)

    def test_target_is_the_new_ratio(self):
        # Judged against the old ratio the record would never settle
        cases = sv_model.ratio_steps(step_record([(10, 11, 100e-9)]))
        self.assertEqual(cases[0]["to"], 11)
        self.assertLess(sv_model.worst_settle(cases)[0], 1e-6)

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(spice.SimulationError):
            sv_model.ratio_steps("")
        with self.assertRaises(spice.SimulationError):
            sv_model.ratio_steps("step 10 11 code 40 vcap 0.75 at 1e-6\ncycle 1e-6 fast\nstep end\n")
        with self.assertRaises(spice.SimulationError):
            sv_model.ratio_steps("step 10 11 code 40 vcap 0.75 at 1e-6\ncycle 1e-6 5e8\n")


class Output(unittest.TestCase):
    def test_phase_errors(self):
        self.assertEqual(sv_model.phase_errors("error 2e-9\nerror -1.5e-10\n"), [2e-9, -1.5e-10])
        with self.assertRaises(spice.SimulationError):
            sv_model.phase_errors("nothing here\n")
        with self.assertRaises(spice.SimulationError):
            sv_model.phase_errors("error late\n")

    def test_capacitor_voltages_apart_from_errors(self):
        output = "vcap 0.9\nerror 5e-10\nvcap 0.91\nerror 3e-10\nvc 0.5\n"
        self.assertEqual(sv_model.capacitor_voltages(output), [0.9, 0.91])
        self.assertEqual(sv_model.phase_errors(output), [5e-10, 3e-10])
        for garbled in ("error 5e-10\n", "vcap high\n", "vcap 0.9 0.91\n", "vcap nan\n"):
            with self.assertRaises(spice.SimulationError, msg=garbled):
                sv_model.capacitor_voltages(garbled)

    def test_assertions_and_errors_fail(self):
        sv_model.check_output("run", 0, "x = 1\nassertion_failures = 0\n")
        for returncode, output in ((0, "assertion_failures = 2\n"), (0, "x = 1\n"), (1, "assertion_failures = 0\n"),
                                   (0, "ERROR: filter outside the rails\nassertion_failures = 0\n")):
            with self.assertRaises(spice.SimulationError):
                sv_model.check_output("run", returncode, output)


class Model(ModelFolder):

    def lookup(self, params, code, vc, temp):
        output = sv_model.runs(self.corner, params, "lookup", [f"+code={code}", f"+vc={vc}", f"+temp={temp}"])
        return spice.printed(output, "freq"), spice.printed(output, "slope"), output

    def test_table_is_bilinear_in_code_and_vc_and_linear_in_temperature(self):
        frequency, slope, output = self.lookup(CASES / "model_params_small.txt", 25, 0.6, 25)
        self.assertAlmostEqual(frequency / 1e9, 0.915, places=6)
        self.assertAlmostEqual(slope / 1e9, 0.4, places=4)
        self.assertEqual(spice.printed(output, "vh_v"), 1.08)
        self.assertEqual(spice.printed(output, "r2_leg0_ohm"), 150e3)

    def test_filter_sums_the_legs_of_each_ratio(self):
        # Legs off their binary weights, with a loss and a capacitance of every leg off: R2 at N is the inverse of the
        # conductances of the legs that N turns on and of the off legs' loss, and C2 their sum
        params = CASES / "model_params_legs.txt"
        values = dict(line.split()[:2] for line in params.read_text().splitlines() if line.startswith(("r2_", "c2_")))
        _, _, output = self.lookup(params, 0, 0.9, 27)
        for ratio in range(10, 21):
            legs = [k for k in range(5) if ratio >> k & 1]
            conductance = 1 / float(values["r2_legs_off_ohm"]) + sum(1 / float(values[f"r2_leg{k}_ohm"]) for k in legs)
            capacitance = float(values["c2_legs_off_f"]) + sum(float(values[f"c2_leg{k}_f"]) for k in legs)
            self.assertAlmostEqual(spice.printed(output, f"r2_n{ratio}_ohm") * conductance, 1, delta=1e-8, msg=ratio)
            self.assertAlmostEqual(spice.printed(output, f"c2_n{ratio}_f") / capacitance, 1, delta=1e-8, msg=ratio)

    def test_vc_is_held_at_the_table_ends(self):
        frequency, slope, _ = self.lookup(CASES / "model_params_small.txt", 0, 1.5, 0)
        self.assertAlmostEqual(frequency / 1e9, 1.2, places=6)
        self.assertEqual(slope, 0.0)

    def test_bad_parameter_files_fail(self):
        for name, reason in (("model_params_garbled.txt", "bad oscillator row"),
                             ("model_params_hole.txt", "no oscillator row"),
                             ("model_params_no_table.txt", "oscillator table is empty"),
                             ("no_such_file.txt", "cannot open")):
            with self.assertRaisesRegex(spice.SimulationError, reason, msg=name):
                self.lookup(CASES / name, 0, 0.6, 0)

    def test_every_missing_parameter_stops_the_model(self):
        lines = (CASES / "model_params_gain_falls.txt").read_text().splitlines()
        names = [line.split()[0] for line in lines if line and not line.startswith(("#", "osc"))]
        self.assertEqual(len(names), 41 + 2 * 3 * 23 + 6 + 1)
        # Of the six pump tables, the two ends and a middle lead of each are dropped in turn, which keeps the test's
        # run count near that of the scalars.
        tables = [name for name in names if name.startswith("pump_extra_")]
        kept = [name for name in tables if re.search(r"_(0|11|22)_c$", name)]
        self.assertEqual(len(kept), 18)
        self.lookup(CASES / "model_params_gain_falls.txt", 0, 0.9, 27)
        with tempfile.TemporaryDirectory() as folder:
            for name in [name for name in names if name not in tables] + kept:
                path = pathlib.Path(folder) / f"without_{name}.txt"
                path.write_text("\n".join(line for line in lines if line.split()[:1] != [name]) + "\n")
                with self.assertRaisesRegex(spice.SimulationError, f"no parameter {name}", msg=name):
                    self.lookup(path, 0, 0.9, 27)

    def test_design_values_only_when_asked_for(self):
        # the logic bench's own tables come with no fitted scalars
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "table_only.txt"
            path.write_text("\n".join(line for line in (CASES / "model_params_small.txt").read_text().splitlines()
                                      if line.startswith("osc")) + "\n")
            with self.assertRaisesRegex(spice.SimulationError, "no parameter vdd"):
                self.lookup(path, 0, 0.6, 0)
            output = sv_model.runs(self.corner, path, "lookup", ["+code=0", "+vc=0.6", "+temp=0", "+design_defaults"])
            self.assertEqual(spice.printed(output, "r2_leg0_ohm"), 78.5e3)

    def loop(self, **parts):
        arguments = [f"+{name}={value!r}" for name, value in parts.items()]
        output = sv_model.runs(self.corner, CASES / "model_params_small.txt", "loop_case", arguments)
        names = ("crossover_hz", "margin_deg", "bandwidth_hz", "crossover_cont_hz", "margin_cont_deg",
                 "bandwidth_cont_hz")
        return {name: spice.printed(output, name) for name in names}

    def test_loop_with_zero_and_pole(self):
        # C1 = 15 C2 puts the zero and pole a factor 16 apart, and the pump current sets crossover midway at
        # 1 MHz, where the margin is atan(4) - atan(1/4)
        crossover = 2 * math.pi * 1e6
        pump = 20 * crossover ** 2 * 16e-12 / (4 * 1e9)
        figures = self.loop(c2=1e-12, c1=15e-12, r2=4 / (crossover * 15e-12), kv=1e9, ratio=20, icp=pump)
        self.assertAlmostEqual(figures["crossover_cont_hz"] / 1e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["margin_cont_deg"], math.degrees(math.atan(4) - math.atan(0.25)), delta=0.01)
        self.assertAlmostEqual(figures["crossover_hz"] / 1e6, 1.0, delta=0.01)
        self.assertLess(figures["margin_deg"], figures["margin_cont_deg"])
        self.assertGreater(figures["margin_deg"], figures["margin_cont_deg"] - 1)

    def test_loop_on_a_capacitor_alone(self):
        # h(t) = a t with a = Kv / (C2 N fref): the continuous loop crosses at sqrt(Icp a / T), the sampled one at
        # (2/T) asin(sqrt(Icp a T) / 2), both with no margin; |T| falls to -3 dB where |L| = sqrt(2) - 1
        period = 20e-9
        pump = 3e-6
        a = 1e9 / (1e-12 * 20 / period)
        figures = self.loop(c2=1e-12, c1=1e-12, r2=1e30, kv=1e9, ratio=20, icp=pump)
        continuous = math.sqrt(pump * a / period) / (2 * math.pi)
        sampled = 2 / period * math.asin(math.sqrt(pump * a * period) / 2) / (2 * math.pi)
        self.assertAlmostEqual(figures["crossover_cont_hz"] / continuous, 1, delta=1e-4)
        self.assertAlmostEqual(figures["crossover_hz"] / sampled, 1, delta=1e-4)
        self.assertAlmostEqual(figures["margin_deg"], 0, delta=0.01)
        self.assertAlmostEqual(figures["bandwidth_cont_hz"] / (continuous * math.sqrt(1 + math.sqrt(2))), 1, delta=1e-3)
        band = 2 / period * math.asin(math.sqrt(pump * a * period / (math.sqrt(2) - 1)) / 2) / (2 * math.pi)
        self.assertAlmostEqual(figures["bandwidth_hz"] / band, 1, delta=1e-3)

    def test_phase_step_settles_to_the_pump_offset(self):
        # Code 0 runs at 1.0 GHz with vc at 0.5675 V at 27 C in the small table. The first up pulse speeds the
        # oscillator a little before the first feedback edge, so that edge comes some tens of ps early. In lock the
        # 200 ps reset overlap pumps up (1.8 - vc)/R1 against vc/R1 down, so fb settles early by
        # 200 ps (1.8 / vc - 2) = 234 ps.
        errors = sv_model.phase_step(self.corner, CASES / "model_params_small.txt", 0, 0.5675, 2e-9, 150)
        self.assertEqual(len(errors), 150)
        self.assertAlmostEqual(errors[0], 2e-9, delta=50e-12)
        self.assertLess(errors[1], errors[0])
        self.assertAlmostEqual(errors[-1], -200e-12 * (1.8 / 0.5675 - 2), delta=12e-12)
        self.assertAlmostEqual(errors[-1], errors[-10], delta=2e-12)
    def test_extra_pump_charge_moves_the_lock_offset(self):
        # A fixed extra charge q at every pulse must be cancelled by a longer dn pulse of q R / vc, where R is the
        # whole pump's R1 at N = 20 (13 kOhm), so 2 fC moves fb 45.8 ps earlier and -2 fC as much later.
        lines = (CASES / "model_params_small.txt").read_text()
        for charge in (2e-15, -2e-15):
            with tempfile.TemporaryDirectory() as folder:
                path = pathlib.Path(folder) / "extra.txt"
                path.write_text(re.sub(r"(?m)^(pump_extra_n\d+_v\d+_\d+_c) 0$", rf"\1 {charge!r}", lines))
                errors = sv_model.phase_step(self.corner, path, 0, 0.5675, 2e-9, 150)
            offset = -200e-12 * (1.8 / 0.5675 - 2) - charge * 13e3 / 0.5675
            self.assertAlmostEqual(errors[-1], offset, delta=12e-12)

    def worst_cases(self, params):
        output = sv_model.runs(self.corner, CASES / params, "loop")
        cases = {kind: (int(ratio), int(code), float(vc)) for kind, ratio, code, vc in
                 re.findall(r"worst\s+(\w+) at ratio (\d+) code (\d+) vc (\S+)", output)}
        return output, cases

    def test_sweep_picks_the_worst_whichever_end_it_sits(self):
        # Gain falling with the code puts the widest loop at low codes, early in the sweep, and the narrowest at
        # high codes, late; the other table swaps them
        falls, worst_falls = self.worst_cases("model_params_gain_falls.txt")
        rises, worst_rises = self.worst_cases("model_params_gain_rises.txt")
        self.assertLess(worst_falls["bandwidth"][1], 128)
        self.assertGreater(worst_falls["crossover"][1], 128)
        self.assertGreater(worst_rises["bandwidth"][1], 128)
        self.assertLess(worst_rises["crossover"][1], 128)

        # Both worst cases at ratio 20 (no parked units) worked again as a lone loop, with the down current that
        # the model's Python side takes as well (every gain at lock in these files is 1)
        for output, worst, kind, slopes, name, own, params in (
                (falls, worst_falls, "bandwidth", (0.2e9 / 0.36, 0.05e9 / 0.36), "bandwidth_hz", "bw_max_mhz",
                 "model_params_gain_falls.txt"),
                (rises, worst_rises, "crossover", (0.05e9 / 0.36, 0.2e9 / 0.36), "crossover_hz", "bw_min_mhz",
                 "model_params_gain_rises.txt")):
            ratio, code, vc = worst[kind]
            self.assertEqual(ratio, 20)
            kv = slopes[0] + (slopes[1] - slopes[0]) * code / 255
            scalars, _ = noise_budget.read_params(CASES / params)
            pump = fit.lock_current(scalars, ratio, vc, 1.8)
            self.assertAlmostEqual(pump / (vc * ratio / 260e3), 1, delta=1e-6)
            figures = self.loop(c2=61.5e-15 * ratio, c1=2.4e-12 * ratio, r2=173e3 / ratio, kv=kv, ratio=ratio, icp=pump)
            self.assertAlmostEqual(spice.printed(output, own) * 1e6 / figures[name], 1, delta=2e-3)

    def test_gain_rising_at_the_window_bottom_moves_the_widest_loop(self):
        # The gain at lock 1.5 times the down current at 0.40 VDD, in both ratios' sweeps, falling to 1 at 0.50 VDD
        lines = (CASES / "model_params_gain_falls.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "bottom.txt"
            path.write_text(re.sub(r"(?m)^(pump_lock_gain_n\d+_v40) 1$", r"\1 1.5", lines))
            steep = sv_model.runs(self.corner, path, "loop")
        plain, _ = self.worst_cases("model_params_gain_falls.txt")
        self.assertGreater(spice.printed(steep, "bw_max_mhz"), 1.1 * spice.printed(plain, "bw_max_mhz"))
        widest = re.search(r"worst\s+bandwidth at ratio \d+ code \d+ vc (\S+)", steep)
        self.assertLess(float(widest.group(1)), 0.45 * 1.8)

    def test_leg_three_reaches_only_the_ratios_that_use_it(self):
        # Leg 3 drawn at half its R2 (leg 4's length) is on at N = 10 to 15 only: the narrowest loop, at one of those
        # ratios, gets narrower, and the widest, at N = 20, stays as it was
        lines = (CASES / "model_params_gain_falls.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "leg3.txt"
            path.write_text(lines.replace("r2_leg3_ohm 21625", "r2_leg3_ohm 10812.5"))
            drawn = sv_model.runs(self.corner, path, "loop")
        design, worst = self.worst_cases("model_params_gain_falls.txt")
        self.assertIn(worst["crossover"][0], range(10, 16))
        self.assertEqual(worst["bandwidth"][0], 20)
        self.assertLess(spice.printed(drawn, "bw_min_mhz"), 0.8 * spice.printed(design, "bw_min_mhz"))
        self.assertEqual(spice.printed(drawn, "bw_max_mhz"), spice.printed(design, "bw_max_mhz"))

    def test_step_response_gives_phase_and_vcap_each_cycle(self):
        # The first up pulse lifts vcap from its preset within the first cycle, and vcap goes on rising to remove
        # the phase lead
        errors, vcaps = sv_model.step_response(self.corner, CASES / "model_params_small.txt", 0, 0.5675, 2e-9, 40)
        self.assertEqual((len(errors), len(vcaps)), (40, 40))
        self.assertGreater(vcaps[0], 0.5675 + 1e-4)
        self.assertLess(vcaps[0], 0.5675 + 20e-3)
        self.assertGreater(max(vcaps), vcaps[0] + 5e-3)
        self.assertEqual(errors, sv_model.phase_step(self.corner, CASES / "model_params_small.txt", 0, 0.5675, 2e-9,
                                                     40))

    def test_deposit_peak_is_linear_in_the_charge(self):
        # Code 0 locks 1.0 GHz at vc = 0.5675 V with Kv = 0.4 GHz/V. The charge first lifts vc by q / C2, which
        # shares into C1 with R2 C2, so the output runs ahead by about q R2 Kv / f before the pump takes it back.
        params = CASES / "model_params_small.txt"
        peak = sv_model.deposit_peak(self.corner, params, 0, 0.5675, 60e-15)
        self.assertAlmostEqual(sv_model.deposit_peak(self.corner, params, 0, 0.5675, 120e-15) / peak, 2, delta=1e-6)
        estimate = 60e-15 * (1 / (1 / 43.25e3 + 1 / 10.8125e3)) * 0.4
        self.assertGreater(peak, 0.6 * estimate)
        self.assertLess(peak, 1.1 * estimate)

        # Below mid-window the up side is the stronger, so a charge taken out of vc is answered faster, and above it
        # the dn side
        self.assertLess(sv_model.deposit_peak(self.corner, params, 0, 0.5675, -60e-15), peak)
        high = sv_model.deposit_peak(self.corner, params, 100, 0.95, 60e-15)
        self.assertLess(high, sv_model.deposit_peak(self.corner, params, 100, 0.95, -60e-15))

    def test_deposit_peak_output_missing_or_garbled_fails(self):
        original = sv_model.runs
        try:
            for output in ("assertion_failures = 0\n", "deposit_peak_s = late\nassertion_failures = 0\n",
                           "deposit_peak_s = 0\nassertion_failures = 0\n"):
                sv_model.runs = lambda *arguments, output=output: output
                with self.assertRaises(spice.SimulationError, msg=output):
                    sv_model.deposit_peak(self.corner, CASES / "model_params_small.txt", 0, 0.5675, 60e-15)
            sv_model.runs = lambda *arguments: "error 1e-10\nvcap 0.9\nerror 2e-10\n"
            with self.assertRaises(spice.SimulationError):
                sv_model.step_response(self.corner, CASES / "model_params_small.txt", 0, 0.5675, 2e-9, 2)
        finally:
            sv_model.runs = original
        with self.assertRaises(spice.SimulationError):
            sv_model.deposit_peak(self.corner, CASES / "model_params_small.txt", 0, 0.5675, 0.0)

    def test_chapter_nine_estimates(self):
        # Code 33 locks at vc = 0.8975 V in the small table, where Kv = 0.4 GHz/V; the dn side answers charge into
        # the filter with vc / R1 through slices 16 and 4
        output = sv_model.runs(self.corner, CASES / "model_params_small.txt", "estimates")
        found = re.search(r"estimate code (\d+) vc (\S+) kv (\S+)", output)
        vc, kv = float(found.group(2)), float(found.group(3))
        self.assertAlmostEqual(kv / 0.4e9, 1, delta=1e-3)
        charge, pump, capacitance = 60e-15, vc * 20 / 260e3, 20 * (2.4e-12 + 61.5e-15)
        step = charge / capacitance
        self.assertAlmostEqual(spice.printed(output, "set_trec_est_ns") / (charge / pump * 1e9), 1, delta=1e-4)
        self.assertAlmostEqual(spice.printed(output, "set_vc_step_est_mv") / (step * 1e3), 1, delta=1e-4)
        error = kv * step / (1e9 * (1e9 + kv * step))
        self.assertAlmostEqual(spice.printed(output, "set_period_error_est_fs") / (error * 1e15), 1, delta=1e-4)
        self.assertAlmostEqual(spice.printed(output, "set_tau_crit_est_us") / (1e9 * capacitance / (pump * kv) * 1e6),
                               1, delta=1e-4)
        self.assertAlmostEqual(spice.printed(output, "set200_charge_fc"), 80, delta=1e-6)
        # the settling is the sampled loop's own, with nothing added, and the event model's twin agrees with it
        self.assertEqual(spice.printed(output, "set_recovery_est_cycles"),
                         spice.printed(output, "set200_recovery_est_cycles"))
        self.assertAlmostEqual(spice.printed(output, "set_peak_model_ps") / spice.printed(output, "set_peak_est_ps"),
                               1, delta=0.05)

    def test_control_voltage_past_the_rail_fires_an_assertion(self):
        with self.assertRaises(spice.SimulationError):
            sv_model.phase_step(self.corner, CASES / "model_params_small.txt", 0, 2.5, 2e-9, 5)


# The curved tuning line of model_params_curved.txt: full slope about 0.5 VDD, falling towards the window's edges
# as vtoi's pairs near full steering
LINE_VDD = 1.8
LINE_GAIN = 600e6
LINE_BEND = 0.7
LINE_WIDTH = 0.03 * LINE_VDD
LINE_LOW = 0.38 * LINE_VDD
LINE_HIGH = 0.64 * LINE_VDD
# A cubic through the table's points follows the line's slope within 0.58 % at these points; the table's chord,
# which the model took before, misses it by 3.5 to 6.6 % next to the grid points at 0.40 and 0.60 VDD.
SLOPE_TOLERANCE = 0.01


def softplus(x):
    return max(x, 0.0) + math.log1p(math.exp(-abs(x)))


def line_shape(vc):
    return (vc + LINE_BEND * LINE_WIDTH * softplus((LINE_LOW - vc) / LINE_WIDTH)
            - LINE_BEND * LINE_WIDTH * softplus((vc - LINE_HIGH) / LINE_WIDTH))


def line_frequency(vc):
    return 1e9 + LINE_GAIN * (line_shape(vc) - line_shape(0.5 * LINE_VDD))


def line_slope(vc):
    return LINE_GAIN * (1 - LINE_BEND / (1 + math.exp((vc - LINE_LOW) / LINE_WIDTH))
                        - LINE_BEND / (1 + math.exp((LINE_HIGH - vc) / LINE_WIDTH)))


class CurvedTuningLine(ModelFolder):
    params = CASES / "model_params_curved.txt"

    def tuning(self, code, temperature, low, high, points, params=None):
        """(vc, frequency, Kv) of the model at evenly spaced vc on one code."""
        output = sv_model.runs(self.corner, params or self.params, "tuning",
                               [f"+code={code}", f"+temp={temperature}", f"+vc_low={low!r}", f"+vc_high={high!r}",
                                f"+points={points}"])
        found = [tuple(float(word) for word in line.split()[1:]) for line in output.splitlines()
                 if line.startswith("tuning ")]
        self.assertEqual(len(found), points)
        return found

    def edges(self, code=0, temperature=27, params=None):
        """The model near 0.40 and 0.60 VDD, in steps of 0.001 VDD from 0.005 VDD below to 0.005 VDD above."""
        return [point for middle in (0.40, 0.60)
                for point in self.tuning(code, temperature, (middle - 0.005) * LINE_VDD, (middle + 0.005) * LINE_VDD,
                                         11, params)]

    def test_file_is_the_line_on_the_table_grid(self):
        _, table = noise_budget.read_params(self.params)
        rows = table[(table[:, 0] == 27) & (table[:, 1] == 0)]
        np.testing.assert_allclose(np.sort(rows[:, 2]), np.array(fit.TABLE_VC) * LINE_VDD, rtol=1e-6)
        for _, _, vc, frequency in rows:
            self.assertAlmostEqual(frequency / line_frequency(vc), 1, delta=1e-10)

    def test_kv_near_the_window_edges_is_the_local_slope(self):
        _, table = noise_budget.read_params(self.params)
        rows = table[(table[:, 0] == 27) & (table[:, 1] == 0)]
        order = np.argsort(rows[:, 2])
        grid, frequencies = rows[order, 2], rows[order, 3]
        chord_misses = []
        for vc, frequency, kv in self.edges():
            self.assertAlmostEqual(kv / line_slope(vc), 1, delta=SLOPE_TOLERANCE, msg=vc)
            self.assertAlmostEqual(frequency / line_frequency(vc), 1, delta=1e-4, msg=vc)
            index = int(np.clip(np.searchsorted(grid, vc, side="left") - 1, 0, len(grid) - 2))
            chord = (frequencies[index + 1] - frequencies[index]) / (grid[index + 1] - grid[index])
            chord_misses.append(abs(chord / line_slope(vc) - 1))
        # the chord either side of 0.40 and of 0.60 VDD
        self.assertGreater(min(chord_misses[4], chord_misses[6], chord_misses[15], chord_misses[17]), 0.03)

    def test_code_between_columns_and_twice_the_slope(self):
        # code 255 runs 4.8 times slower, and the line at 125 C has twice the slope
        share = 100 / 255
        for vc, _, kv in self.tuning(100, 27, 0.70, 0.74, 5):
            self.assertAlmostEqual(kv / (line_slope(vc) * (1 - share + share / 4.8)), 1, delta=SLOPE_TOLERANCE)
        cool, warm, hot = (self.edges(temperature=temperature) for temperature in (27, 76, 125))
        for (vc, _, kv), (_, _, kv_warm), (_, _, kv_hot) in zip(cool, warm, hot):
            self.assertAlmostEqual(kv_hot / kv, 2, delta=1e-6, msg=vc)
            self.assertAlmostEqual(kv_warm / kv, 1.5, delta=1e-6, msg=vc)

    def test_falling_line_gives_a_negative_kv(self):
        lines = self.params.read_text().splitlines()
        falling = pathlib.Path(self.folder.name) / "falling.txt"
        falling.write_text("\n".join(f"osc {' '.join(line.split()[1:4])} {2.6e9 - float(line.split()[4]):.12g}"
                                     if line.startswith("osc ") else line for line in lines) + "\n")
        for (vc, _, kv), (_, _, kv_falling) in zip(self.edges(), self.edges(params=falling)):
            self.assertAlmostEqual(kv_falling / kv, -1, delta=1e-9, msg=vc)

    def test_python_mirror_is_the_model(self):
        # The second file drops a vc point at 125 C, which takes the model off its cache to the grid of each
        # temperature.
        uneven = pathlib.Path(self.folder.name) / "uneven.txt"
        uneven.write_text("".join(line + "\n" for line in self.params.read_text().splitlines()
                                  if not line.startswith(("osc 125 0 0.81 ", "osc 125 255 0.81 "))))
        for params in (self.params, uneven):
            self.mirror(params)

    def mirror(self, params):
        scalars, table = noise_budget.read_params(params)
        rows = table[table[:, 0] == 27]
        codes, vcs = np.unique(rows[:, 1]), np.unique(rows[:, 2])
        grid = np.array([[rows[(rows[:, 1] == code) & (rows[:, 2] == vc)][0, 3] for vc in vcs] for code in codes])
        for code in (0, 100, 255):
            # from beyond the table's lower end to beyond its upper end, across every grid point
            for vc, frequency, kv in self.tuning(code, 27, 0.45, 1.35, 91, params):
                self.assertAlmostEqual(noise_budget.table_frequency(table, 27, code, vc) / frequency, 1, delta=1e-10)
                self.assertAlmostEqual(noise_budget.table_slope(table, 27, code, vc), kv, delta=1e-6 * LINE_GAIN)
                mirrored = fit.table_point(codes, vcs / scalars["vdd"], grid, code, vc / scalars["vdd"])
                self.assertAlmostEqual(mirrored[0] / frequency, 1, delta=1e-10)
                self.assertAlmostEqual(mirrored[1] / scalars["vdd"], kv, delta=1e-6 * LINE_GAIN)


if __name__ == "__main__":
    unittest.main()


class ModelLockVc(unittest.TestCase):
    def test_the_loop_bench_lock_is_where_the_model_runs_at_the_target(self):
        # On the curved line the cubic and the old straight segments differ by several mV between grid points
        import loop_bench
        params = CASES / "model_params_curved.txt"
        scalars, _ = noise_budget.read_params(params)
        with tempfile.TemporaryDirectory() as folder:
            for code in (10, 40):
                vc = loop_bench.model_lock_vc(params, code)
                output = sv_model.runs(Folder(folder), params, "lookup",
                                       [f"+code={code}", f"+vc={vc:.9g}", f"+temp={scalars['temp']:g}"])
                self.assertAlmostEqual(spice.printed(output, "freq") / spice.TARGET, 1, delta=1e-7)

    def test_a_code_that_never_reaches_the_target_fails(self):
        import loop_bench
        with self.assertRaises(spice.SimulationError):
            loop_bench.model_lock_vc(CASES / "model_params_ss_fitted.txt", 40)
