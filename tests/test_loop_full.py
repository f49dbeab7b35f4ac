import os
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_full  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
TREF = 20e-9
CODE = 27


def write_raw(path, names, rows, flags="real", declared=None, points=None):
    """An ngspice binary raw file with time first; names are (name, kind)."""
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {declared or len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


class Raw(unittest.TestCase):
    names = [("time", "time"), ("v(ref)", "voltage"), ("v(xtop.vc)", "voltage"), ("i(vdd)", "current"),
             ("v(drive_pen)", "voltage")]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "run.raw"

    def tearDown(self):
        self.folder.cleanup()

    def rows(self):
        return [[0.0, 0.0, 0.9, -1e-3, 1.8], [1e-9, 1.8, 0.91, -2e-3, 1.8], [2e-9, 0.0, 0.92, -3e-3, 1.8]]

    def test_columns_and_final_state(self):
        write_raw(self.path, self.names, self.rows())
        columns = loop_full.raw_columns(self.path, ["ref", "xtop.vc"])
        np.testing.assert_allclose(columns["time"], [0, 1e-9, 2e-9])
        np.testing.assert_allclose(columns["xtop.vc"], [0.9, 0.91, 0.92])
        when, state = loop_full.final_state(self.path)
        self.assertEqual(when, 2e-9)
        self.assertEqual(state, {"ref": 0.0, "xtop.vc": 0.92, "drive_pen": 1.8})

    def test_missing_node_fails(self):
        write_raw(self.path, self.names, self.rows())
        with self.assertRaises(measure.MeasureError):
            loop_full.raw_columns(self.path, ["ref", "xtop.vcap"])

    def test_truncated_data_fails(self):
        write_raw(self.path, self.names, self.rows())
        data = self.path.read_bytes()
        self.path.write_bytes(data[:-8])
        with self.assertRaises(measure.MeasureError):
            loop_full.final_state(self.path)

    def test_declared_points_must_match(self):
        write_raw(self.path, self.names, self.rows(), points=4)
        with self.assertRaises(measure.MeasureError):
            loop_full.final_state(self.path)

    def test_variable_list_must_match(self):
        write_raw(self.path, self.names, self.rows(), declared=6)
        with self.assertRaises(measure.MeasureError):
            loop_full.final_state(self.path)

    def test_complex_data_fails(self):
        write_raw(self.path, self.names, self.rows(), flags="complex")
        with self.assertRaises(measure.MeasureError):
            loop_full.final_state(self.path)

    def test_no_binary_marker_fails(self):
        self.path.write_text("Title: * test\nNo. Variables: 2\n")
        with self.assertRaises(measure.MeasureError):
            loop_full.final_state(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            loop_full.final_state(self.path)

    def test_nan_at_the_end_fails(self):
        rows = self.rows()
        rows[-1][2] = float("nan")
        write_raw(self.path, self.names, rows)
        with self.assertRaises(measure.MeasureError):
            loop_full.final_state(self.path)


class InitialConditions(unittest.TestCase):
    def test_held_nodes_are_left_out(self):
        state = {"xtop.vc": 0.9, "vdd": 1.8, "drive_pen": 1.8, "hand_pen": 1.8, "lock": 1.8, "logic_en": 1.8,
                 "ref_source": 0.0, "bench_en": 1.8, "pen": 1.79, "xtop.xring.n#body": 0.0}
        text = loop_full.ic_lines(state)
        self.assertEqual(text, ".ic v(pen)=1.79 v(xtop.vc)=0.9")

    def test_long_lists_are_split_and_exact(self):
        state = {f"n{index}": index / 7 for index in range(13)}
        lines = loop_full.ic_lines(state).splitlines()
        self.assertEqual(len(lines), 3)
        self.assertTrue(all(line.startswith(".ic ") for line in lines))
        self.assertIn("v(n1)=0.142857142857", lines[0])

    def test_nothing_to_start_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_full.ic_lines({"vdd": 1.8})


LOG = """Note: Compatibility modes selected: hs a
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xtop.vc                               0.912345
xtop.xring.n1                      3.42565e-07
drive_pen                                  1.8
vdd#branch                         -0.00123
adrive#branch_1_0                          0

Reference value :  0.00000e+00
"""


class StartingPoint(unittest.TestCase):
    state = {"xtop.vc": 0.912345, "xtop.xring.n1": 3.42565e-07}

    def test_table_is_read(self):
        solution = loop_full.initial_solution(LOG)
        self.assertEqual(len(solution), 6)
        self.assertEqual(solution["xtop.vc"], 0.912345)

    def test_started_nodes_agree(self):
        self.assertEqual(loop_full.start_problems(LOG, self.state), [])

    def test_node_without_initial_condition_is_caught(self):
        problems = loop_full.start_problems(LOG, {"xtop.vc": 0.912345})
        self.assertEqual(problems, ["xtop.xring.n1 had no initial condition"])

    def test_node_away_from_its_state_is_caught(self):
        problems = loop_full.start_problems(LOG, {**self.state, "xtop.vc": 0.9124})
        self.assertEqual(len(problems), 1)
        self.assertIn("xtop.vc", problems[0])

    def test_log_without_a_solution_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_full.initial_solution("Note: nothing here\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_full.initial_solution(LOG.replace("0.912345", "0.91x"))


class Preset(unittest.TestCase):
    def test_levels_at_n20(self):
        levels = loop_full.preset_levels(CODE, VDD)
        self.assertEqual([levels[f"code{bit}"] for bit in range(7, -1, -1)], [0, 0, 0, VDD, VDD, 0, VDD, VDD])
        self.assertEqual([levels[f"icp{bit}"] for bit in range(4, -1, -1)], [VDD, 0, VDD, 0, 0])
        self.assertEqual([levels[f"p{bit}"] for bit in range(3, -1, -1)], [VDD, 0, VDD, 0])
        self.assertTrue(all(levels[f"cth{bit}"] == VDD for bit in range(10)))
        self.assertEqual((levels["s"], levels["clr"], levels["pen"], levels["lock"], levels["lol"]), (0, 0, VDD, VDD, 0))


def locked_record(cycles=40, slip_at=(), vhigh_at=(), code=CODE, points=200):
    """A record of a loop at rest in lock: ref edges every TREF from 1 ns, slip pulses and window flags where asked,
    and every driven net at its preset level, ending mid-way through the last cycle's high half; with its final
    state."""
    time = np.linspace(0, 1e-9 + (cycles - 1) * TREF + loop_full.BOUNDARY_DELAY, cycles * points)
    phase = ((time - 1e-9) / TREF) % 1.0
    record = {"time": time, "ref": np.where((time >= 1e-9) & (phase < 0.5), VDD, 0.0)}
    cycle = np.floor((time - 1e-9) / TREF)
    record["slip"] = np.where(np.isin(cycle, slip_at) & (phase > 0.4) & (phase < 0.6), VDD, 0.0)
    record["vhigh"] = np.where(np.isin(cycle, vhigh_at) & (phase < 0.2), VDD, 0.0)
    record["vlow"] = np.zeros_like(time)
    levels = loop_full.preset_levels(code, VDD)
    for name in loop_full.DRIVEN:
        record[name] = np.full_like(time, levels[name])
    state = {loop_full.MONITOR_NETS.get(name, f"drive_{name}"): levels[name] for name in levels}
    return record, state


def acquiring_record(cycles=10, slip_at=()):
    """A record from the settling run's start, lock still low after cycles reference edges."""
    record, state = locked_record(cycles=cycles, slip_at=slip_at)
    levels = loop_full.preset_levels(CODE, VDD, locked=False)
    state = {loop_full.MONITOR_NETS.get(name, f"drive_{name}"): levels[name] for name in levels}
    return record, state


class Boundary(unittest.TestCase):
    def test_acquisition_restarts_idle_with_its_count(self):
        record, state = acquiring_record(cycles=10)
        self.assertEqual(loop_full.boundary_problems(record, state, CODE, VDD), [])
        self.assertEqual(loop_full.restart(record, state, VDD), (False, 10))

    def test_lock_restarts_locked(self):
        record, state = locked_record()
        self.assertEqual(loop_full.restart(record, state, VDD), (True, 1))

    def test_slip_during_acquisition_is_not_reproducible(self):
        record, state = acquiring_record(cycles=10, slip_at=(2,))
        self.assertIn("slip", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_lock_low_after_the_lock_cycle_is_not_reproducible(self):
        record, state = acquiring_record(cycles=40)
        self.assertIn("idle count", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_boundary_in_the_low_half_is_refused(self):
        record, state = locked_record()
        keep = record["time"] <= record["time"][-1] - loop_full.BOUNDARY_DELAY + 12e-9 - TREF
        record = {name: values[keep] for name, values in record.items()}
        self.assertIn("high half", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_locked_rest_is_reproducible(self):
        record, state = locked_record()
        self.assertEqual(loop_full.boundary_problems(record, state, CODE, VDD), [])

    def test_recent_slip_is_not(self):
        record, state = locked_record(slip_at=(30,))
        problems = loop_full.boundary_problems(record, state, CODE, VDD)
        self.assertEqual(len(problems), 1)
        self.assertIn("slip", problems[0])

    def test_old_slip_is_forgotten(self):
        record, state = locked_record(cycles=40, slip_at=(3,))
        self.assertEqual(loop_full.boundary_problems(record, state, CODE, VDD), [])

    def test_lock_low_is_not(self):
        record, state = locked_record()
        state["lock"] = 0.0
        self.assertIn("lock", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_missing_net_fails(self):
        record, state = locked_record()
        del state["drive_pen"]
        self.assertIn("missing", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_persistent_window_flag_is_not(self):
        record, state = locked_record(vhigh_at=range(10, 19))
        self.assertIn("vhigh", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_window_flag_at_the_last_edge_is_not(self):
        record, state = locked_record(vhigh_at=(39,))
        self.assertIn("last reference edge", loop_full.boundary_problems(record, state, CODE, VDD)[0])

    def test_short_window_flag_is_forgotten(self):
        record, state = locked_record(vhigh_at=range(10, 15))
        self.assertEqual(loop_full.boundary_problems(record, state, CODE, VDD), [])

    def test_code_step_is_not(self):
        record, state = locked_record()
        record["code0"][record["time"] > 300e-9] = 0.0
        problems = loop_full.boundary_problems(record, state, CODE, VDD)
        self.assertTrue(any("code0" in problem for problem in problems))

    def test_no_reference_fails(self):
        record, state = locked_record()
        record["ref"] = np.zeros_like(record["ref"])
        self.assertIn("no reference edge", loop_full.boundary_problems(record, state, CODE, VDD)[-1])


class Pieces(unittest.TestCase):
    def test_join_moves_each_piece_and_drops_the_repeated_point(self):
        first = {"time": np.array([0.0, 1.0, 2.0]), "vc": np.array([0.9, 0.91, 0.92])}
        second = {"time": np.array([0.0, 0.5, 1.0]), "vc": np.array([0.92, 0.93, 0.94])}
        joined = loop_full.join([(0.0, first), (2.0, second)])
        np.testing.assert_allclose(joined["time"], [0, 1, 2, 2.5, 3])
        np.testing.assert_allclose(joined["vc"], [0.9, 0.91, 0.92, 0.93, 0.94])

    def test_join_of_a_gap_fails(self):
        first = {"time": np.array([0.0, 1.0, 2.0]), "vc": np.zeros(3)}
        second = {"time": np.array([0.0, 1.0]), "vc": np.zeros(2)}
        with self.assertRaises(measure.MeasureError):
            loop_full.join([(0.0, first), (2.5, second)])

    def test_join_of_nothing_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_full.join([])

    def test_continuation_wave_starts_at_the_level_then(self):
        wave = [(0.0, 0.0), (10.0, 0.0), (10.05, VDD), (20.0, VDD), (20.05, 0.0), (40.0, 0.0)]
        moved = loop_full.continuation_wave(wave, 15.0)
        self.assertEqual(moved[0], (0.0, VDD))
        np.testing.assert_allclose([point[0] for point in moved[1:]], [5.0, 5.05, 25.0])

    def test_handover_windows_are_left_out(self):
        start = 500e-9
        times = np.array([100e-9, start, start + 0.3e-9, start + 2e-9])
        np.testing.assert_allclose(loop_full.outside(times, [(start, 1e-9)]), [100e-9, start + 2e-9])

    def test_clock_train_gives_its_edges_and_ends_high(self):
        points, follow = loop_full.clock_train(3, VDD)
        times = np.linspace(0, follow, 2001)
        volts = np.interp(times, *zip(*points))
        self.assertEqual(len(measure.rising_edges(times, volts, VDD / 2)), 3)
        self.assertEqual(len(loop_full.falling_edges(times, volts, VDD / 2)), 2)
        self.assertEqual(volts[0], 0.0)
        self.assertEqual(volts[-1], VDD)

    def test_longest_run(self):
        self.assertEqual(loop_full.longest_run([0, 1, 1, 0, 1, 1, 1]), 3)
        self.assertEqual(loop_full.longest_run([]), 0)


if __name__ == "__main__":
    unittest.main()
