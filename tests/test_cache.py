import contextlib
import io
import json
import os
import pathlib
import sys
import tempfile
import threading
import time
import types
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import spice  # noqa: E402

# Stands in for ngspice -b: counts its runs, then follows the deck's "* sleep", "* fail" and "* trouble" lines and
# writes each wrdata record with the deck's "* value" in it.
STANDIN = r"""
import pathlib, re, sys, time
deck = pathlib.Path(sys.argv[-1]).read_text()
runs = re.search(r"(?m)^\* runs (\S+)", deck).group(1)
with open(runs, "a") as handle:
    handle.write(sys.argv[-1] + "\n")
sleep = re.search(r"(?m)^\* sleep (\S+)", deck)
if sleep:
    time.sleep(float(sleep.group(1)))
value = re.search(r"(?m)^\* value (\S+)", deck)
for record in re.findall(r"(?m)^wrdata (\S+)", deck):
    pathlib.Path(record).write_text(f"0 {value.group(1) if value else 1}\n")
print("Circuit: stand-in")
print(f"deck read from {pathlib.Path.cwd()}")
if "* trouble" in deck:
    print("Error: no such vector")
sys.exit(1 if "* fail" in deck else 0)
"""


class Cached(unittest.TestCase):
    def setUp(self):
        self.root = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.standin = self.root / "standin.py"
        self.standin.write_text(STANDIN)
        self.runs = self.root / "runs.txt"
        self.runs.touch()
        saved = spice.NGSPICE
        spice.NGSPICE = (sys.executable, str(self.standin))
        self.addCleanup(setattr, spice, "NGSPICE", saved)
        self.cache = spice.DeckCache(self.root / "cache")

    def corner(self, bench, header="* tt\n.param corner=1\n"):
        folder = self.root / bench
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(header)
        return types.SimpleNamespace(folder=folder)

    def deck(self, corner, name="fit_gain", value=1, extra=""):
        return (f"* gain\n.include {corner.folder}/header.spice\n* runs {self.runs}\n* value {value}\n{extra}"
                f".control\nwrdata {corner.folder}/{name}.txt v(out)\nwrdata {corner.folder}/{name}.txt.ac v(out)\n"
                ".endc\n.end\n")

    def ask(self, corner, name="fit_gain", text=None, **options):
        return spice.run_deck(corner, name, text or self.deck(corner, name), self.cache, **options)

    def count(self):
        return len(self.runs.read_text().splitlines())

    def test_another_folder_with_the_same_content_reuses(self):
        first, second = self.corner("model"), self.corner("noise", header="* The cells of bench noise\n* tt\n"
                                                                      ".param corner=1\n")
        self.assertFalse(self.ask(first)[1])
        seconds, reused = self.ask(second)
        self.assertEqual((seconds, reused, self.count()), (0.0, True, 1))
        for suffix in (".txt", ".txt.ac"):
            self.assertEqual((second.folder / f"fit_gain{suffix}").read_text(), "0 1\n")
        log = (second.folder / "fit_gain.log").read_text()
        self.assertIn(f"deck read from {second.folder}", log)
        self.assertTrue((second.folder / "fit_gain.sp").exists())

    def test_a_changed_included_file_misses(self):
        self.ask(self.corner("model"))
        self.assertFalse(self.ask(self.corner("fault", header="* tt\n.param corner=2\n"))[1])
        self.assertEqual(self.count(), 2)

    def test_a_changed_deck_misses(self):
        corner = self.corner("model")
        self.ask(corner)
        self.assertFalse(self.ask(corner, text=self.deck(corner, value=2))[1])
        self.assertEqual((corner.folder / "fit_gain.txt").read_text(), "0 2\n")
        self.assertEqual(self.count(), 2)

    def test_a_failed_run_is_not_stored(self):
        corner = self.corner("model")
        for extra in ("* fail\n", "* trouble\n"):
            with self.assertRaises(spice.SimulationError):
                self.ask(corner, text=self.deck(corner, extra=extra))
            with self.assertRaises(spice.SimulationError):
                self.ask(corner, text=self.deck(corner, extra=extra))
        self.assertEqual(self.count(), 4)
        self.assertEqual([path for path in self.cache.entries.iterdir()], [])

    def test_two_threads_run_a_key_once(self):
        first, second = self.corner("model"), self.corner("noise")
        # The waiter's own core is taken and its one slot held, so it would hang if it asked for a core.
        (self.root / "slots").mkdir()
        (self.root / "slots" / "slot0").touch()
        held = spice.Slots(self.root / "slots")
        held.own_free = False
        blocker = held.take()
        waiter = spice.Slots(self.root / "slots", poll=0.01)
        waiter.own_free = False
        results = {}
        extra = "* sleep 0.5\n"

        def request(corner, slots):
            results[corner.folder.name] = self.ask(corner, text=self.deck(corner, extra=extra), slots=slots)

        runner = threading.Thread(target=request, args=(first, spice.Slots(None)))
        runner.start()
        while self.count() == 0:
            time.sleep(0.01)
        waiting = threading.Thread(target=request, args=(second, waiter))
        waiting.start()
        runner.join(10)
        waiting.join(10)
        finished = not waiting.is_alive()
        held.give(blocker)
        waiting.join(10)
        self.assertTrue(finished)
        self.assertEqual(self.count(), 1)
        self.assertEqual(sorted(reused for _, reused in results.values()), [False, True])

    def test_a_busy_key_is_left_for_later(self):
        corner = self.corner("model")
        handle = self.cache.lock(spice.deck_key(corner.folder, "fit_gain", self.deck(corner)))
        self.assertEqual(self.ask(corner, wait=False), spice.BUSY)
        self.cache.unlock(handle)
        self.assertEqual(self.count(), 0)

    def test_a_damaged_entry_is_rerun(self):
        corner = self.corner("model")
        self.ask(corner)
        (entry,) = self.cache.entries.iterdir()
        damages = [lambda: (entry / "fit_gain.txt").write_text("0 7\n"),
                   lambda: (entry / "fit_gain.txt.ac").unlink(),
                   lambda: (entry / "manifest.json").write_text("{\"deck\": "),
                   lambda: (entry / "manifest.json").unlink()]
        for runs, damage in enumerate(damages, start=2):
            damage()
            self.assertFalse(self.ask(corner)[1])
            self.assertEqual(self.count(), runs)
            self.assertEqual((corner.folder / "fit_gain.txt").read_text(), "0 1\n")
        self.assertTrue(self.ask(corner)[1])

    def test_the_manifest_names_every_output(self):
        corner = self.corner("model")
        self.ask(corner)
        (entry,) = self.cache.entries.iterdir()
        manifest = json.loads((entry / "manifest.json").read_text())
        self.assertEqual(sorted(manifest["files"]), ["fit_gain.log", "fit_gain.txt", "fit_gain.txt.ac"])

    def test_without_a_cache_every_run_runs(self):
        corner = self.corner("model")
        for _ in range(2):
            self.assertFalse(spice.run_deck(corner, "fit_gain", self.deck(corner))[1])
        self.assertEqual(self.count(), 2)

    def test_run_decks_prints_what_this_bench_spent(self):
        corners = self.corner("model"), self.corner("noise")
        printed = []
        self.enterContext(mock.patch.dict(os.environ, {"GORSET_CACHE": str(self.cache.folder)}))
        for corner in corners:
            decks = {name: self.deck(corner, name) for name in ("fit_gain", "fit_window")}
            with contextlib.redirect_stdout(io.StringIO()) as output:
                fit.run_decks(corner, decks)
            printed.append(output.getvalue())
        self.assertIn("fit_reused_decks = 0\n", printed[0])
        self.assertIn("fit_reused_decks = 2\n", printed[1])
        self.assertIn("fit_cpu_s = 0\n", printed[1])
        self.assertIn("cpu_fit_window_s = 0\n", printed[1])

    def test_further_decks_run_after_the_first_and_print_once(self):
        corner = self.corner("model")
        started = []

        def then():
            started.append(self.count())
            return {"fit_window": self.deck(corner, "fit_window")}

        with contextlib.redirect_stdout(io.StringIO()) as output:
            seconds = fit.run_decks(corner, {"fit_gain": self.deck(corner, "fit_gain")}, then=then)
        self.assertEqual(started, [1])
        self.assertEqual(self.count(), 2)
        self.assertEqual(sorted(seconds), ["fit_gain", "fit_window"])
        self.assertEqual(output.getvalue().count("fit_cpu_s = "), 1)
        self.assertIn("cpu_fit_window_s = ", output.getvalue())


class Outputs(unittest.TestCase):
    folder = pathlib.Path("/run/model/tt")

    def test_records_named_after_the_deck_are_accepted(self):
        text = ".control\nwrdata /run/model/tt/fit_legs.txt.leg0 v(a)\nwrdata fit_legs.txt.off v(a)\n.endc\n"
        self.assertEqual([path.name for path in spice.written_files(self.folder, "fit_legs", text)],
                         ["fit_legs.txt.leg0", "fit_legs.txt.off"])

    def test_outputs_that_cannot_be_named_fail(self):
        for line in ("wrdata /run/model/tt/legs.txt v(a)", "wrdata /tmp/fit_legs.txt v(a)", "write",
                     "print v(a) > other.txt", "shell ps", "cd /tmp"):
            with self.assertRaises(spice.SimulationError, msg=line):
                spice.written_files(self.folder, "fit_legs", f".control\n{line}\n.endc\n")

    def test_comparisons_are_not_outputs(self):
        text = ".control\nlet big = v(a) > 1\nif big > 0\nend\n.endc\nb1 x 0 v = v(a) > 1 ? 1 : 0\n"
        self.assertEqual(spice.written_files(self.folder, "fit_gain", text), [])

    def test_every_characterisation_deck_can_be_filed(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": folder,
                           "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                           "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}
            pathlib.Path(environment["SIGNOFF_NETLIST"]).write_text(
                ".subckt lockwin ref up dn clr slip ibias vdd vss\n.ends\n")
            seen = {}

            def check(corner, decks, then=None):
                # the ripple deck comes after the charge sweep, at its lock lead
                decks = dict(decks, fit_ripple=fit.ripple_deck(corner, corner.folder / "fit_ripple.txt", 150e-12))
                for name, text in decks.items():
                    seen[name] = spice.written_files(corner.folder, name, text)
                raise StopIteration

            with mock.patch.dict(os.environ, environment), mock.patch.object(fit, "run_decks", check):
                with self.assertRaises(StopIteration):
                    fit.characterise(spice.Corner())
        self.assertEqual(len(seen), 13)
        self.assertTrue(all(seen.values()))
        self.assertEqual(len(seen["fit_legs"]), 7)


class Keys(unittest.TestCase):
    def setUp(self):
        self.root = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))

    def key(self, bench, netlist, deck="* deck\n.include {folder}/cells.spice\n.include {pdk}\n", pdk=None):
        folder = self.root / bench
        folder.mkdir(exist_ok=True)
        (folder / "cells.spice").write_text(netlist)
        pdk = pdk or "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"
        return spice.deck_key(folder, "fit_gain", deck.format(folder=folder, pdk=pdk))

    def test_the_bench_comment_does_not_change_the_key(self):
        self.assertEqual(self.key("model", "* The cells of bench model\nr1 a b 1k\n"),
                         self.key("noise", "* The cells of bench noise\nr1 a b 1k\n"))

    def test_a_planted_fault_changes_the_key(self):
        self.assertNotEqual(self.key("model", "r1 a b 1k\n"), self.key("fault", "r1 a b 2k\n"))

    def test_another_pdk_file_changes_the_key(self):
        other = "/opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice"
        self.assertNotEqual(self.key("model", "r1 a b 1k\n"), self.key("noise", "r1 a b 1k\n", pdk=other))

    def test_the_start_up_file_is_in_the_key(self):
        (self.root / "spice").mkdir()
        (self.root / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
        with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": str(self.root / "spice")}):
            first = self.key("model", "r1 a b 1k\n")
            (self.root / "spice" / ".spiceinit").write_text("set ngbehavior=ps\n")
            self.assertNotEqual(first, self.key("model", "r1 a b 1k\n"))

    def test_nested_includes_are_followed(self):
        deck = "* deck\n.include {folder}/cells.spice\n"
        (self.root / "model").mkdir()
        (self.root / "model" / "extra.spice").write_text("r1 a b 1k\n")
        first = self.key("model", ".include extra.spice\n", deck)
        (self.root / "model" / "extra.spice").write_text("r1 a b 2k\n")
        self.assertNotEqual(first, self.key("model", ".include extra.spice\n", deck))

    CELLS = (".subckt top a b\nxr a m ring\n+ \nxi m b inv\n.ends\n.subckt ring a b\nr1 a b {ring}\n.ends\n"
             ".subckt inv a b\nr1 a b 1k\n.ends\n.subckt vcp a b\nr1 a b {vcp}\n.ends\n")

    def cells_key(self, bench, deck_line, ring="1k", vcp="1k"):
        deck = "* deck\n.include {folder}/cells.spice\n" + deck_line + "\n.control\nxnot a b vcp\n.endc\n"
        return self.key(bench, self.CELLS.format(ring=ring, vcp=vcp), deck)

    def test_a_cell_the_deck_never_calls_leaves_the_key(self):
        for deck_line in ("xring a b ring", "xtop a b top", "xtop a b\n+ top w=1", "XTOP a b TOP"):
            first = self.cells_key("model", deck_line)
            self.assertEqual(first, self.cells_key("fault", deck_line, vcp="2k"), deck_line)
            self.assertNotEqual(first, self.cells_key("fault", deck_line, ring="2k"), deck_line)

    def test_a_cell_the_deck_calls_changes_the_key(self):
        self.assertNotEqual(self.cells_key("model", "xp a b vcp"), self.cells_key("fault", "xp a b vcp", vcp="2k"))

    def test_a_netlist_that_cannot_be_split_is_keyed_whole(self):
        deck = "* deck\n.include {folder}/cells.spice\nxring a b ring\n"
        for netlist in (".subckt ring a b\n.subckt vcp a b\nr1 a b {}\n.ends\n.ends\n",
                        ".subckt ring a b\nr1 a b 1k\n.ends\n.subckt vcp a b\nr1 a b {}\n"):
            self.assertNotEqual(self.key("model", netlist.format("1k"), deck),
                                self.key("fault", netlist.format("2k"), deck))

    def test_the_project_path_in_the_start_up_file_is_not_in_the_key(self):
        keys = []
        for root in ("/work/project", "/tmp/copy/faults/pump"):
            spice_folder = self.root / "spice" / root.replace("/", "_")
            spice_folder.mkdir(parents=True)
            (spice_folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
            with mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": str(spice_folder)}), \
                    mock.patch.object(spice, "ROOT", pathlib.Path(root)):
                keys.append(self.key("model", "r1 a b 1k\n"))
        self.assertEqual(keys[0], keys[1])


if __name__ == "__main__":
    unittest.main()
