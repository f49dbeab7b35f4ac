import os
import pathlib
import sys
import tempfile
import types
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spice  # noqa: E402


class Controls(unittest.TestCase):
    def test_code_is_msb_first(self):
        self.assertEqual(spice.code_nodes(1), "0 0 0 0 0 0 0 vdd")
        self.assertEqual(spice.code_nodes(128), "vdd 0 0 0 0 0 0 0")
        self.assertEqual(spice.code_nodes(43), "0 0 vdd 0 vdd 0 vdd vdd")

    def test_ratio_splits_into_program_and_swallow(self):
        # N = 2P + S, p3..p0 then s
        self.assertEqual(spice.ratio_nodes(20), "vdd 0 vdd 0 0")
        self.assertEqual(spice.ratio_nodes(11), "0 vdd 0 vdd vdd")

    def test_pump_slices_follow_the_ratio(self):
        self.assertEqual(spice.icp_nodes(20), "vdd 0 vdd 0 0")
        self.assertEqual(spice.icp_nodes(10), "0 vdd 0 vdd 0")

    def test_filter_units_are_a_thermometer(self):
        self.assertEqual(spice.cth_nodes(10), " ".join(["0"] * 10))
        self.assertEqual(spice.cth_nodes(12), " ".join(["0"] * 8 + ["vdd"] * 2))
        self.assertEqual(spice.cth_nodes(20), " ".join(["vdd"] * 10))


CASES = pathlib.Path(__file__).parent / "cases"


class Trouble(unittest.TestCase):
    def test_singular_matrix_recovered_by_transient_op_is_forgiven(self):
        output = (CASES / "ngspice_op_recovered.log").read_text()
        self.assertEqual(spice.trouble_lines(output), [])

    def test_singular_matrix_with_no_operating_point_is_trouble(self):
        output = (CASES / "ngspice_op_failed.log").read_text()
        trouble = spice.trouble_lines(output)
        self.assertIn("Warning: singular matrix:  check node xtop.xlock.vgf", trouble)
        self.assertIn("Warning: Transient op failed, timestep too small", trouble)

    def test_singular_matrix_after_the_operating_point_is_trouble(self):
        output = (CASES / "ngspice_op_recovered.log").read_text() + "Warning: singular matrix:  check node vc\n"
        self.assertEqual(spice.trouble_lines(output), ["Warning: singular matrix:  check node vc"])

    def test_errors_are_never_forgiven(self):
        output = "Error: measure  last  when(WHEN) : out of interval\nNote: True gmin stepping completed\n"
        self.assertEqual(len(spice.trouble_lines(output)), 1)


class Printed(unittest.TestCase):
    log = "freq = 1.000000e+09\nfirst               =  2.931989e-08\nbad = 1.2.3\n"

    def test_value(self):
        self.assertEqual(spice.printed(self.log, "freq"), 1.0e9)
        self.assertAlmostEqual(spice.printed(self.log, "first"), 2.931989e-08)

    def test_missing(self):
        with self.assertRaises(spice.SimulationError):
            spice.printed(self.log, "last")

    def test_garbled(self):
        with self.assertRaises(spice.SimulationError):
            spice.printed(self.log, "bad")


class Clock(unittest.TestCase):
    def test_edges_rise_at_the_given_times(self):
        points = spice.pulse_wave(1.8, [5e-9, 25e-9], 40e-9)
        rising = [time for (time, volts), (_, before) in zip(points[1:], points) if volts == 1.8 and before == 0.0]
        self.assertEqual(rising, [5e-9 + 50e-12, 25e-9 + 50e-12])
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))


GOOD_DECK = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.corner = types.SimpleNamespace(folder=pathlib.Path(self.folder.name))

    def tearDown(self):
        self.folder.cleanup()

    def test_side_by_side_runs_give_their_cpu_time(self):
        seconds = spice.finish_decks(self.corner, spice.start_decks(self.corner, {"a": GOOD_DECK, "b": GOOD_DECK}))
        self.assertEqual(sorted(seconds), ["a", "b"])
        self.assertTrue(all(value >= 0 for value in seconds.values()))
        self.assertIn("v(out) = 5.000000e-01", (self.corner.folder / "b.log").read_text())

    def test_a_failed_deck_fails_after_the_others_end(self):
        bad = GOOD_DECK.replace("r2 out 0 1k", "r2 out 0 nosuchvalue")
        with self.assertRaises(spice.SimulationError) as caught:
            spice.run_together(self.corner, {"good": GOOD_DECK, "bad": bad})
        self.assertIn("bad", str(caught.exception))
        self.assertNotIn("good:", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
