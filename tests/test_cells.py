import glob
import os
import re
import unittest

CELLS = os.path.join(os.path.dirname(__file__), "..", "cells")

# res_high_po widths that the kit's layout generator can draw, um
DRAWABLE = (0.35, 0.69, 1.41, 2.85, 5.73)
LVT_MIN_WIDTH = 0.42
JUNCTIONS = ("ad", "as", "pd", "ps")
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")


def devices(text):
    """Kit devices of a netlist as (line number, model, parameters)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    found = []
    for number, line in lines:
        if line[0] not in "xX":
            continue
        tokens = line.split()
        models = [token for token in tokens if token.startswith("sky130_fd_pr__")]
        if not models:
            continue
        parameters = {}
        for token in tokens[tokens.index(models[0]) + 1:]:
            if "=" not in token:
                raise ValueError(f"line {number}: '{token}' after the model is not NAME=VALUE")
            name, value = token.split("=", 1)
            parameters[name.lower()] = value
        found.append((number, models[0], parameters))
    return found


def size(parameters, name, number):
    if name not in parameters:
        raise ValueError(f"line {number}: no {name}")
    try:
        return float(parameters[name])
    except ValueError:
        raise ValueError(f"line {number}: {name}={parameters[name]} is not a number in um") from None


def faults(text):
    """Every rule broken in a netlist, one message each."""
    try:
        listed = devices(text)
    except ValueError as error:
        return [str(error)]

    found = []
    for number, model, parameters in listed:
        try:
            if model == "sky130_fd_pr__res_high_po":
                width = size(parameters, "w", number)
                if not any(abs(width - drawable) < 1e-6 for drawable in DRAWABLE):
                    found.append(f"line {number}: res_high_po w={width} cannot be drawn")
            if MOSFET.match(model):
                missing = [name for name in JUNCTIONS if name not in parameters]
                if missing:
                    found.append(f"line {number}: {model} without {' '.join(missing)}")
                for name in JUNCTIONS:
                    if name in parameters:
                        size(parameters, name, number)
            if model == "sky130_fd_pr__nfet_01v8_lvt":
                width = size(parameters, "w", number)
                if width < LVT_MIN_WIDTH - 1e-9:
                    found.append(f"line {number}: nfet_01v8_lvt w={width} is under {LVT_MIN_WIDTH}")
        except ValueError as error:
            found.append(str(error))
    return found


GOOD = """* good cell
.subckt good a b vdd vss
XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=42.75
Xn1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42   $ continued
Xp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 a vss 3f
xsub a b vdd vss other
.ends good
"""


class Rules(unittest.TestCase):
    def test_good_netlist_passes(self):
        self.assertEqual(faults(GOOD), [])
        self.assertEqual(len(devices(GOOD)), 3)

    def test_resistor_width_off_the_grid(self):
        found = faults(GOOD.replace("w=1.41 l=42.75", "w=1 l=30"))
        self.assertEqual(len(found), 1)
        self.assertIn("line 3", found[0])

    def test_resistor_without_width(self):
        # the model's default width of 1 um cannot be drawn
        self.assertEqual(len(faults(GOOD.replace("w=1.41 l=42.75", "l=30"))), 1)

    def test_missing_junction(self):
        found = faults(GOOD.replace(" ps=2.58", ""))
        self.assertEqual(found, ["line 6: sky130_fd_pr__pfet_01v8 without ps"])

    def test_junction_on_continuation_is_seen(self):
        found = faults(GOOD.replace("+ pd=1.42 ps=1.42", "+ pd=1.42"))
        self.assertEqual(found, ["line 4: sky130_fd_pr__nfet_01v8_lvt without ps"])

    def test_narrow_lvt(self):
        found = faults(GOOD.replace("lvt w=0.42", "lvt w=0.36"))
        self.assertEqual(len(found), 1)
        self.assertIn("under 0.42", found[0])

    def test_wide_regular_nfet_is_not_held_to_the_lvt_rule(self):
        self.assertEqual(faults(GOOD.replace("nfet_01v8_lvt w=0.42", "nfet_01v8 w=0.36")), [])

    def test_garbled_size_fails(self):
        self.assertEqual(len(faults(GOOD.replace("lvt w=0.42", "lvt w=0.42u"))), 1)
        self.assertEqual(len(faults(GOOD.replace("w=1.41", "w={wres}"))), 1)
        self.assertEqual(len(faults(GOOD.replace("l=42.75", "l=42.75 1.41"))), 1)


class Cells(unittest.TestCase):
    def test_every_cell(self):
        paths = sorted(glob.glob(os.path.join(CELLS, "*.sp")))
        self.assertGreater(len(paths), 10)
        counted = 0
        for path in paths:
            with open(path) as handle:
                text = handle.read()
            with self.subTest(cell=os.path.basename(path)):
                self.assertEqual(faults(text), [])
            counted += len(devices(text))
        self.assertGreater(counted, 100)


if __name__ == "__main__":
    unittest.main()
