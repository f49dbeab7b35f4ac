import os
import pathlib
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_bench  # noqa: E402
import loop_full  # noqa: E402

VDD = 1.8
CODE = 28


class FakeCorner:
    def __init__(self, folder):
        self.vdd, self.header, self.netlist, self.folder = VDD, "header.spice", "cells.spice", pathlib.Path(folder)


def held_lines(deck):
    """Line name and level of every logic line held from the operating point."""
    found = re.findall(r"(?m)^bpreset_(\w+) preset_\1 0 v = time < (\S+) \? (\S+) : v\(drive_\1\)$", deck)
    return {name: (float(until), float(level)) for name, until, level in found}


class Levels(unittest.TestCase):
    def test_known_bits_at_code_28(self):
        levels = loop_bench.preset_levels(CODE, VDD)
        self.assertEqual([levels[f"code{bit}"] for bit in range(7, -1, -1)], [0, 0, 0, VDD, VDD, VDD, 0, 0])
        self.assertEqual([levels[f"icp{bit}"] for bit in range(4, -1, -1)], [VDD, 0, VDD, 0, 0])
        self.assertEqual([levels[f"p{bit}"] for bit in range(3, -1, -1)], [VDD, 0, VDD, 0])
        self.assertTrue(all(levels[f"cth{unit}"] == VDD for unit in range(10)))
        self.assertEqual((levels["s"], levels["clr"], levels["hold"], levels["pen"]), (0, 0, 0, VDD))

    def test_agrees_with_the_continuation(self):
        ours = loop_bench.preset_levels(CODE - 1, VDD)
        theirs = loop_full.preset_levels(CODE - 1, VDD)
        self.assertEqual(ours, {name: theirs[name] for name in ours})


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.corner = FakeCorner(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def twin(self, pump=True):
        edges, stop, wave = loop_bench.reference(self.corner, 27.6e-9, 2)
        return loop_bench.loop_deck(self.corner, "loop_ctrl.vvp", CODE, 0.909, stop, wave, [], 1, True,
                                    self.corner.folder / "twin.txt", pump=pump)

    def test_high_lines_are_held_and_low_ones_are_not(self):
        held = held_lines(self.twin())
        high = {name for name, level in loop_bench.preset_levels(CODE, VDD).items() if level > 0}
        self.assertEqual(set(held), high)
        self.assertTrue(all(level == VDD and until == loop_bench.PRESET_HANDOVER for until, level in held.values()))

    def test_free_run_leaves_pen_to_the_bench(self):
        deck = self.twin(pump=False)
        self.assertNotIn("pen", held_lines(deck))
        self.assertIn("vbench_pen bench_pen 0 0", deck)

    def test_pfd_starts_idle_and_the_reference_waits(self):
        deck = self.twin()
        for node in ("up", "dn", "xpfd.uq", "xpfd.dq", "xpfd.um2", "xpfd.dm2"):
            self.assertRegex(deck, rf"(?m)^[.+].* v\(xtop\.{re.escape(node)}\)=0(\s|$)")
        edges, _, wave = loop_bench.reference(self.corner, 27.6e-9, 2)
        rises = [time for (time, level), (_, following) in zip(wave, wave[1:]) if level == 0 and following > 0]
        self.assertAlmostEqual(rises[0], edges[0], delta=1e-15)
        self.assertGreater(edges[0], loop_bench.PRESET_HANDOVER)

    def test_settling_run_is_left_as_it_was(self):
        table = ([0.6, 0.8, 0.9, 1.0, 1.2], [0.9e9, 0.95e9, 1.0e9, 1.05e9, 1.1e9])
        edges, stop, wave = loop_bench.reference(self.corner, 20e-9, 2)
        deck = loop_bench.settle_deck(self.corner, "loop_ctrl.vvp", CODE, 0.909, table, 370e-12, stop, wave,
                                      self.corner.folder / "settle.txt")
        self.assertEqual(held_lines(deck), {})


if __name__ == "__main__":
    unittest.main()
