import contextlib
import io
import os
import pathlib
import sys
import tempfile
import types
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import spice  # noqa: E402

# Stands in for ngspice -b: notes each deck it runs, then fails on a deck that holds "* fail".
STANDIN = r"""
import pathlib, re, sys
deck = pathlib.Path(sys.argv[-1]).read_text()
with open(re.search(r"(?m)^\* runs (\S+)", deck).group(1), "a") as handle:
    handle.write(sys.argv[-1] + "\n")
print("Circuit: stand-in")
sys.exit(1 if "* fail" in deck else 0)
"""


class RunDecks(unittest.TestCase):
    def setUp(self):
        root = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        standin = root / "standin.py"
        standin.write_text(STANDIN)
        self.runs = root / "runs.txt"
        self.runs.touch()
        saved = spice.NGSPICE
        spice.NGSPICE = (sys.executable, str(standin))
        self.addCleanup(setattr, spice, "NGSPICE", saved)
        self.corner = types.SimpleNamespace(folder=root)

    def deck(self, extra=""):
        return f"* stand-in deck\n* runs {self.runs}\n{extra}.end\n"

    def ran(self):
        return self.runs.read_text().split()

    def test_every_deck_runs_each_time(self):
        decks = {"fit_gain": self.deck(), "fit_window": self.deck()}
        for count in (2, 4):
            with contextlib.redirect_stdout(io.StringIO()) as output:
                seconds = fit.run_decks(self.corner, decks)
            self.assertEqual(sorted(seconds), ["fit_gain", "fit_window"])
            self.assertEqual(len(self.ran()), count)
            self.assertEqual(output.getvalue().count("fit_cpu_s = "), 1)
            self.assertIn("cpu_fit_window_s = ", output.getvalue())
            self.assertNotIn("reused", output.getvalue())

    def test_further_decks_run_after_the_first(self):
        started = []

        def then():
            started.append(list(self.ran()))
            return {"fit_ripple": self.deck()}

        with contextlib.redirect_stdout(io.StringIO()) as output:
            seconds = fit.run_decks(self.corner, {"fit_gain": self.deck()}, then=then)
        self.assertEqual(started, [["fit_gain.sp"]])
        self.assertEqual(self.ran(), ["fit_gain.sp", "fit_ripple.sp"])
        self.assertEqual(sorted(seconds), ["fit_gain", "fit_ripple"])
        self.assertEqual(output.getvalue().count("fit_cpu_s = "), 1)

    def test_a_failed_deck_fails_after_the_others_ran(self):
        decks = {"fit_gain": self.deck("* fail\n"), "fit_window": self.deck()}
        with contextlib.redirect_stdout(io.StringIO()):
            with self.assertRaises(spice.SimulationError):
                fit.run_decks(self.corner, decks)
        self.assertEqual(sorted(self.ran()), ["fit_gain.sp", "fit_window.sp"])


if __name__ == "__main__":
    unittest.main()
