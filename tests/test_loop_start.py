import os
import pathlib
import re
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_bench  # noqa: E402
import loop_full  # noqa: E402
import measure  # noqa: E402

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


def inputs_record(path, offset=-3.4e-3, tau=105e-9, cycles=loop_bench.INPUTS_CYCLES, vcap=0.86, share=0.027):
    """A comparators' run: ref as inputs_deck drives it, and every input node at offset from vcap at the end of each
    evaluation, relaxing towards vcap with tau once ref stays low, while vcap gives up share of the nodes' rise."""
    edges = 5e-9 + 20e-9 * np.arange(cycles)
    last_fall = edges[-1] + 10e-9
    time = np.arange(0, last_fall + loop_bench.INPUTS_HOLD[1] + 1e-9, 20e-12)
    ref = np.zeros_like(time)
    for edge in edges:
        ref[(time >= edge) & (time < edge + 10e-9)] = VDD
    nodes = len(loop_bench.COMPARATOR_INPUTS)
    relative = np.where(time < last_fall, offset, offset * np.exp(-(time - last_fall) / tau))
    filter_voltage = vcap - nodes * share / (1 + nodes * share) * (relative - offset)
    columns = [time, ref, filter_voltage] + [filter_voltage + relative] * nodes
    header = "time v(ref) v(vcap) " + " ".join(f"v({name})" for name in loop_bench.COMPARATOR_INPUTS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "inputs.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_offset_time_constant_and_share(self):
        for offset, tau, share in ((-3.4e-3, 105e-9, 0.027), (2e-3, 50e-9, 0.012)):
            inputs_record(self.path, offset, tau, share=share)
            for node, (found, constant, taken) in loop_bench.read_inputs(self.path, VDD).items():
                self.assertAlmostEqual(found, offset, delta=1e-6)
                self.assertAlmostEqual(constant, tau, delta=0.5e-9)
                self.assertAlmostEqual(taken, share, delta=1e-4)

    def test_a_filter_that_does_not_give_way_fails(self):
        inputs_record(self.path, share=-0.02)
        with self.assertRaises(measure.MeasureError):
            loop_bench.read_inputs(self.path, VDD)

    def test_a_node_that_does_not_relax_fails(self):
        inputs_record(self.path, tau=-105e-9)
        with self.assertRaises(measure.MeasureError):
            loop_bench.read_inputs(self.path, VDD)

    def test_a_short_or_garbled_run_fails(self):
        inputs_record(self.path, cycles=loop_bench.INPUTS_CYCLES - 1)
        with self.assertRaises(measure.MeasureError):
            loop_bench.read_inputs(self.path, VDD)
        self.path.write_text("time v(ref) v(vcap)\n0 0 0.86\n1e-9 0 0.86\n")
        with self.assertRaises(measure.MeasureError):
            loop_bench.read_inputs(self.path, VDD)

    def test_presets_reach_the_offset_at_the_first_edge(self):
        inputs = {"xcmph.gp": (-3e-3, 100e-9, 0.03), "xcmpl.gn": (-4e-3, 50e-9, 0.03)}
        start, text = loop_bench.input_presets(inputs, 0.9, 30e-9)
        self.assertEqual(text, f"v(xtop.xcmph.gp)={0.9 - 3e-3 * np.exp(0.3):.5f} "
                               f"v(xtop.xcmpl.gn)={0.9 - 4e-3 * np.exp(0.6):.5f}")
        # the nodes rise by 1.05 and 3.29 mV before the edge, and the filter gives up 3 % of that
        self.assertAlmostEqual(start - 0.9, 0.03 * (3e-3 * (np.exp(0.3) - 1) + 4e-3 * (np.exp(0.6) - 1)), delta=1e-9)

    def test_twin_deck_carries_them(self):
        corner = FakeCorner(self.folder.name)
        edges, stop, wave = loop_bench.reference(corner, 27.6e-9, 2)
        deck = loop_bench.loop_deck(corner, "loop_ctrl.vvp", CODE, 0.909, stop, wave, [], 1, True,
                                    corner.folder / "twin.txt", inputs={"xcmph.gp": (-3e-3, 100e-9, 0.03)})
        self.assertIn(f"+ v(xtop.xcmph.gp)={0.909 - 3e-3 * np.exp(27.6e-9 / 100e-9):.5f}\n", deck)
        start = 0.909 + 0.03 * 3e-3 * (np.exp(27.6e-9 / 100e-9) - 1)
        self.assertIn(f".ic v(vc)={start:.6f} v(vcap)={start:.6f} ", deck)
