import math
import os
import pathlib
import re
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import sv_model  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.8
TREF = 20e-9


def square(edges_up, edges_down, stop, step=1e-12, edge=20e-12):
    """A wave that rises at edges_up and falls at edges_down, with linear edges of the given length."""
    time = np.arange(0, stop, step)
    voltage = np.zeros_like(time)
    for rise in edges_up:
        voltage += np.clip((time - rise) / edge, 0, 1)
    for fall in edges_down:
        voltage -= np.clip((time - fall) / edge, 0, 1)
    return time, VDD * voltage


def pulses(starts, widths, stop, step=2e-12):
    starts = np.asarray(starts)
    return square(starts, starts + np.asarray(widths), stop, step)


class PointFrequencies(unittest.TestCase):
    def test_two_windows(self):
        first = 1e-9 + np.arange(0, 20e-9, 1 / 1.5e9)
        second = 30e-9 + np.arange(0, 30e-9, 1 / 0.4e9)
        rises = np.concatenate([first, second])
        time, voltage = square(rises, rises + 0.2e-9, 62e-9, step=2e-12)
        result = fit.point_frequencies(time, voltage, VDD / 2, [(0, 21e-9), (29e-9, 61e-9)])
        np.testing.assert_allclose(result, [1.5e9, 0.4e9], rtol=1e-3)

    def test_window_without_edges_fails(self):
        time, voltage = square([1e-9], [2e-9], 10e-9)
        with self.assertRaises(measure.MeasureError):
            fit.point_frequencies(time, voltage, VDD / 2, [(3e-9, 9e-9)])


class Resistance(unittest.TestCase):
    def test_up_and_down(self):
        vc = np.linspace(0.54, 1.26, 9)
        resistance = 13e3
        self.assertAlmostEqual(fit.fit_resistance(VDD - vc, (VDD - vc) / resistance), resistance, delta=1)
        self.assertAlmostEqual(fit.fit_resistance(vc, vc / (2 * resistance)), 2 * resistance, delta=1)

    def test_wrong_sign_fails(self):
        vc = np.linspace(0.54, 1.26, 9)
        with self.assertRaises(measure.MeasureError):
            fit.fit_resistance(vc, -vc / 13e3)

    def test_mismatched_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            fit.fit_resistance([0.5, 0.6, 0.7], [1e-5, 2e-5])


class ResetOverlap(unittest.TestCase):
    def overlap(self, up_start, dn_start, up_width, dn_width):
        starts = 2e-9 + TREF * np.arange(4)
        time, up = pulses(starts + up_start, [up_width] * 4, 4 * TREF)
        _, dn = pulses(starts + dn_start, [dn_width] * 4, 4 * TREF)
        return fit.reset_overlap(time, up, dn, VDD / 2, 10e-9)

    def test_aligned(self):
        self.assertAlmostEqual(self.overlap(0, 0, 190e-12, 200e-12), 190e-12, delta=3e-12)

    def test_either_edge_first(self):
        self.assertAlmostEqual(self.overlap(0, 50e-12, 400e-12, 200e-12), 200e-12, delta=3e-12)
        self.assertAlmostEqual(self.overlap(50e-12, 0, 200e-12, 400e-12), 200e-12, delta=3e-12)

    def test_no_pulses_fail(self):
        time = np.linspace(0, 80e-9, 1000)
        with self.assertRaises(measure.MeasureError):
            fit.reset_overlap(time, 0 * time, 0 * time, VDD / 2, 10e-9)


class Fundamental(unittest.TestCase):
    def test_amplitude_under_drift_and_harmonic(self):
        time = np.linspace(0, 100e-9, 20001)
        voltage = (0.9 + 2e5 * time + 1e-3 * np.sin(2 * np.pi * 50e6 * time + 0.7)
                   + 3e-3 * np.sin(2 * np.pi * 100e6 * time))
        self.assertAlmostEqual(fit.fundamental(time, voltage, 50e6, 20e-9, 80e-9), 1e-3, delta=2e-5)

    def test_pulse_train(self):
        # A rectangular step of height h every period with duty d has a fundamental of 2 h sin(pi d) / pi.
        time = np.linspace(0, 100e-9, 40001)
        voltage = 0.9 + 4e-3 * (((time / TREF) % 1) < 0.25)
        expected = 2 * 4e-3 * math.sin(math.pi * 0.25) / math.pi
        self.assertAlmostEqual(fit.fundamental(time, voltage, 50e6, 20e-9, 80e-9), expected, delta=2e-5)

    def test_empty_window_fails(self):
        time = np.linspace(0, 10e-9, 100)
        with self.assertRaises(measure.MeasureError):
            fit.fundamental(time, 0 * time, 50e6, 20e-9, 40e-9)


class Filter(unittest.TestCase):
    def test_recovers_r2_c1_c2(self):
        r2, c1, c2 = 8.65e3, 48e-12, 1.23e-12
        frequency = np.logspace(4, 8.3, 44)
        s = 2j * np.pi * frequency
        impedance = 1 / (s * c2 + 1 / (r2 + 1 / (s * c1)))
        result = fit.fit_filter(frequency, impedance)
        np.testing.assert_allclose(result[:3], [r2, c1, c2], rtol=1e-6)

    def test_series_resistance_kept_apart(self):
        r2, c1, c2 = 8.65e3, 48e-12, 1.23e-12
        frequency = np.logspace(4, 8.3, 44)
        impedance = fit.filter_impedance(frequency, r2, c1, c2, 35.0)
        np.testing.assert_allclose(fit.fit_filter(frequency, impedance), [r2, c1, c2, 35.0], rtol=1e-4)

    def test_c2_and_c1_are_not_swapped(self):
        r2, c1, c2 = 17.3e3, 24e-12, 0.6e-12
        frequency = np.logspace(4, 8.3, 44)
        result = fit.fit_filter(frequency, fit.filter_impedance(frequency, r2, c1, c2))
        self.assertGreater(result[1], 10 * result[2])

    def test_plain_capacitor_fails(self):
        frequency = np.logspace(4, 8.3, 44)
        with self.assertRaises(measure.MeasureError):
            fit.fit_filter(frequency, 1 / (2j * np.pi * frequency * 50e-12))

    def test_garbled_impedance_fails(self):
        with self.assertRaises(measure.MeasureError):
            fit.fit_filter([1e4, 1e5, 1e6, 1e7], [1 - 1j, np.nan, 2 - 1j, 1 - 1j])


class FilterLegs(unittest.TestCase):
    frequency = np.array([4e6, 5e6, 6.3e6, 8e6, 10e6])
    # R2 and C2 of each leg, a little off the binary weights, and the loss and capacitance of every leg off
    legs = [(192e3, 38e-15), (93e3, 98e-15), (45e3, 218e-15), (22e3, 457e-15), (11e3, 933e-15)]
    idle = (253e3, 179e-15)

    def admittance(self, legs=None, idle=None):
        legs, idle = legs or self.legs, idle or self.idle
        omega = 2 * np.pi * self.frequency
        columns = {"frequency": self.frequency}
        for name, icp in fit.LEG_CODES:
            on = [legs[k] for k in range(fit.FILTER_LEGS) if icp >> k & 1]
            columns[f"yre_{name}"] = (1 / idle[0] + sum(1 / r2 for r2, _ in on)) * np.ones_like(omega)
            columns[f"yim_{name}"] = omega * (idle[1] + sum(c2 for _, c2 in on))
        return columns

    def test_known_legs_read_back(self):
        params = fit.leg_values(self.admittance())
        for k, (r2, c2) in enumerate(self.legs):
            self.assertAlmostEqual(params[f"r2_leg{k}_ohm"] / r2, 1, delta=1e-9)
            self.assertAlmostEqual(params[f"c2_leg{k}_f"] / c2, 1, delta=1e-9)
        self.assertAlmostEqual(params["r2_legs_off_ohm"] / self.idle[0], 1, delta=1e-9)
        self.assertAlmostEqual(params["c2_legs_off_f"] / self.idle[1], 1, delta=1e-9)

    def test_legs_of_a_ratio_add_up(self):
        params = fit.leg_values(self.admittance())
        for ratio, legs in ((20, (2, 4)), (10, (1, 3)), (11, (0, 1, 3))):
            r2, c2 = fit.legs_filter(params, ratio)
            self.assertAlmostEqual(r2 * (1 / self.idle[0] + sum(1 / self.legs[k][0] for k in legs)), 1, delta=1e-9)
            self.assertAlmostEqual(c2 / (self.idle[1] + sum(self.legs[k][1] for k in legs)), 1, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            fit.legs_filter(params, 0)

    def test_leg_drawn_at_the_next_weight_reads_half(self):
        # leg 3 drawn at leg 4's length: off at N = 20, so only its own sweep shows it
        legs = list(self.legs)
        legs[3] = (self.legs[4][0], self.legs[3][1])
        params = fit.leg_values(self.admittance(legs=legs))
        self.assertAlmostEqual(params["r2_leg3_ohm"], self.legs[4][0], delta=1e-3)
        self.assertAlmostEqual(fit.legs_filter(params, 20)[0], fit.legs_filter(fit.leg_values(self.admittance()), 20)[0])

    def test_agreement_with_the_fit_at_n20(self):
        params = fit.leg_values(self.admittance())
        r2, c2 = fit.legs_filter(params, 20)
        fit.check_legs(params, r2 * 1.009, c2 / 1.009)
        for whole in ((r2 * 1.02, c2), (r2 / 1.02, c2), (r2, c2 * 1.02), (r2, c2 / 1.02)):
            with self.assertRaises(measure.MeasureError, msg=whole):
                fit.check_legs(params, *whole)

    def test_whole_filter_reads_the_legs_of_the_ratio_together(self):
        r2, c2 = fit.whole_filter(self.admittance())
        self.assertAlmostEqual(r2 * (1 / self.idle[0] + 1 / self.legs[2][0] + 1 / self.legs[4][0]), 1, delta=1e-9)
        self.assertAlmostEqual(c2 / (self.idle[1] + self.legs[2][1] + self.legs[4][1]), 1, delta=1e-9)
        params = fit.leg_values(self.admittance())
        fit.check_legs(params, r2, c2)

    def test_a_leg_that_does_not_add_up_in_the_whole_fails(self):
        columns = self.admittance()
        columns["yre_whole"] = columns["yre_whole"] * 1.05
        params = fit.leg_values(columns)
        with self.assertRaises(measure.MeasureError):
            fit.check_legs(params, *fit.whole_filter(columns))

    def test_swapped_sign_fails(self):
        columns = self.admittance()
        columns["yim_leg2"] = -columns["yim_leg2"]
        with self.assertRaises(measure.MeasureError):
            fit.leg_values(columns)
        columns = self.admittance()
        columns["yre_leg0"], columns["yre_off"] = columns["yre_off"], columns["yre_leg0"]
        with self.assertRaises(measure.MeasureError):
            fit.leg_values(columns)

    def test_missing_or_short_records_fail(self):
        columns = self.admittance()
        del columns["yre_leg3"]
        with self.assertRaises(measure.MeasureError):
            fit.leg_values(columns)
        columns = self.admittance()
        columns["yim_leg1"] = columns["yim_leg1"][:3]
        with self.assertRaises(measure.MeasureError):
            fit.leg_values(columns)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                fit.read_legs(pathlib.Path(folder) / "fit_legs.txt")

    def test_each_sweep_turns_on_its_own_leg(self):
        class Corner:
            vdd, header, netlist = VDD, "header.spice", "cells.spice"

        text = fit.legs_deck(Corner(), "fit_legs.txt")
        levels, sweeps = {}, []
        for line in text.splitlines():
            found = re.match(r"alter vicp(\d) dc = (\S+)$", line)
            if found:
                levels[int(found.group(1))] = float(found.group(2))
            elif line.startswith("ac "):
                sweeps.append(dict(levels))
        records = re.findall(r"wrdata fit_legs\.txt\.(\w+) ", text)
        self.assertEqual(records, [name for name, _ in fit.LEG_CODES])
        for (name, icp), state in zip(fit.LEG_CODES, sweeps):
            self.assertEqual(state, {bit: VDD if icp >> bit & 1 else 0.0 for bit in range(fit.FILTER_LEGS)}, msg=name)


class Deposits(unittest.TestCase):
    def record(self, charges=(43e-15, 52e-15), leak=1e-9, stop=None):
        # pump pulses at every reference edge, a small steady leak, and each charge rising over 50 ps and decaying
        # over 200 ps after its strike
        stop = stop or fit.deposit_time(fit.DEPOSIT_CYCLES[-1]) + TREF - fit.DEPOSIT_DELAY
        time = np.arange(0, stop, 2e-12)
        current = leak + np.zeros_like(time)
        for edge in 2e-9 + TREF * np.arange(int(stop / TREF) + 1):
            current += 5e-15 / 0.2e-9 * ((time >= edge) & (time < edge + 0.2e-9))
        for cycle, charge in zip(fit.DEPOSIT_CYCLES, charges):
            after = time - fit.deposit_time(cycle)
            shape = np.exp(-np.maximum(after, 0) / 200e-12) - np.exp(-np.maximum(after, 0) / 50e-12)
            current += charge / 150e-12 * shape
        return time, current

    def test_known_charges(self):
        for charges in ((43e-15, 52e-15), (52e-15, 43e-15)):
            found = fit.deposit_charges(*self.record(charges))
            np.testing.assert_allclose(found, charges, rtol=2e-3)

    def test_leak_cancels(self):
        found = fit.deposit_charges(*self.record(leak=20e-9))
        np.testing.assert_allclose(found, (43e-15, 52e-15), rtol=2e-3)

    def test_short_or_garbled_record_fails(self):
        time, current = self.record(stop=fit.deposit_time(fit.DEPOSIT_CYCLES[-1]) + 2e-9)
        with self.assertRaises(measure.MeasureError):
            fit.deposit_charges(time, current)
        time, current = self.record()
        current[len(current) // 2] = np.nan
        with self.assertRaises(measure.MeasureError):
            fit.deposit_charges(time, current)

    def test_deck_strikes_after_the_ripple_window(self):
        class Corner:
            vdd, header, netlist = VDD, "header.spice", "cells.spice"

        text = fit.ripple_deck(Corner(), "fit_ripple.txt")
        strikes = re.findall(r"istrike\d 0 sw4 exp\(0 (\S+) (\S+) 1e-11 (\S+) 1e-10\)", text)
        self.assertEqual(len(strikes), 2)
        last_ripple = 2e-9 + fit.RIPPLE_CYCLES[1] * TREF
        for (amplitude, start, _), charge in zip(strikes, fit.DEPOSIT_CHARGES):
            self.assertAlmostEqual(float(amplitude) * 90e-12 / charge, 1, delta=1e-4)
            self.assertGreater(float(start), last_ripple)

    def test_deck_delays_fb_by_the_lead(self):
        class Corner:
            vdd, header, netlist = VDD, "header.spice", "cells.spice"

        for lead in (0.0, 150e-12):
            text = fit.ripple_deck(Corner(), "fit_ripple.txt", lead)
            ref = re.search(r"(?m)^vclk clk 0 pulse\(0 \S+ (\S+) ", text)
            fb = re.search(r"(?m)^vclkf clkf 0 pulse\(0 \S+ (\S+) ", text)
            self.assertAlmostEqual(float(fb.group(1)) - float(ref.group(1)), lead, delta=1e-15)
            self.assertRegex(text, r"(?m)^xi3p fb clkfb ")
            self.assertRegex(text, r"(?m)^xi2p ref clkb ")


class PumpCharge(unittest.TestCase):
    """A pump whose charge per cycle is gain * lead plus a fixed part, and R1 legs that the formula reads."""

    R_UP, R_DN, RESET = 13e3, 12.5e3, 190e-12

    def record(self, gain=150e-6, offset=2e-15, extra=0.0, step=2e-12, swap=False):
        ref, fb = fit.charge_edges()
        if swap:
            ref, fb = fb, ref
        stop = fit.CHARGE_START + fit.CHARGE_PERIOD * len(fit.CHARGE_LEADS)
        time, ref_wave = square(ref, ref + 4e-9, stop, step)
        _, fb_wave = square(fb, fb + 4e-9, stop, step)
        # the edges are 20 ps ramps, so they cross mid-supply 10 ps after the times given
        ref, fb = ref + 10e-12, fb + 10e-12
        current = np.zeros_like(time)
        for first, second in zip(ref, fb):
            charge = gain * (second - first) + offset + extra
            start = min(first, second)
            current += charge / 0.5e-9 * ((time >= start) & (time < start + 0.5e-9))
        return time, ref_wave, fb_wave, np.full_like(time, 0.9), current

    def charges(self, **kwargs):
        return fit.cycle_charges(*self.record(**kwargs), VDD / 2, self.R_UP, self.R_DN, self.RESET, VDD)

    def test_known_charge_and_formula(self):
        charges, models = self.charges()
        leads = np.asarray(fit.CHARGE_LEADS)
        # the record's 0.5 ns pulses are sampled every 2 ps, so each charge is good to one sample in 250
        np.testing.assert_allclose(charges, 150e-6 * leads + 2e-15, rtol=5e-3, atol=0.05e-15)
        expected = (0.9 / self.R_UP * (np.maximum(leads, 0) + self.RESET)
                    - 0.9 / self.R_DN * (np.maximum(-leads, 0) + self.RESET))
        np.testing.assert_allclose(models, expected, atol=0.05e-15)

    def test_slope_and_crossing(self):
        leads = np.array(fit.CHARGE_LEADS[1:])
        for gain in (150e-6, 75e-6):
            slope, crossing = fit.local_slope(leads, gain * (leads + 140e-12))
            self.assertAlmostEqual(slope / gain, 1, delta=1e-9)
            self.assertAlmostEqual(crossing, -140e-12, delta=1e-15)

    def test_slope_beside_a_kink_is_the_crossing_side(self):
        # The slope halves below -215 ps, between grid points, and the charge crosses zero at -150 ps
        leads = np.array(fit.CHARGE_GRID)
        kink = -215e-12
        charges = np.where(leads >= kink, 70e-6 * (leads + 150e-12),
                           70e-6 * (kink + 150e-12) + 35e-6 * (leads - kink))
        slope, crossing = fit.local_slope(leads, charges)
        self.assertAlmostEqual(slope / 70e-6, 1, delta=1e-9)
        self.assertAlmostEqual(crossing, -150e-12, delta=1e-15)
        # the same curve read at two sparse points either side gives the mixed chord, not the local slope
        sparse = np.array([-1e-9, -300e-12, -100e-12, 0.0, 1e-9])
        sparse_charges = np.interp(sparse, leads, charges)
        chord, _ = fit.local_slope(sparse, sparse_charges)
        self.assertLess(chord / 70e-6, 0.9)

    def test_steeper_near_the_crossing_is_the_local_slope(self):
        leads = np.array(fit.CHARGE_GRID)
        shifted = leads + 150e-12
        charges = 70e-6 * shifted + 3e-15 * np.tanh(shifted / 40e-12)
        slope, crossing = fit.local_slope(leads, charges)
        self.assertAlmostEqual(crossing, -150e-12, delta=1e-12)
        self.assertGreater(slope, 1.5 * 70e-6)

    def test_lock_lead(self):
        # a down side that wins the overlap by 10 fC locks with up leading by 10 fC over the gain
        def lead_of(**kwargs):
            time, ref, fb, _, current = self.record(**kwargs)
            return fit.lock_lead(time, ref, fb, current, VDD)

        self.assertAlmostEqual(lead_of(gain=75e-6, offset=-10e-15), 10e-15 / 75e-6, delta=2e-12)
        self.assertAlmostEqual(lead_of(gain=150e-6, offset=2e-15), -2e-15 / 150e-6, delta=1e-12)
        self.assertAlmostEqual(lead_of(gain=75e-6, offset=12e-15), -12e-15 / 75e-6, delta=2e-12)
        with self.assertRaises(measure.MeasureError):
            lead_of(swap=True)

    def test_swapped_edges_or_a_falling_charge_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.charges(swap=True)
        leads = np.array(fit.CHARGE_LEADS[1:])
        with self.assertRaises(measure.MeasureError):
            fit.local_slope(leads, -70e-6 * leads)
        with self.assertRaises(measure.MeasureError):
            fit.local_slope(leads, 70e-6 * leads + 1e-12)
        with self.assertRaises(measure.MeasureError):
            fit.local_slope(leads, np.where(leads > 0, np.nan, 70e-6 * leads))

    def test_short_or_garbled_record_fails(self):
        time, ref, fb, vc, current = self.record()
        cut = len(time) * 3 // 4
        with self.assertRaises(measure.MeasureError):
            fit.cycle_charges(time[:cut], ref[:cut], fb[:cut], vc[:cut], current[:cut], VDD / 2, self.R_UP,
                              self.R_DN, self.RESET, VDD)
        current[len(current) // 2] = np.nan
        with self.assertRaises(measure.MeasureError):
            fit.cycle_charges(time, ref, fb, vc, current, VDD / 2, self.R_UP, self.R_DN, self.RESET, VDD)


class LockCurrent(unittest.TestCase):
    """The model's small-signal pump current from the six fitted gains at lock."""

    def params(self, gain=lambda ratio, share: 1.0):
        values = {}
        for k in range(5):
            values[f"r1_up_slice{k}_ohm"] = 130e3 / 2 ** k
            values[f"r1_dn_slice{k}_ohm"] = 260e3 / 2 ** k
        for ratio in fit.CHARGE_RATIOS:
            for share in fit.CHARGE_SHARES:
                values[f"pump_lock_gain_{fit.charge_name(ratio, share)}"] = gain(ratio, share)
        return values

    def test_down_current_of_the_ratio_times_the_gain(self):
        # the up side is twice as strong and must not count
        self.assertAlmostEqual(fit.lock_current(self.params(), 20, 0.72, VDD) / (0.72 * 20 / 260e3), 1, delta=1e-12)
        self.assertAlmostEqual(fit.lock_current(self.params(), 13, 0.9, VDD) / (0.9 * 13 / 260e3), 1, delta=1e-12)
        doubled = self.params(lambda ratio, share: 2.0)
        self.assertAlmostEqual(fit.lock_current(doubled, 10, 1.08, VDD) / (1.08 * 10 / 260e3), 2, delta=1e-12)

    def test_gain_is_linear_in_vc_and_ratio_and_held_beyond(self):
        params = self.params(lambda ratio, share: {0.40: 1.5, 0.50: 1.0, 0.60: 0.8}[share] * (1.2 if ratio == 10 else 1))
        gain = lambda ratio, vc: fit.lock_current(params, ratio, vc, VDD) / (vc * ratio / 260e3)
        self.assertAlmostEqual(gain(20, 0.45 * VDD), 1.25, delta=1e-12)
        self.assertAlmostEqual(gain(20, 0.55 * VDD), 0.9, delta=1e-12)
        self.assertAlmostEqual(gain(20, 0.30 * VDD), 1.5, delta=1e-12)
        self.assertAlmostEqual(gain(20, 0.70 * VDD), 0.8, delta=1e-12)
        self.assertAlmostEqual(gain(10, 0.40 * VDD), 1.8, delta=1e-12)
        self.assertAlmostEqual(gain(15, 0.40 * VDD), 1.65, delta=1e-12)

    def test_missing_gain_fails(self):
        params = self.params()
        del params[f"pump_lock_gain_{fit.charge_name(10, 0.6)}"]
        with self.assertRaises(KeyError):
            fit.lock_current(params, 20, 0.9, VDD)

    def test_grid_is_the_models(self):
        text = (pathlib.Path(fit.__file__).parent / "gorset_pkg.sv").read_text()
        points = int(re.search(r"CHARGE_POINTS = (\d+);", text).group(1))
        leads = re.search(r"charge_leads \[0:CHARGE_POINTS-1\] = '\{([^}]*)\}", text).group(1)
        shares = re.search(r"charge_shares \[0:CHARGE_VCS-1\] = '\{([^}]*)\}", text).group(1)
        self.assertEqual(points, len(fit.CHARGE_GRID))
        np.testing.assert_allclose([float(value) for value in leads.split(",")], fit.CHARGE_GRID, rtol=0, atol=1e-18)
        np.testing.assert_allclose([float(value) for value in shares.split(",")], fit.CHARGE_SHARES)


class ParkedUnit(unittest.TestCase):
    def run_unit(self, tau, step):
        # vcap follows a step with its own time constant; the unit is a series RC to vss.
        time = np.linspace(0, 5e-6, 50001)
        vcap = 0.81 + step * (1 - np.exp(-np.maximum(time - 20e-9, 0) / 0.4e-6))
        stored = np.empty_like(time)
        stored[0] = vcap[0]
        for k in range(1, len(time)):
            dt = time[k] - time[k - 1]
            stored[k] = stored[k - 1] + dt * (vcap[k] - stored[k - 1]) / tau
        return fit.park_time_constant(time, vcap, vcap - stored)

    def test_time_constant(self):
        self.assertAlmostEqual(self.run_unit(2.4e-6, 0.17) / 2.4e-6, 1, delta=0.01)
        self.assertAlmostEqual(self.run_unit(1.2e-6, -0.17) / 1.2e-6, 1, delta=0.01)

    def test_no_change_fails(self):
        time = np.linspace(0, 5e-6, 101)
        with self.assertRaises(measure.MeasureError):
            fit.park_time_constant(time, 0.9 + 0 * time, 0 * time)


class ComparatorOffset(unittest.TestCase):
    def decisions(self, offset, flip_every=0):
        step = 0.2e-9
        time = np.arange(0, 64 * TREF, step)
        clock = VDD * (((time - 10e-9) / TREF) % 1 < 0.5)
        difference = -6e-3 + 12e-3 * np.clip((time - 40e-9) / (60 * TREF), 0, 1)
        q = np.zeros_like(time)
        for index, fall in enumerate(fit.falling_edges(time, clock, VDD / 2)):
            value = np.interp(fall - 0.3e-9, time, difference)
            decided = value > offset
            if flip_every and index % flip_every == 0 and abs(value - offset) > 1e-3:
                decided = not decided
            q[(time >= fall + 1e-9) & (time < fall + TREF)] = VDD * decided
        return fit.decision_offset(time, clock, difference, q, VDD / 2)

    def test_signed_offset(self):
        self.assertAlmostEqual(self.decisions(1.5e-3)[0], 1.5e-3, delta=0.15e-3)
        self.assertAlmostEqual(self.decisions(-2.0e-3)[0], -2.0e-3, delta=0.15e-3)
        self.assertEqual(self.decisions(1.5e-3)[1], 0)

    def test_isolated_wrong_decisions(self):
        offset, wrong = self.decisions(1.0e-3, flip_every=7)
        self.assertAlmostEqual(offset, 1.0e-3, delta=0.15e-3)
        self.assertGreaterEqual(wrong, 8)

    def test_no_decision_change_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.decisions(10e-3)

    def test_larger_keeps_sign_in_either_order(self):
        self.assertEqual(fit.larger(1e-3, -2e-3), -2e-3)
        self.assertEqual(fit.larger(-2e-3, 1e-3), -2e-3)
        self.assertEqual(fit.larger(3e-3, -2e-3), 3e-3)


class SlipThreshold(unittest.TestCase):
    def record(self, threshold, widths):
        starts = TREF * np.arange(1, len(widths) + 1) + 1e-9
        time, pulse = pulses(starts, widths, (len(widths) + 2) * TREF, step=5e-12)
        slip = np.zeros_like(time)
        for start, width in zip(starts, widths):
            if width >= threshold:
                slip[(time >= start + width + 0.3e-9) & (time < start + 14e-9)] = VDD
        return time, pulse, slip

    def test_threshold(self):
        widths = 2.0e-9 + 25e-12 * np.arange(60)
        time, pulse, slip = self.record(3.2e-9, widths)
        self.assertAlmostEqual(fit.pulse_threshold(time, pulse, slip, VDD / 2, 0.0), 3.1875e-9, delta=5e-12)

    def test_power_up_state_ignored(self):
        widths = np.concatenate([[0.2e-9] * 3, 2.0e-9 + 25e-12 * np.arange(60)])
        time, pulse, slip = self.record(3.2e-9, widths)
        slip[time < 35e-9] = VDD
        self.assertAlmostEqual(fit.pulse_threshold(time, pulse, slip, VDD / 2, 2 * TREF), 3.1875e-9, delta=5e-12)
        with self.assertRaises(measure.MeasureError):
            fit.pulse_threshold(time, pulse, slip, VDD / 2, 0.0)

    def test_pulses_ending_after_the_edge(self):
        # dn pulses from an early fb start before the reference edge and end 0.2 ns after it
        widths = 2.4e-9 + 25e-12 * np.arange(60)
        ends = TREF * np.arange(1, 61) + 0.2e-9
        time, pulse = square(ends - widths, ends, 62 * TREF, step=5e-12)
        slip = np.zeros_like(time)
        for end, width in zip(ends, widths):
            if width >= 3.1e-9:
                slip[(time >= end + 0.3e-9) & (time < end + 14e-9)] = VDD
        self.assertAlmostEqual(fit.pulse_threshold(time, pulse, slip, VDD / 2, 0.0, sample=9.9e-9), 3.0875e-9,
                               delta=5e-12)

    def test_missed_set_fails(self):
        widths = 2.0e-9 + 25e-12 * np.arange(60)
        time, pulse, slip = self.record(3.2e-9, widths)
        # clear slip in the cycle of the widest pulse
        slip[time > 60 * TREF] = 0
        with self.assertRaises(measure.MeasureError):
            fit.pulse_threshold(time, pulse, slip, VDD / 2, 0.0)

    def test_never_set_fails(self):
        widths = 2.0e-9 + 25e-12 * np.arange(20)
        time, pulse, slip = self.record(5e-9, widths)
        with self.assertRaises(measure.MeasureError):
            fit.pulse_threshold(time, pulse, slip, VDD / 2, 0.0)


class RampHold(unittest.TestCase):
    def record(self, hold, count=8):
        starts = TREF * np.arange(1, count + 1) + 1e-9
        widths = 2.0e-9 + 0.5e-9 * np.arange(count)
        time, pulse = pulses(starts, widths, (count + 1) * TREF, step=5e-12)
        _, reset = square(starts + widths + hold, starts + TREF - 2e-9, (count + 1) * TREF, step=5e-12)
        return time, pulse, reset

    def test_hold(self):
        time, pulse, reset = self.record(3.0e-9)
        self.assertAlmostEqual(fit.ramp_hold(time, pulse, reset, VDD / 2, 0.0), 3.0e-9, delta=20e-12)

    def test_longer_hold(self):
        time, pulse, reset = self.record(6.0e-9)
        self.assertAlmostEqual(fit.ramp_hold(time, pulse, reset, VDD / 2, 0.0), 6.0e-9, delta=20e-12)

    def test_reset_after_the_next_pulse_fails(self):
        time, pulse, reset = self.record(3.0e-9)
        shifted = np.interp(time - 19e-9, time, reset, left=0.0)
        with self.assertRaises(measure.MeasureError):
            fit.ramp_hold(time, pulse, shifted, VDD / 2, 0.0)

    def test_no_reset_fails(self):
        time, pulse, _ = self.record(3.0e-9)
        with self.assertRaises(measure.MeasureError):
            fit.ramp_hold(time, pulse, np.zeros_like(time), VDD / 2, 0.0)


class DividerDelay(unittest.TestCase):
    def runs(self, delay, ratio=20, shift=0.0, falling=False):
        result = []
        for index, period in enumerate((1.0e-9, 1.25e-9)):
            rises = 1e-9 + period * np.arange(100)
            falls = rises + period / 2
            launch = (falls if falling else rises)[ratio - 1::ratio]
            result.append((period, rises, falls, launch + delay + (shift if index else 0.0)))
        return result

    def test_delay_past_one_period(self):
        for delay in (1.7e-9, 0.3e-9):
            found, kind = fit.divider_delay(self.runs(delay))
            self.assertAlmostEqual(found, delay, delta=1e-13)
            self.assertEqual(kind, "rising")

    def test_launched_by_falling_edge(self):
        found, kind = fit.divider_delay(self.runs(0.86e-9, falling=True))
        self.assertAlmostEqual(found, 0.86e-9, delta=1e-13)
        self.assertEqual(kind, "falling")

    def test_disagreeing_runs_fail(self):
        with self.assertRaises(measure.MeasureError):
            fit.divider_delay(self.runs(1.7e-9, shift=60e-12))

    def test_missing_fb_fails(self):
        runs = self.runs(1.7e-9)
        runs[1] = runs[1][:3] + (np.array([]),)
        with self.assertRaises(measure.MeasureError):
            fit.divider_delay(runs)


class TableGain(unittest.TestCase):
    codes = (0, 64, 128, 192, 255)
    shares = (0.3, 0.4, 0.5, 0.6, 0.7)

    def grid(self, scale=1.0):
        # f = k(code) (vc + 0.51 vdd), with k falling with code
        per_volt = scale * 1.2e9 / (1 + 3.8 * np.array(self.codes) / 255)
        return np.outer(per_volt, np.array(self.shares) * VDD + 0.51 * VDD)

    def test_gain_at_target(self):
        # Kv/f is 1/(vc + v0) at every code, so at the target Kv = f / (0.5 vdd + 0.51 vdd).
        gain = fit.table_gain(self.codes, self.shares, self.grid(), VDD)
        self.assertAlmostEqual(gain / (1e9 / (1.01 * VDD)), 1, delta=0.02)

    def test_out_of_reach_fails(self):
        with self.assertRaises(measure.MeasureError):
            fit.table_gain(self.codes, self.shares, self.grid(0.3), VDD)

    def test_code_order_checked(self):
        with self.assertRaises(measure.MeasureError):
            fit.table_gain(self.codes, self.shares, self.grid()[::-1], VDD)

    def test_two_points_are_bilinear(self):
        grid = np.array([[1.0, 2.0], [3.0, 5.0]])
        frequency, slope = fit.table_point((0, 10), (0.4, 0.6), grid, 10, 0.4)
        self.assertAlmostEqual(frequency, 3.0, places=12)
        self.assertAlmostEqual(slope, 10.0, places=9)
        frequency, slope = fit.table_point((0, 10), (0.4, 0.6), grid, 5, 0.5)
        self.assertAlmostEqual(frequency, 2.75, places=12)
        self.assertAlmostEqual(slope, 7.5, places=9)


class Cubic(unittest.TestCase):
    points = (0.54, 0.684, 0.72, 0.756, 0.81, 0.9)

    def test_straight_line_is_exact(self):
        values = [2e8 + 5.5e8 * point for point in self.points]
        for at in (0.6, 0.72, 0.75, 0.89):
            value, slope = fit.cubic(self.points, values, at)
            self.assertAlmostEqual(value / (2e8 + 5.5e8 * at), 1, delta=1e-12)
            self.assertAlmostEqual(slope / 5.5e8, 1, delta=1e-9)

    def test_inner_node_takes_the_three_point_slope(self):
        # chords of 1 and 3 over equal steps: the node's slope is their mean, where the old table stepped from 1 to 3
        _, below = fit.cubic((0.0, 1.0, 2.0, 3.0), (0.0, 1.0, 4.0, 7.0), 1.0 - 1e-12)
        _, above = fit.cubic((0.0, 1.0, 2.0, 3.0), (0.0, 1.0, 4.0, 7.0), 1.0 + 1e-12)
        self.assertAlmostEqual(below, 2.0, places=6)
        self.assertAlmostEqual(above, 2.0, places=6)

    def test_stays_monotone_at_a_step_and_a_flat(self):
        points = (0.0, 1.0, 2.0, 3.0, 4.0)
        values = (0.0, 0.1, 5.0, 5.0, 5.1)
        self.assertEqual(fit.node_slopes(points, values)[2], 0.0)
        self.assertAlmostEqual(fit.node_slopes(points, values)[1], 0.3, places=12)
        samples = [fit.cubic(points, values, at) for at in np.linspace(0, 4, 401)]
        self.assertTrue(all(later[0] >= earlier[0] - 1e-12 for earlier, later in zip(samples, samples[1:])))
        self.assertTrue(all(slope >= -1e-12 for _, slope in samples))

    def test_falling_line_gives_a_negative_slope(self):
        values = [1.5e9 - 5.5e8 * point for point in self.points]
        self.assertAlmostEqual(fit.cubic(self.points, values, 0.7)[1] / -5.5e8, 1, delta=1e-9)

    def test_held_beyond_the_ends(self):
        values = [2e8 + 5.5e8 * point for point in self.points]
        self.assertEqual(fit.cubic(self.points, values, 0.5), (values[0], 0.0))
        self.assertEqual(fit.cubic(self.points, values, 0.95), (values[-1], 0.0))

    def test_bad_points_fail(self):
        for points, values in (((0.5,), (1.0,)), ((0.5, 0.4), (1.0, 2.0)), ((0.4, 0.5, 0.6), (1.0, 2.0))):
            with self.assertRaises(measure.MeasureError):
                fit.cubic(points, values, 0.45)


def clock_record(schedule, frequencies, step=5e-12):
    """A clock that runs at frequencies[k] through the k-th window of a schedule."""
    rises = []
    time = 0.0
    for (_, _, start, end), frequency in zip(schedule, frequencies):
        time = max(time, start)
        while time < end:
            rises.append(time)
            time += 1 / frequency
    rises = np.array(rises)
    return square(rises, rises + 0.3e-9, schedule[-1][3] + 1e-9, step=step)


class KvCheck(unittest.TestCase):
    cases = {"crossover": (18, 2, 0.6877), "bandwidth": (10, 131, 1.0245)}

    def record(self, vdd, slopes):
        schedule, _, pairs = fit.slope_schedule(self.cases, vdd)
        frequencies = [0.0] * len(schedule)
        for kind, (low, high) in pairs.items():
            frequencies[low] = 0.9e9 if kind == "crossover" else 0.5e9
            frequencies[high] = frequencies[low] + slopes[kind] * 2 * fit.SLOPE_SPAN * vdd
        return schedule, pairs, clock_record(schedule, frequencies)

    def test_schedule_pairs(self):
        schedule, _, pairs = fit.slope_schedule(self.cases, 1.71)
        self.assertEqual(len(schedule), 4)
        for kind, (low, high) in pairs.items():
            _, code, vc = self.cases[kind]
            self.assertEqual(schedule[low][1], code)
            self.assertEqual(schedule[high][1], code)
            self.assertAlmostEqual(schedule[low][0], vc / 1.71 - 0.02, places=12)
            self.assertAlmostEqual(schedule[high][0], vc / 1.71 + 0.02, places=12)
        # the second case runs down from its upper point
        self.assertEqual(pairs, {"crossover": (0, 1), "bandwidth": (3, 2)})

    def test_schedule_without_room_or_cases_fails(self):
        for cases in ({}, {"crossover": (18, 2, 0.02)}, {"crossover": (18, 2, float("nan"))}):
            with self.assertRaises(measure.MeasureError, msg=cases):
                fit.slope_schedule(cases, 1.71)

    def test_known_slopes(self):
        # 441 and 318 MHz/V, and twice the first: each is read within 0.5 %
        for slopes in ({"crossover": 441e6, "bandwidth": 318e6}, {"crossover": 882e6, "bandwidth": 318e6}):
            schedule, pairs, (time, voltage) = self.record(1.71, slopes)
            found = fit.ring_slopes(time, voltage, 1.71, schedule, pairs)
            for kind, slope in slopes.items():
                self.assertAlmostEqual(found[kind] / slope, 1, delta=0.005, msg=kind)

    def test_falling_ring_fails(self):
        schedule, pairs, (time, voltage) = self.record(1.71, {"crossover": -441e6, "bandwidth": 318e6})
        with self.assertRaisesRegex(measure.MeasureError, "crossover"):
            fit.ring_slopes(time, voltage, 1.71, schedule, pairs)

    def test_stalled_point_fails(self):
        schedule, pairs, (time, voltage) = self.record(1.71, {"crossover": 441e6, "bandwidth": 318e6})
        voltage = np.where(time > schedule[2][2], 0.0, voltage)
        with self.assertRaises(measure.MeasureError):
            fit.ring_slopes(time, voltage, 1.71, schedule, pairs)

    def test_errors_and_the_worst_in_both_orders(self):
        ring = {"crossover": 441e6, "bandwidth": 318e6}
        for model in ({"crossover": 529e6, "bandwidth": 320e6}, {"bandwidth": 320e6, "crossover": 529e6}):
            errors, worst = fit.kv_errors(model, ring)
            self.assertEqual(worst, "crossover")
            self.assertAlmostEqual(errors["crossover"], 100 * 88 / 441, places=9)
            self.assertAlmostEqual(errors["bandwidth"], 100 * 2 / 318, places=9)
        errors, worst = fit.kv_errors({"crossover": 441e6, "bandwidth": 636e6}, ring)
        self.assertEqual(worst, "bandwidth")
        self.assertAlmostEqual(errors["bandwidth"], 100.0, places=9)

    def test_model_of_the_wrong_sign_is_far_off(self):
        errors, _ = fit.kv_errors({"crossover": -441e6}, {"crossover": 441e6})
        self.assertAlmostEqual(errors["crossover"], 200.0, places=9)

    def test_missing_and_bad_slopes_fail(self):
        for model, ring in (({}, {"crossover": 441e6}), ({"crossover": 441e6}, {}),
                            ({"crossover": float("nan")}, {"crossover": 441e6}),
                            ({"crossover": 441e6}, {"crossover": 0.0}), ({"crossover": 441e6}, {"crossover": -441e6})):
            with self.assertRaises(measure.MeasureError, msg=(model, ring)):
                fit.kv_errors(model, ring)

    def test_deciding_cases_with_padded_kinds(self):
        text = ("worst crossover at ratio 18 code 2 vc 0.6877 pump 3.73e-05 A\n"
                "worst bandwidth at ratio 10 code 131 vc 1.0245 pump 3.44e-05 A\n"
                "worst    margin at ratio 10 code 131 vc 1.0245 pump 3.44e-05 A\n")
        cases = sv_model.deciding_cases(text)
        self.assertEqual(cases["crossover"], (18, 2, 0.6877))
        self.assertEqual(cases["margin"], (10, 131, 1.0245))
        with self.assertRaises(SimulationError):
            sv_model.deciding_cases(text.replace("vc 0.6877", "vc high"))
        with self.assertRaises(SimulationError):
            sv_model.deciding_cases(text.split("\n", 1)[1])

    def run_check(self, folder, write, model_slope, cases=None):
        class Corner:
            vdd = 1.71
            header, netlist = "header.spice", "cells.spice"

        corner = Corner()
        corner.folder = pathlib.Path(folder)
        original = spice.run_together

        def run_together(_, decks):
            self.assertEqual(list(decks), ["fit_slope"])
            self.assertIn(".temp 125\n", decks["fit_slope"])
            write(corner.folder / "fit_slope.txt")
            return {"fit_slope": 12.5}

        spice.run_together = run_together
        try:
            return fit.kv_agreement(corner, 125.0, cases or dict(self.cases, margin=(10, 131, 1.0245)), model_slope)
        finally:
            spice.run_together = original

    def test_agreement_from_a_record(self):
        ring = {"crossover": 441e6, "bandwidth": 318e6}
        schedule, _, (time, voltage) = self.record(1.71, ring)

        def write(path):
            rows = "\n".join(f"{t:.12e} {v:.6e}" for t, v in zip(time[::4], voltage[::4]))
            path.write_text(" time v(clk_out)\n" + rows + "\n")

        model = {2: 529e6, 131: 318e6}
        with tempfile.TemporaryDirectory() as folder:
            worst, kind = self.run_check(folder, write, lambda code, vc: model[code])
        self.assertEqual(kind, "crossover")
        self.assertAlmostEqual(worst, 100 * 88 / 441, delta=0.2)

    def test_missing_record_or_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                self.run_check(folder, lambda path: None, lambda code, vc: 4e8)
            with self.assertRaises(measure.MeasureError):
                self.run_check(folder, lambda path: path.write_text(" time v(clk_out)\n0 0\n1e-9 garbled\n"),
                               lambda code, vc: 4e8)
            with self.assertRaises(measure.MeasureError):
                self.run_check(folder, lambda path: None, lambda code, vc: 4e8,
                               cases={"crossover": self.cases["crossover"]})


class Spur(unittest.TestCase):
    def test_known_value(self):
        # 550 MHz/V and 1 mV: index 0.011, sideband 0.0055
        self.assertAlmostEqual(fit.spur_dbc(550e6, 1e-3), 20 * math.log10(0.0055), places=6)
        self.assertAlmostEqual(fit.spur_dbc(550e6, 2e-3) - fit.spur_dbc(550e6, 1e-3), 6.0206, places=3)

    def test_zero_ripple_fails(self):
        with self.assertRaises(measure.MeasureError):
            fit.spur_dbc(550e6, 0.0)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model.params"
            fit.write_params(path, {"vdd": 1.8, "r1_up_ohm": 260e3}, [(25.0, 0, 0.72, 1.23456789e9)], "test")
            items, rows = {}, []
            for line in path.read_text().splitlines():
                words = line.split("#")[0].split()
                if words and words[0] == "osc":
                    rows.append(tuple(float(word) for word in words[1:]))
                elif words:
                    items[words[0]] = float(words[1])
        self.assertEqual(items, {"vdd": 1.8, "r1_up_ohm": 260e3})
        self.assertEqual(rows, [(25.0, 0.0, 0.72, 1.23456789e9)])

    def test_bad_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model.params"
            with self.assertRaises(SimulationError):
                fit.write_params(path, {"ripple_v": float("nan")}, [(25.0, 0, 0.72, 1e9)], "test")
            with self.assertRaises(SimulationError):
                fit.write_params(path, {"vdd": 1.8}, [], "test")
            with self.assertRaises(SimulationError):
                fit.write_params(path, {"vdd": 1.8}, [(25.0, 0, 0.72, 0.0)], "test")

    def test_check_range(self):
        self.assertEqual(fit.check("c1_unit_f", 2.4e-12, 1.2e-12, 4.8e-12), 2.4e-12)
        for value in (0.6e-12, 9.6e-12, float("nan")):
            with self.assertRaises(SimulationError):
                fit.check("c1_unit_f", value, 1.2e-12, 4.8e-12)


class Characterise(unittest.TestCase):
    """The whole characterisation with its decks replaced: records missing or garbled must fail it."""

    def run_with(self, write):
        with tempfile.TemporaryDirectory() as folder:
            names = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": folder,
                     "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                     "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}
            netlist = pathlib.Path(names["SIGNOFF_NETLIST"])
            netlist.write_text(".subckt lockwin ref up dn clr slip ibias vdd vss\n.ends\n")
            saved = {name: os.environ.get(name) for name in names}
            original = fit.run_decks
            os.environ.update(names)

            def run_decks(corner, decks, then=None):
                write(pathlib.Path(folder), decks)
                if then is not None:
                    write(pathlib.Path(folder), then())
                return {name: 0.0 for name in decks}

            fit.run_decks = run_decks
            try:
                fit.characterise(spice.Corner())
            finally:
                fit.run_decks = original
                for name, value in saved.items():
                    if value is None:
                        os.environ.pop(name, None)
                    else:
                        os.environ[name] = value

    def test_missing_records_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with(lambda folder, decks: None)

    def test_garbled_records_fail(self):
        garbled = (CASES / "wrdata_garbled.txt").read_text()

        def write(folder, decks):
            for name in decks:
                for suffix in ("", ".dc", ".ac"):
                    (folder / f"{name}.txt{suffix}").write_text(garbled)

        with self.assertRaises(measure.MeasureError):
            self.run_with(write)


class Decks(unittest.TestCase):
    def test_stepped_source_moves_only_on_change(self):
        text = fit.stepped_source("code7", "code7", [0.0, 0.0, 1.8, 0.0], [0.0, 1e-9, 2e-9, 3e-9], edge=1e-10)
        self.assertIn("pwl(0 0 2e-09 0 2.1e-09 1.8 3e-09 1.8 3.1e-09 0)", text)
        self.assertIn("rcode7 code7_source code7 1000", text)

    def test_oscillator_deck_temperature_and_bits(self):
        class Corner:
            vdd, header, netlist = 1.8, "header.spice", "cells.spice"

        text = fit.oscillator_deck(Corner(), -40.0, "osc.txt", codes=(0, 128), shares=(0.5,))
        self.assertIn(".temp -40\n", text)
        schedule, _ = fit.oscillator_schedule((0, 128), (0.5,))
        start = schedule[1][2]
        self.assertIn(f"vcode7 code7_source 0 pwl(0 0 {start:.6g} 0", text)
        self.assertIn("vcode0 code0_source 0 pwl(0 0)", text)


class Instance(unittest.TestCase):
    nodes = {"ref": "ref", "up": "up", "dn": "dn", "clr": "clr", "slip": "slip", "ibias": "ibn", "vdd": "vdd",
             "vss": "0"}

    def line(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.spice"
            path.write_text(text)

            class Corner:
                netlist = str(path)

            return fit.instance(Corner(), "lockwin", self.nodes)

    def test_ports_in_netlist_order(self):
        self.assertEqual(self.line(".subckt lockwin ref up dn clr slip ibias vdd vss\n.ends\n"),
                         "xlockwin ref up dn clr slip ibn vdd 0 lockwin")
        self.assertEqual(self.line("* cells\n.subckt lockwin up dn\n+ clr slip ibias vdd vss\n.ends\n"),
                         "xlockwin up dn clr slip ibn vdd 0 lockwin")

    def test_unknown_port_or_cell_fails(self):
        with self.assertRaises(SimulationError):
            self.line(".subckt lockwin up dn clr slip ibias trim vdd vss\n.ends\n")
        with self.assertRaises(SimulationError):
            self.line(".subckt cmp clk inp inn q qb vdd vss\n.ends\n")


class Schedule(unittest.TestCase):
    def test_points_follow_each_other(self):
        schedule, stop = fit.oscillator_schedule(fit.TABLE_CODES, fit.TABLE_VC)
        self.assertEqual(len(schedule), len(fit.TABLE_CODES) * len(fit.TABLE_VC))
        ends = [end for _, _, _, end in schedule]
        starts = [start for _, _, start, _ in schedule]
        self.assertTrue(all(end > start for start, end in zip(starts, ends)))
        self.assertTrue(all(later >= end for end, later in zip(ends, starts[1:])))
        self.assertAlmostEqual(stop, ends[-1])

    def test_bank_never_jumps_across_the_table(self):
        schedule, _ = fit.oscillator_schedule(fit.TABLE_CODES, fit.TABLE_VC)
        codes = [code for _, code, _, _ in schedule]
        largest = max(later - earlier for earlier, later in zip(fit.TABLE_CODES, fit.TABLE_CODES[1:]))
        self.assertTrue(all(abs(later - earlier) <= largest for earlier, later in zip(codes, codes[1:])))
        self.assertEqual(sorted(set((share, code) for share, code, _, _ in schedule)),
                         sorted((share, code) for share in fit.TABLE_VC for code in fit.TABLE_CODES))


class Stalls(unittest.TestCase):
    shares = (0.30, 0.40, 0.50, 0.60, 0.70)

    def test_stall_above_the_window_takes_the_window_top(self):
        grid = np.array([[1.0, 2.0, 3.0, 4.0, np.nan], [0.5, 1.0, 1.5, 2.0, 2.5]])
        self.assertEqual(fit.fill_stalls(grid, self.shares), 1)
        np.testing.assert_allclose(grid[0], [1.0, 2.0, 3.0, 4.0, 4.0])
        np.testing.assert_allclose(grid[1], [0.5, 1.0, 1.5, 2.0, 2.5])

    def test_stall_below_the_window_takes_the_window_bottom(self):
        grid = np.array([[np.nan, 2.0, 3.0, 4.0, 5.0]])
        self.assertEqual(fit.fill_stalls(grid, self.shares), 1)
        np.testing.assert_allclose(grid[0], [2.0, 2.0, 3.0, 4.0, 5.0])

    def test_stall_inside_the_window_fails(self):
        grid = np.array([[1.0, 2.0, np.nan, 4.0, 5.0]])
        with self.assertRaises(measure.MeasureError):
            fit.fill_stalls(grid, self.shares)

    def test_window_with_one_edge_is_nan_only_when_allowed(self):
        time = np.linspace(0, 20e-9, 20001)
        voltage = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
        windows = [(0.0, 8e-9), (10e-9, 11.2e-9)]
        result = fit.point_frequencies(time, voltage, 0.9, windows, stalls=True)
        self.assertAlmostEqual(result[0] / 1e9, 1.0, places=6)
        self.assertTrue(np.isnan(result[1]))
        with self.assertRaises(measure.MeasureError):
            fit.point_frequencies(time, voltage, 0.9, windows)


if __name__ == "__main__":
    unittest.main()
