import json
import os
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import strikes  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
FB_FIRST = 28e-9


def write_document(rows):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "strikes.md")
        run = {"command": "python3 scripts/strikes.py build/strikes", "folder": "build/strikes", "date": "2026-12-21",
               "corner": "tt", "code": 28, "vc": 0.9079, "source": "the cells of commit abc1234",
               "times": [{"name": "hard_twin", "cpu": 800.0, "wall": 900.0}]}
        missed, failed, waiting = strikes.write_document(path, rows, run)
        return pathlib.Path(path).read_text(), missed, failed, waiting


class Document(unittest.TestCase):
    def setUp(self):
        self.rows = json.loads((CASES / "strikes_rows.json").read_text())
        self.text, self.missed, self.failed, self.waiting = write_document(self.rows)

    def table(self):
        return [line for line in self.text.splitlines() if line.startswith("| ") and "---" not in line][1:]

    def test_every_run_has_a_row(self):
        self.assertEqual(len([line for line in self.table() if line.count("|") == 8]), len(self.rows))

    def test_limits_are_under_1000_ps_and_at_most_20_cycles(self):
        verdicts = {line.split("|")[2].strip(): line.split("|")[7].strip() for line in self.table()[:5]}
        self.assertEqual(verdicts["sw4"], "yes")
        self.assertEqual(verdicts["vc (no junction in the schematic)"], "yes")
        self.assertEqual(verdicts["xtop.xcount.c0_n"], "no")
        self.assertEqual(verdicts["vc"], "no")

    def test_misses_are_listed_by_name(self):
        self.assertEqual([row["name"] for row in self.missed], ["plain_vc_neg", "hard_c0_n_pos", "hard_qa_n_pos"])
        self.assertIn("3 of the measured deposits miss the specification", self.text)
        self.assertIn("- counter (xtop.xcount.c0_n, into, hardened pump): 1000.0 ps, recovered in 20 cycles.", self.text)
        self.assertIn("- pump output (vc, out of, plain pump): 412.3 ps, recovered in 21 cycles.", self.text)

    def test_a_phase_that_does_not_settle_misses(self):
        self.assertIn("| prescaler | xtop.xpresc.qa_n | into | hardened | 1212.5 | not within the record "
                      "(-1003.0 ps at its end) | no |", self.text)
        self.assertIn("- prescaler (xtop.xpresc.qa_n, into, hardened pump): 1212.5 ps, not recovered within the "
                      "record, -1003.0 ps at its end.", self.text)

    def test_slow_return_from_c1_is_explained_only_there(self):
        self.assertNotIn("the charge lands on C1", self.text)
        row = dict(self.rows[3], kind="vcap", node="vcap", name="hard_vcap_pos", peak_ps=36.1, last_ps=-14.0)
        text = write_document([row, self.rows[3]])[0]
        self.assertIn("At vcap the charge lands on C1.", text)

    def test_ring_bias_beyond_the_limit_is_explained(self):
        self.assertNotIn("ring's bias", self.text)
        row = dict(self.rows[0], kind="vtoi output", node="xtop.vbp", name="hard_vbp_pos", peak_ps=3136.4)
        self.assertIn("At xtop.vbp the deposit moves the ring's bias", write_document([row])[0])
        self.assertNotIn("ring's bias", write_document([dict(row, peak_ps=999.0)])[0])

    def test_no_displacement_meets(self):
        row = dict(self.rows[0], peak_ps=2e-5, recovery_cycles=17)
        self.assertIn("| 0.0 | no displacement | yes |", write_document([row])[0])
        self.assertIn("At sw4 (into) the struck run and its twin differ by less than", write_document([row])[0])
        self.assertIn("| 0.1 | 17 | yes |", write_document([dict(row, peak_ps=0.1)])[0])

    def test_a_changed_count_is_named(self):
        row = dict(self.rows[3], node="xtop.xcount.f0_s", last_ps=-2074.2)
        self.assertIn("At xtop.xcount.f0_s the deposit changed the divider's count", write_document([row])[0])
        self.assertIn("about 2 output periods", write_document([row])[0])
        self.assertNotIn("divider's count", write_document([dict(row, last_ps=-20.0)])[0])

    def test_failed_and_waiting_runs_are_kept(self):
        self.assertEqual([row["name"] for row in self.failed], ["hard_ring_out_pos"])
        self.assertEqual([row["name"] for row in self.waiting], ["hard_up_neg"])
        self.assertIn("| ring stage | xtop.ring_out | into | hardened | failed | failed | no |", self.text)
        self.assertIn("- hard_ring_out_pos: ngspice returned 1; timestep too small", self.text)
        self.assertIn("| PFD up | xtop.up | out of | hardened | not run | not run | no |", self.text)

    def test_lost_lock_is_reported(self):
        self.assertIn("- hard_c0_n_pos: lock 1 at the deposit and 0 at the end, 1 loss-of-lock flags", self.text)
        self.assertNotIn("- hard_sw4_pos: lock", self.text)

    def test_a_clean_sweep_says_so(self):
        text, missed, failed, waiting = write_document(self.rows[:1])
        self.assertIn("Every deposit meets the specification.", text)
        self.assertFalse(missed or failed or waiting)

    def test_a_measured_row_without_figures_fails(self):
        row = dict(self.rows[0])
        del row["peak_ps"]
        with self.assertRaises(KeyError):
            write_document([row])


class Plan(unittest.TestCase):
    def test_bench_polarity_first_and_both_at_the_switch_node(self):
        for sign in (1, -1):
            plan = strikes.strikes(sign)
            self.assertEqual((plan[0].node, plan[0].sign), ("sw4", sign))
            self.assertIn(("sw4", -sign, "hardened"), [(strike.node, strike.sign, strike.pump) for strike in plan])

    def test_names_are_unique_and_one_sided_nodes_struck_once(self):
        plan = strikes.strikes(1)
        self.assertEqual(len({strike.name for strike in plan}), len(plan))
        for node in ("xtop.xlpf.c2b3", "xtop.xlpf.cb0"):
            self.assertEqual([strike.sign for strike in plan if strike.node == node], [-1])
        for node in ("vcap", "xtop.xwin.hp", "xtop.ring_out"):
            self.assertEqual(sorted(strike.sign for strike in plan if strike.node == node), [-1, 1])


def edges_wave(time, edges, width):
    """Samples of a clock with 50 ps edges rising at the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 50e-12, VDD), (edge + width, VDD), (edge + width + 50e-12, 0.0)]
    points.append((time[-1] + 1e-9, 0.0))
    at, level = zip(*points)
    return np.interp(time, at, level)


def write_record(path, shift):
    """A loop record at the twin's reference whose output edges move by shift(t)."""
    ref_edges = FB_FIRST + 20e-9 * np.arange(23)
    time = np.arange(0, ref_edges[-1] + 6e-9, 10e-12)
    out_edges = np.arange(FB_FIRST + 0.3e-9, time[-1] - 1e-9, 1e-9)
    out_edges = out_edges + np.array([shift(edge) for edge in out_edges])
    columns = [time, edges_wave(time, [10e-12, *ref_edges], 10e-9), edges_wave(time, ref_edges + 0.1e-9, 5e-9),
               edges_wave(time, out_edges, 0.5e-9), np.full(len(time), 0.9), np.full(len(time), 0.9),
               np.full(len(time), VDD),
               np.zeros(len(time)), np.full(len(time), -2e-3)]
    header = "time v(ref) v(fb) v(clk_out) v(vc) v(vcap) v(lock) v(lol) i(vdd)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")


class Response(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(self.folder.name)
        (folder / "corner.json").write_text(json.dumps({"corner": "tt", "vdd": VDD}))
        self.corner = strikes.Corner(folder)
        self.strike = FB_FIRST + 20e-9 + 5e-9
        self.found = {"fb_first": FB_FIRST, "strike": self.strike}
        write_record(folder / "twin.txt", lambda edge: 0.0)

    def tearDown(self):
        self.folder.cleanup()

    def bump(self, size, cycles):
        end = FB_FIRST + 20e-9 * (1 + cycles)
        return lambda edge: size if self.strike <= edge < end else 0.0

    def test_known_bump_late_and_early(self):
        for size in (100e-12, -40e-12):
            write_record(self.corner.folder / "struck.txt", self.bump(size, 3))
            figures = strikes.response(self.corner, self.found, "struck", "twin")
            self.assertAlmostEqual(figures["peak_ps"], abs(size) * 1e12, delta=0.5)
            self.assertEqual(figures["recovery_cycles"], 3)
            self.assertAlmostEqual(figures["last_ps"], 0, delta=0.5)
            self.assertEqual((figures["lock_at_strike"], figures["lock_at_end"], figures["lol_flags"]), (1, 1, 0))

    def test_a_lost_edge_does_not_settle(self):
        # from the deposit on, every output edge comes one output period late
        write_record(self.corner.folder / "struck.txt", lambda edge: 1e-9 if edge >= self.strike else 0.0)
        figures = strikes.response(self.corner, self.found, "struck", "twin")
        self.assertIsNone(figures["recovery_cycles"])
        self.assertAlmostEqual(figures["last_ps"], 1000, delta=1)

    def test_twin_is_the_reference(self):
        write_record(self.corner.folder / "struck.txt", self.bump(100e-12, 3))
        figures = strikes.response(self.corner, self.found, "twin", "struck")
        self.assertAlmostEqual(figures["peak_ps"], 100, delta=0.5)

    def test_garbled_or_missing_record_is_a_failed_row(self):
        (self.corner.folder / "hard_sw4_pos.json").write_text(json.dumps({"name": "hard_sw4_pos", "cpu": 1, "wall": 1}))
        (self.corner.folder / "hard_twin.json").write_text(json.dumps({"name": "hard_twin", "cpu": 1, "wall": 1}))
        (self.corner.folder / "hard_sw4_pos.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
        plan = strikes.strikes(1)[:2]
        rows = strikes.results(self.corner, self.found, plan)
        self.assertTrue(rows[0]["status"].startswith("failed: "), rows[0]["status"])
        self.assertEqual(rows[1]["status"], "not run")
        (self.corner.folder / "hard_sw4_pos.txt").unlink()
        self.assertTrue(strikes.results(self.corner, self.found, plan)[0]["status"].startswith("failed: "))

    def test_failed_twin_fails_its_runs(self):
        (self.corner.folder / "hard_sw4_pos.json").write_text(json.dumps({"name": "hard_sw4_pos", "cpu": 1, "wall": 1}))
        (self.corner.folder / "hard_twin.json").write_text(json.dumps({"name": "hard_twin", "error": "ngspice returned 1"}))
        rows = strikes.results(self.corner, self.found, strikes.strikes(1)[:1])
        self.assertIn("twin hard_twin ngspice returned 1", rows[0]["status"])


class Excursion(unittest.TestCase):
    def setUp(self):
        self.ref = np.arange(6) * 20e-9
        self.edges = np.arange(0, 100e-9, 1e-9)
        self.strike = 25e-9

    def test_a_lost_edge_leaves_one_period(self):
        phase = np.where(self.edges >= 30e-9, -1e-9, 0.0) + np.where((self.edges >= 25e-9) & (self.edges < 30e-9), -1.4e-9, 0.0)
        peak, last = measure.phase_excursion(self.edges, phase + 5e-12, self.ref, self.strike, before=1)
        self.assertAlmostEqual(peak, 1.4e-9, delta=1e-15)
        self.assertAlmostEqual(last, -1e-9, delta=1e-15)

    def test_sign_of_the_last_value(self):
        phase = np.where(self.edges >= 25e-9, 0.3e-9, 0.0)
        self.assertGreater(measure.phase_excursion(self.edges, phase, self.ref, self.strike, before=1)[1], 0.29e-9)

    def test_missing_edges_fail(self):
        phase = np.zeros(len(self.edges))
        with self.assertRaises(measure.MeasureError):
            measure.phase_excursion(self.edges, phase, self.ref, self.strike, before=2)
        with self.assertRaises(measure.MeasureError):
            measure.phase_excursion(self.edges[:20], phase[:20], self.ref, self.strike, before=1)


if __name__ == "__main__":
    unittest.main()
