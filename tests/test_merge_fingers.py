import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] == "X"}


class MergeFingers(unittest.TestCase):
    def merged(self):
        with open(os.path.join(CASES, "fingers_good.spice")) as handle:
            return merge_fingers.merge(handle.readlines())

    def test_fingers_become_one_device(self):
        found = devices(self.merged())
        self.assertEqual(sorted(found), ["X0", "X3", "X4"])
        self.assertIn("m=3", found["X0"])
        self.assertIn("mult=3", found["X0"])
        self.assertEqual(found["X0"][1:6], ["y", "a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"])

    def test_reversed_finger_adds_to_the_right_side(self):
        params = dict(field.split("=") for field in devices(self.merged())["X0"][6:])
        # drain side (y): 0.1 + 0.2 (X1's source) + 0.3; source side (vdd): 0.3 + 0.5 + 0.4
        self.assertAlmostEqual(float(params["ad"]), 0.6 / 3)
        self.assertAlmostEqual(float(params["as"]), 1.2 / 3)
        self.assertAlmostEqual(float(params["pd"]), 6 / 3)
        self.assertAlmostEqual(float(params["ps"]), 12 / 3)

    def test_other_length_and_lone_device_stay_apart(self):
        found = devices(self.merged())
        self.assertIn("l=0.5", found["X4"])
        self.assertIn("m=1", found["X3"])
        self.assertTrue(any(line.startswith("C0 y vss") for line in self.merged()))

    def test_garbled_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "fingers_garbled.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("unreadable parameter", result.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
