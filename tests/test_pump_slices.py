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
import noise_budget  # noqa: E402
import spice  # noqa: E402
import sv_model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8

# R1 of each slice in tests/cases/pump_sweep.txt, a little off the binary weights and unequal up and down
UP = (260e3, 132.6e3, 63.7e3, 32.825e3, 16.0875e3)
DOWN = (242.5e3, 125e3, 64.375e3, 30.9375e3, 15.78125e3)


def sweep(up=UP, down=DOWN):
    """The columns of the pump deck for slices of the given R1, with the whole pump at N = 20 (slices 16 and 4)."""
    vc = np.array(fit.PUMP_SHARES) * VDD
    columns = {"v(vforce)": vc, "i_up": -(VDD - vc) * (1 / up[4] + 1 / up[2]), "i_dn": vc * (1 / down[4] + 1 / down[2])}
    for k in range(fit.PUMP_SLICES):
        columns[f"i_up{k}"] = -(VDD - vc) / up[k]
        columns[f"i_dn{k}"] = vc / down[k]
    return columns


class SliceResistance(unittest.TestCase):
    def test_known_slices_read_back(self):
        params = fit.pump_resistances(VDD, fit.read(CASES / "pump_sweep.txt", fit.PUMP_COLUMNS))
        for k in range(fit.PUMP_SLICES):
            self.assertAlmostEqual(params[f"r1_up_slice{k}_ohm"] / UP[k], 1, delta=1e-6)
            self.assertAlmostEqual(params[f"r1_dn_slice{k}_ohm"] / DOWN[k], 1, delta=1e-6)
        self.assertAlmostEqual(params["r1_up_ohm"], 20 / (1 / UP[4] + 1 / UP[2]), delta=0.1)
        self.assertAlmostEqual(params["r1_dn_ohm"], 20 / (1 / DOWN[4] + 1 / DOWN[2]), delta=0.1)

    def test_slice_at_the_next_weight_reads_half_its_resistance(self):
        # slice 3 drawn at slice 4's R1: off at N = 20, so only its own sweep shows it
        up = UP[:3] + (UP[4], UP[4])
        params = fit.pump_resistances(VDD, sweep(up=up))
        self.assertAlmostEqual(params["r1_up_slice3_ohm"], UP[4], delta=0.1)
        self.assertAlmostEqual(params["r1_dn_slice3_ohm"], DOWN[3], delta=0.1)
        self.assertAlmostEqual(params["r1_up_ohm"], 20 / (1 / UP[4] + 1 / UP[2]), delta=0.1)

    def test_swapped_sign_fails(self):
        for name in ("i_up", "i_dn3"):
            columns = sweep()
            columns[name] = -columns[name]
            with self.assertRaises(measure.MeasureError, msg=name):
                fit.pump_resistances(VDD, columns)

    def test_swapped_up_and_down_fail(self):
        columns = sweep()
        columns["i_up2"], columns["i_dn2"] = columns["i_dn2"], columns["i_up2"]
        with self.assertRaises(measure.MeasureError):
            fit.pump_resistances(VDD, columns)

    def test_slices_that_do_not_add_up_fail(self):
        # the sweeps of slices 2 and 1 traded, as a deck with the icp bits in the wrong order would give
        columns = sweep()
        columns["i_dn2"], columns["i_dn1"] = columns["i_dn1"], columns["i_dn2"]
        with self.assertRaises(measure.MeasureError):
            fit.pump_resistances(VDD, columns)

    def test_missing_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            fit.read(CASES / "pump_sweep_no_slice.txt", fit.PUMP_COLUMNS)
        with self.assertRaises(measure.MeasureError):
            fit.read(CASES / "no_such_record.txt", fit.PUMP_COLUMNS)
        columns = sweep()
        del columns["i_dn3"]
        with self.assertRaises(measure.MeasureError):
            fit.pump_resistances(VDD, columns)


class SliceDeck(unittest.TestCase):
    def test_each_sweep_turns_on_its_own_slices(self):
        class Corner:
            vdd, header, netlist = VDD, "header.spice", "cells.spice"

        text = fit.gain_deck(Corner(), "fit_gain.txt")
        levels, sweeps = {}, []
        for line in text.splitlines():
            found = re.match(r"alter v(\w+) dc = (\S+)$", line)
            if found:
                levels[found.group(1)] = float(found.group(2))
            elif line.startswith("dc vforce"):
                sweeps.append(dict(levels))
        copies = re.findall(r"let i_(up|dn)(\d?) = dc(\d+)\.vmeter#branch", text)
        self.assertEqual(len(sweeps), 2 * (fit.PUMP_SLICES + 1))
        self.assertEqual(len(copies), len(sweeps))
        for side, suffix, plot in copies:
            state = sweeps[int(plot) - 1]
            icp = fit.RATIO if suffix == "" else 1 << int(suffix)
            for bit in range(fit.PUMP_SLICES):
                self.assertEqual(state[f"icp{bit}"], VDD if icp >> bit & 1 else 0.0, msg=f"{side}{suffix} bit {bit}")
            self.assertEqual((state["up"], state["upb"], state["dn"], state["dnb"]),
                             (VDD, 0.0, 0.0, VDD) if side == "up" else (0.0, VDD, VDD, 0.0))


class ModelPump(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

        class Folder:
            folder = pathlib.Path(cls.folder.name)

        cls.corner = Folder()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_sweep_takes_the_slices_of_each_ratio(self):
        # The printed pump of each worst case is the down current of the slices that its ratio turns on
        params = CASES / "model_params_slices.txt"
        values = dict(line.split()[:2] for line in params.read_text().splitlines() if line.startswith("r1_"))
        output = sv_model.runs(self.corner, params, "loop")
        cases = re.findall(r"worst\s+\w+ at ratio (\d+) code \d+ vc (\S+) pump (\S+) A", output)
        self.assertEqual(len(cases), 3)
        scalars, _ = noise_budget.read_params(params)
        for ratio, vc, pump in cases:
            ratio, vc = int(ratio), float(vc)
            up = sum(1 / float(values[f"r1_up_slice{k}_ohm"]) for k in range(5) if ratio >> k & 1)
            down = sum(1 / float(values[f"r1_dn_slice{k}_ohm"]) for k in range(5) if ratio >> k & 1)
            # dn carries the phase at lock, and every gain at lock in this file is 1
            self.assertAlmostEqual(float(pump) / (vc * down), 1, delta=5e-3, msg=ratio)
            self.assertAlmostEqual(float(pump) / fit.lock_current(scalars, ratio, vc, VDD), 1, delta=5e-3)
            self.assertNotAlmostEqual(float(pump) / ((VDD - vc) * up), 1, delta=0.05, msg=ratio)

    def test_event_model_takes_only_the_slices_that_are_on(self):
        # Code 0 locks 1.0 GHz at vc = 0.5675 V in the small table. With the down slices of N = 20 (16 and 4) at
        # twice their R1, lock needs the 200 ps reset overlap plus an early fb of
        # 200 ps (2 (1.8 / vc - 1) - 1) = 669 ps, to first order. Slice 3, off at N = 20, is at 1 kOhm and must not
        # count.
        with tempfile.TemporaryDirectory() as folder:
            params = pathlib.Path(folder) / "model.params"
            params.write_text((CASES / "model_params_small.txt").read_text()
                              + "r1_dn_slice2_ohm 130e3\nr1_dn_slice4_ohm 32.5e3\nr1_dn_slice3_ohm 1e3\n")
            errors = sv_model.phase_step(self.corner, params, 0, 0.5675, 2e-9, 300)
        self.assertAlmostEqual(errors[-1], -200e-12 * (2 * (1.8 / 0.5675 - 1) - 1), delta=25e-12)
        self.assertAlmostEqual(errors[-1], errors[-10], delta=2e-12)


if __name__ == "__main__":
    unittest.main()
