import math
import os
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402
import noise_budget  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class Jitter(unittest.TestCase):
    def test_flat_phase_noise(self):
        # L = -100 dBc/Hz over 10 kHz to 25 MHz: phase variance 2 L (f2 - f1), at 1 GHz about 11.25 ps
        frequency = np.geomspace(1e3, 1e8, 50)
        jitter = noise_budget.jitter_seconds(frequency, np.full(50, -100.0))
        expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(jitter / expected, 1, delta=1e-4)
        self.assertAlmostEqual(jitter * 1e12, 11.25, delta=0.01)

    def test_falling_phase_noise(self):
        # L = A / f^2 integrates to A (1/f1 - 1/f2)
        frequency = np.geomspace(1e3, 1e8, 200)
        level = 10 * np.log10(1e2 / frequency ** 2)
        expected = math.sqrt(2 * 1e2 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
        self.assertAlmostEqual(noise_budget.jitter_seconds(frequency, level) / expected, 1, delta=1e-3)

    def test_band_not_covered_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise_budget.jitter_seconds(np.geomspace(1e5, 1e8, 20), np.full(20, -100.0))

    def test_level_not_finite_fails(self):
        level = np.full(20, -100.0)
        level[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            noise_budget.jitter_seconds(np.geomspace(1e3, 1e8, 20), level)

    def test_single_sideband(self):
        self.assertAlmostEqual(noise_budget.ssb(2e-10), -100.0)


def kicked_edges(period, kicks, shifts, stop):
    """Rising edges of a steady oscillator whose later edges move by each shift at each kick time."""
    edges = np.arange(0, stop, period) + 0.3 * period
    for time, shift in zip(kicks, shifts):
        edges[edges > time] += shift
    return edges


class Sensitivity(unittest.TestCase):
    period = 1e-9

    def schedule(self, count=12):
        phases = (np.arange(count) * 0.37) % 1
        kicks = 0.3 * self.period + (6 + 3 * np.arange(count) + phases) * self.period
        shifts = 1e-12 * np.sin(2 * np.pi * phases) - 0.5e-12
        return phases, kicks, shifts

    def test_shifts_and_phases(self):
        phases, kicks, shifts = self.schedule()
        edges = kicked_edges(self.period, kicks, shifts, kicks[-1] + 5e-9)
        found, kick_phases, period = noise_budget.kick_shifts(edges, kicks, 1.002 * self.period)
        np.testing.assert_allclose(found, shifts, atol=1e-16)
        self.assertAlmostEqual(period / self.period, 1, delta=1e-9)
        # each kick's phase counts from the edge before it, which earlier kicks have moved
        moved = (phases - np.concatenate([[0], np.cumsum(shifts)[:-1]]) / self.period) % 1
        np.testing.assert_allclose(kick_phases, moved, atol=1e-9)

    def test_advance_reads_positive(self):
        kicks = np.array([7.5e-9])
        edges = kicked_edges(self.period, kicks, [-2e-12], 20e-9)
        shifts, _, period = noise_budget.kick_shifts(edges, kicks, self.period)
        self.assertAlmostEqual(shifts[0], -2e-12, delta=1e-17)
        sensitivity = noise_budget.phase_sensitivity(shifts, period, np.array([1e-15]))
        self.assertGreater(sensitivity[0], 0)
        self.assertAlmostEqual(sensitivity[0], 2 * math.pi * 2e-3 / 1e-15, delta=1e6)

    def test_kick_without_settled_edge_fails(self):
        kicks = np.array([7.5e-9, 8.2e-9])
        edges = kicked_edges(self.period, kicks, [1e-12, 1e-12], 20e-9)
        with self.assertRaises(measure.MeasureError):
            noise_budget.kick_shifts(edges, kicks, self.period)

    def test_lost_edge_fails(self):
        phases, kicks, shifts = self.schedule()
        edges = kicked_edges(self.period, kicks, shifts, kicks[-1] + 5e-9)
        with self.assertRaises(measure.MeasureError):
            noise_budget.kick_shifts(np.delete(edges, 20), kicks, self.period)

    def test_garbled_kick_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            record = pathlib.Path(folder) / "noise_kicks.txt"
            record.write_text(" time v(ring_out)\n 0 0.1\n 1e-12 oops\n")
            with self.assertRaises(measure.MeasureError):
                noise_budget.fit.read(record, ["time", "v(ring_out)"])
            with self.assertRaises(measure.MeasureError):
                noise_budget.fit.read(pathlib.Path(folder) / "missing.txt", ["time"])


class Loop(unittest.TestCase):
    # without C2 the loop is the classic second-order one: wn^2 = Icp Kv / (N C1), 2 zeta wn = Icp Kv R2 / N
    icp, kv, ratio, r2, c1 = 70e-6, 550e6, 20, 8.6e3, 48e-12

    def gain(self, frequency):
        impedance = noise_budget.filter_impedance(frequency, self.r2, self.c1, 0.0)
        return noise_budget.open_loop(frequency, self.icp, impedance, self.kv, self.ratio)

    def test_crossover(self):
        a = self.icp * self.kv * self.r2 / self.ratio
        b = self.icp * self.kv / (self.ratio * self.c1)
        expected = math.sqrt((a ** 2 + math.sqrt(a ** 4 + 4 * b ** 2)) / 2) / (2 * math.pi)
        sweep = np.geomspace(1e4, 1e9, 20000)
        self.assertAlmostEqual(noise_budget.crossover(sweep, self.gain(sweep)) / expected, 1, delta=1e-3)

    def test_closed_loop_at_natural_frequency(self):
        wn = math.sqrt(self.icp * self.kv / (self.ratio * self.c1))
        zeta = self.icp * self.kv * self.r2 / self.ratio / (2 * wn)
        gain = self.gain(np.array([wn / (2 * math.pi)]))[0]
        self.assertAlmostEqual(abs(gain / (1 + gain)) ** 2, 1 + 1 / (4 * zeta ** 2), delta=1e-9)
        self.assertAlmostEqual(abs(1 / (1 + gain)) ** 2, 1 / (4 * zeta ** 2), delta=1e-9)

    def test_shaping_limits(self):
        gain = self.gain(np.array([1e3, 1e9]))
        low, high = np.abs(gain / (1 + gain)), np.abs(1 / (1 + gain))
        self.assertAlmostEqual(low[0], 1, delta=1e-3)
        self.assertLess(low[1], 0.01)
        self.assertLess(high[0], 1e-3)
        self.assertAlmostEqual(high[1], 1, delta=0.01)

    def test_no_crossover_fails(self):
        sweep = np.geomspace(1e8, 1e9, 10)
        with self.assertRaises(measure.MeasureError):
            noise_budget.crossover(sweep, self.gain(sweep))

    def test_model_case(self):
        text = ("worst crossover at ratio 20 code 40 vc 1.0716 pump 5.53e-05 A\nbw_min_cont_mhz = 1.91026\n")
        self.assertEqual(noise_budget.worst_crossover_case(text), (20, 40, 1.0716, 5.53e-05, 1.91026e6))
        with self.assertRaises(SimulationError):
            noise_budget.worst_crossover_case("bw_min_cont_mhz = 1.91026\n")


class Records(unittest.TestCase):
    def test_good_record(self):
        record = noise_budget.read_raw(CASES / "noise_good_raw.txt")
        frequency, devices = noise_budget.device_noise(record)
        np.testing.assert_allclose(frequency, [1e3, 1e6, 1e9])
        flicker, other = devices["m.xring.x0.msky130_fd_pr__pfet_01v8"]
        np.testing.assert_allclose(flicker, [16e-22, 1.6e-24, 1.6e-27], rtol=1e-9)
        np.testing.assert_allclose(other, [9e-22, 2.34e-23, 8.9984e-24], rtol=1e-4)

    def test_flicker_corner(self):
        frequency, devices = noise_budget.device_noise(noise_budget.read_raw(CASES / "noise_good_raw.txt"))
        flicker, other = devices["m.xring.x0.msky130_fd_pr__pfet_01v8"]
        # 1.6e-18 / f meets the white level of 9e-24 at about 178 kHz
        corner = noise_budget.crossing(frequency, flicker, other[-1])
        self.assertAlmostEqual(corner, 1e3 * 16e-22 / 8.9984e-24, delta=1e3)

    def test_missing_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise_budget.read_raw(CASES / "noise_missing_raw.txt")

    def test_garbled_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise_budget.read_raw(CASES / "noise_garbled_raw.txt")

    def test_record_without_devices_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise_budget.device_noise({"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.array([1.0, 1.0])})

    def test_gating(self):
        # white noise on for 1 % of the cycle keeps 1 % of its power, slow flicker noise 0.01 %
        devices = {"a": (np.array([1.0, 1.0]), np.array([4.0, 4.0])), "b": (np.array([2.0, 2.0]), np.zeros(2))}
        found = noise_budget.gated(np.array([10.0]), np.array([1.0, 100.0]), devices, 0.01)
        self.assertAlmostEqual(found[0], 3e-4 + 0.04, delta=1e-12)

    def test_garbled_params_fail(self):
        with self.assertRaises(SimulationError):
            noise_budget.read_params(CASES / "model_params_garbled.txt")


class ModelLoop(unittest.TestCase):
    def test_filter_from_the_legs_of_the_ratio(self):
        # legs off their binary weights, with a loss and a capacitance of every leg off
        scalars, table = noise_budget.read_params(CASES / "model_params_legs.txt")
        for ratio, legs in ((20, (2, 4)), (10, (1, 3))):
            loop = noise_budget.model_loop(scalars, table, 27.0, ratio, 0, 0.9, 60e-6)
            conductance = 1 / 250e3 + sum(1 / scalars[f"r2_leg{k}_ohm"] for k in legs)
            self.assertAlmostEqual(loop["r2"] * conductance, 1, delta=1e-9, msg=ratio)
            self.assertAlmostEqual(loop["c2"] / (180e-15 + sum(scalars[f"c2_leg{k}_f"] for k in legs)), 1, delta=1e-9)
            self.assertAlmostEqual(loop["c1"], ratio * 2.4e-12)
            self.assertAlmostEqual(loop["c_park"], (20 - ratio) * 2.4e-12)

    def test_missing_leg_fails(self):
        scalars, table = noise_budget.read_params(CASES / "model_params_legs.txt")
        del scalars["r2_leg4_ohm"]
        with self.assertRaises(SimulationError):
            noise_budget.model_loop(scalars, table, 27.0, 20, 0, 0.9, 60e-6)


if __name__ == "__main__":
    unittest.main()
