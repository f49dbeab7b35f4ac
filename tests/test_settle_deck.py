import os
import pathlib
import re
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_bench  # noqa: E402
from spice import SimulationError  # noqa: E402


class Corner:
    vdd = 1.8
    header = "header.spice"
    netlist = "cells.spice"
    folder = pathlib.Path(".")


TABLE = (np.array([0.63, 0.81, 0.90, 0.99, 1.17]), np.array([4.33e8, 4.73e8, 5.0e8, 5.28e8, 5.77e8]))


def deck(ratio):
    return loop_bench.settle_deck(Corner(), "loop_ctrl.vvp", 154, 0.9, TABLE, 370e-12, 2e-6, [(0, 0), (2e-6, 0)],
                                  "settle.txt", ratio=ratio)


class SettleDeck(unittest.TestCase):
    def test_divider_and_logic_follow_the_ratio(self):
        for ratio in (10, 13, 20):
            text = deck(ratio)
            self.assertIn(f"d_fdiv(div_factor={ratio} high_cycles={ratio // 2} ", text)
            self.assertRegex(text, rf'sim_args=\["loop_ctrl.vvp" "\+code=154" "\+locked=0" "\+ratio={ratio}"\]')
            self.assertTrue(text.startswith(f"* settling loop at N = {ratio}, code 154"))

    def test_step_is_the_settling_step(self):
        tran = re.search(r"(?m)^tran (\S+) \S+ 0 (\S+)$", deck(20))
        self.assertEqual(float(tran.group(1)), loop_bench.SETTLE_STEP)
        self.assertEqual(float(tran.group(2)), loop_bench.SETTLE_STEP)

    def test_truncation_tolerance_is_the_settling_runs(self):
        self.assertEqual(re.findall(r"(?m)^set xtrtol=(\S+)$", deck(20)), ["2"])

    def test_ratio_outside_the_range_fails(self):
        for ratio in (9, 21):
            with self.assertRaises(SimulationError):
                deck(ratio)

    def test_first_feedback_counts_the_ratio(self):
        # 500 MHz at 0.9 V: the 10th rising edge at 9.5 periods, the 20th at 19.5
        delay = 370e-12
        ten = loop_bench.settle_first_feedback(TABLE, 0.9, delay, 10)
        twenty = loop_bench.settle_first_feedback(TABLE, 0.9, delay, 20)
        self.assertAlmostEqual(ten, 9.5 * 2e-9 + delay + 50e-12, delta=1e-15)
        self.assertAlmostEqual(twenty - ten, 10 * 2e-9, delta=1e-15)


if __name__ == "__main__":
    unittest.main()
