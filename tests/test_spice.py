import os
import pathlib
import sys
import tempfile
import time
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


class ShownPaths(unittest.TestCase):
    def test_folder_outside_the_project_is_written_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            run = {"folder": folder}
            text = f"free: ngspice returned 0; see {pathlib.Path(folder).resolve()}/ff/top/free.log"
            self.assertEqual(spice.shown_paths(run, text), "free: ngspice returned 0; see FOLDER/ff/top/free.log")

    def test_folder_inside_the_project_is_written_from_its_root(self):
        folder = spice.ROOT / "build" / "edges"
        text = f"see {folder}/tt/middle/twin.log"
        self.assertEqual(spice.shown_paths({"folder": str(folder)}, text), "see build/edges/tt/middle/twin.log")

    def test_text_without_the_folder_is_kept(self):
        self.assertEqual(spice.shown_paths({"folder": "/nonexistent/runs"}, "see /elsewhere/free.log"),
                         "see /elsewhere/free.log")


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

    def test_decks_queue_for_one_shared_slot(self):
        slots_folder = self.corner.folder / "slots"
        slots_folder.mkdir()
        (slots_folder / "slot0").touch()
        slots = spice.Slots(slots_folder, poll=0.01)
        decks = {f"deck{index}": GOOD_DECK for index in range(4)}
        seconds = spice.finish_decks(self.corner, spice.start_decks(self.corner, decks, slots))
        self.assertEqual(sorted(seconds), sorted(decks))
        self.assertEqual(slots.take(), "own")
        self.assertNotIn(slots.take(), (None, "own"))

    def test_a_failed_deck_fails_after_the_others_end(self):
        bad = GOOD_DECK.replace("r2 out 0 1k", "r2 out 0 nosuchvalue")
        with self.assertRaises(spice.SimulationError) as caught:
            spice.run_together(self.corner, {"good": GOOD_DECK, "bad": bad})
        self.assertIn("bad", str(caught.exception))
        self.assertNotIn("good:", str(caught.exception))


class SharedSlots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = pathlib.Path(self.folder.name)

    def waits(self, slots, seconds=0.3):
        """True when take() is still waiting after the given time; the slot it then gets is given back."""
        import threading
        taken = []
        thread = threading.Thread(target=lambda: taken.append(slots.take()), daemon=True)
        thread.start()
        thread.join(seconds)
        blocked = thread.is_alive()
        return blocked, thread, taken

    def test_without_a_folder_nothing_is_limited(self):
        slots = spice.Slots(None)
        self.assertEqual([slots.take() for _ in range(20)], [None] * 20)

    def test_the_first_simulation_runs_on_the_bench_own_core(self):
        (self.path / "slot0").touch()
        slots = spice.Slots(self.path, poll=0.01)
        self.assertEqual(slots.take(), "own")
        second = slots.take()
        self.assertNotIn(second, (None, "own"))
        blocked, thread, taken = self.waits(slots)
        self.assertTrue(blocked)
        slots.give(second)
        thread.join(2)
        self.assertFalse(thread.is_alive())
        self.assertEqual(len(taken), 1)
        self.assertNotIn(taken[0], (None, "own"))
        slots.give(taken[0])

    def test_a_freed_own_core_serves_a_waiting_simulation(self):
        (self.path / "slot0").touch()
        slots = spice.Slots(self.path, poll=0.01)
        own, shared = slots.take(), slots.take()
        blocked, thread, taken = self.waits(slots)
        self.assertTrue(blocked)
        slots.give(own)
        thread.join(2)
        self.assertEqual(taken, ["own"])
        slots.give(shared)

    def test_benches_share_the_folder(self):
        (self.path / "slot0").touch()
        (self.path / "slot1").touch()
        first, second = spice.Slots(self.path, poll=0.01), spice.Slots(self.path, poll=0.01)
        held = [first.take(), first.take(), second.take(), second.take()]
        self.assertEqual(held.count("own"), 2)
        for slots in (first, second):
            blocked, thread, taken = self.waits(slots, 0.2)
            self.assertTrue(blocked)
        first.give(held[1])
        second.give(held[3])
        time.sleep(0.2)

    def test_a_slot_added_later_is_used(self):
        (self.path / "slot0").touch()
        slots = spice.Slots(self.path, poll=0.01)
        held = [slots.take(), slots.take()]
        blocked, thread, taken = self.waits(slots)
        self.assertTrue(blocked)
        (self.path / "slot1").touch()
        thread.join(2)
        self.assertEqual(len(taken), 1)
        self.assertNotIn(taken[0], (None, "own"))
        for slot in held[1:] + taken:
            slots.give(slot)

    def test_a_folder_with_no_slot_files_fails(self):
        slots = spice.Slots(self.path)
        self.assertEqual(slots.take(), "own")
        with self.assertRaises(spice.SimulationError):
            slots.take()


class IdleCores(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = pathlib.Path(self.folder.name)
        (self.path / "slot0").touch()
        self.running = 0

    def slots(self, cores=3):
        return spice.Slots(self.path, poll=0.01, cores=cores, count=lambda: self.running)

    def test_a_core_is_taken_while_fewer_simulators_run(self):
        slots = self.slots()
        held = [slots.take(), slots.take()]
        self.running = 2
        idle = slots.take()
        self.assertIsInstance(idle, spice.Idle)
        slots.started(idle)
        self.assertIsNone(idle.guard)
        slots.give(idle)
        for slot in held:
            slots.give(slot)

    def test_no_core_once_the_count_is_reached(self):
        slots = self.slots()
        held = [slots.take(), slots.take()]
        self.running = 3
        blocked, thread, taken = SharedSlots.waits(self, slots)
        self.assertTrue(blocked)
        self.running = 2
        thread.join(2)
        self.assertEqual(len(taken), 1)
        self.assertIsInstance(taken[0], spice.Idle)
        slots.give(taken[0])
        for slot in held:
            slots.give(slot)

    def test_the_count_lock_holds_a_second_bench_until_the_first_has_started(self):
        first, second = self.slots(), self.slots()
        held = [first.take(), first.take(), second.take()]
        self.running = 1
        idle = first.take()
        blocked, thread, taken = SharedSlots.waits(self, second)
        self.assertTrue(blocked)
        self.running = 3
        first.started(idle)
        time.sleep(0.1)
        self.assertTrue(thread.is_alive())
        self.running = 2
        thread.join(2)
        self.assertIsInstance(taken[0], spice.Idle)
        for slots, slot in ((first, idle), (second, taken[0]), (first, held[1]), (first, held[0]),
                            (second, held[2])):
            slots.give(slot)

    def test_without_cores_only_the_slot_files_count(self):
        slots = spice.Slots(self.path, poll=0.01, count=lambda: 0)
        held = [slots.take(), slots.take()]
        blocked, thread, taken = SharedSlots.waits(self, slots)
        self.assertTrue(blocked)
        slots.give(held[1])
        thread.join(2)
        self.assertNotIsInstance(taken[0], spice.Idle)
        slots.give(taken[0])

    def test_simulators_are_counted_by_command_name(self):
        proc = self.path / "proc"
        for pid, name in (("11", "ngspice"), ("12", "vvp"), ("13", "python3"), ("14", "ngspice"), ("self", "ngspice")):
            (proc / pid).mkdir(parents=True)
            (proc / pid / "comm").write_text(name + "\n")
        (proc / "15").mkdir()
        self.assertEqual(spice.running_simulations(proc), 3)


if __name__ == "__main__":
    unittest.main()
