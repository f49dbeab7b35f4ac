import os
import pathlib
import sys
import types
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import tuning  # noqa: E402
import spice  # noqa: E402

TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
SLOW = {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"}


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


class Header(unittest.TestCase):
    def test_typical_corner_takes_nominal_passives(self):
        files = includes(tuning.header(TYPICAL, "/nokit"))
        self.assertIn("/nokit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice", files)
        self.assertIn("/nokit/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice", files)
        self.assertIn("/nokit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice", files)

    def test_slow_corner(self):
        text = tuning.header(SLOW, "/nokit")
        names = [os.path.basename(path) for path in includes(text)]
        for name in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                     "ss.spice", "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
            self.assertIn(name, names)
        self.assertIn(".temp 125\n", text)
        self.assertIn(".param vdd=1.71\n", text)

    def test_process_models_follow_the_parameters(self):
        files = includes(tuning.header(SLOW, "/nokit"))
        position = {os.path.basename(path): index for index, path in enumerate(files)}
        self.assertLess(position["parameters_fet_ss.spice"], position["models_fet.spice"])
        self.assertLess(position["models_fet.spice"], position["ss.spice"])

    def test_every_limits_corner_has_a_header(self):
        for corner in tuning.corners():
            with self.subTest(corner=corner["name"]):
                self.assertIn(f".param vdd={corner['vdd']}", tuning.header(corner, "/nokit"))


class Deck(unittest.TestCase):
    corner = types.SimpleNamespace(vdd=1.8, header="header.spice", netlist="cells.spice", folder=pathlib.Path("."))

    def test_circuit_is_the_oscillator_deck(self):
        deck = tuning.tuning_deck(self.corner, 255, 0.72)
        circuit = spice.oscillator_deck(self.corner, 255, 0.72).split(".control")[0]
        self.assertTrue(deck.startswith(circuit))
        self.assertEqual(deck.count(".control"), 1)
        self.assertIn("set num_threads=1", deck)
        self.assertIn("print freq", deck)


if __name__ == "__main__":
    unittest.main()
