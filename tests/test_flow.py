"""Tests of the flow script's readers of OpenROAD's reports."""

import importlib.util
import os
import shutil
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class WorstSlack(unittest.TestCase):
    def test_known_slack(self):
        self.assertEqual(run.worst_slack(case("flow_setup_slow.rpt")), 0.2970)

    def test_negative_kept(self):
        self.assertEqual(run.worst_slack(case("flow_hold_negative.rpt")), -0.0420)

    def test_worse_in_both_orders(self):
        self.assertEqual(run.worst_slack(case("flow_setup_ref_worse.rpt")), -0.3125)
        self.assertEqual(run.worst_slack(case("flow_setup_fb_worse.rpt")), -0.3125)

    def test_garbled_row(self):
        with self.assertRaises(run.FlowError):
            run.worst_slack(case("flow_setup_garbled.rpt"))

    def test_empty_table(self):
        with self.assertRaises(run.FlowError):
            run.worst_slack(case("flow_setup_no_paths.rpt"))

    def test_no_table(self):
        for text in ("", "worst slack max 0.30\n", case("flow_route.log")):
            with self.assertRaises(run.FlowError):
                run.worst_slack(text)


class RoutingChecks(unittest.TestCase):
    def test_last_router_count(self):
        self.assertEqual(run.drc_violations(case("flow_route.log")), 0)

    def test_last_antenna_check(self):
        self.assertEqual(run.antenna_violations(case("flow_route.log")), 1)

    def test_unrouted(self):
        self.assertEqual(run.unrouted_nets(case("flow_unrouted.rpt")), 2)

    def test_unfinished_route(self):
        with self.assertRaises(run.FlowError):
            run.drc_violations(case("flow_route_unfinished.log"))
        with self.assertRaises(run.FlowError):
            run.antenna_violations(case("flow_route_unfinished.log"))

    def test_garbled_counts(self):
        with self.assertRaises(run.FlowError):
            run.unrouted_nets("unrouted nets: some\n")
        with self.assertRaises(run.FlowError):
            run.drc_violations("[INFO DRT-0199]   Number of violations = many.\n")


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="gorset-flow-test-")
        self.reports = os.path.join(self.work, "final")
        logs = os.path.join(self.work, "logs", run.DESIGN)
        os.makedirs(self.reports)
        os.makedirs(logs)
        shutil.copy(os.path.join(CASES, "flow_route.log"), os.path.join(logs, "5_2_route.log"))
        shutil.copy(os.path.join(CASES, "flow_unrouted.rpt"), os.path.join(self.reports, "unrouted.rpt"))
        shutil.copy(os.path.join(CASES, "flow_setup_slow.rpt"), os.path.join(self.reports, "setup_slow.rpt"))
        shutil.copy(os.path.join(CASES, "flow_hold_negative.rpt"), os.path.join(self.reports, "hold_slow.rpt"))
        shutil.copy(os.path.join(CASES, "flow_setup_ref_worse.rpt"), os.path.join(self.reports, "setup_fast.rpt"))

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_each_figure_from_its_report(self):
        found = run.figures(self.work, self.reports)
        self.assertEqual(found["route_violations"], 3)
        self.assertEqual(found["setup_slack_slow_ns"], 0.2970)
        self.assertEqual(found["hold_slack_slow_ns"], -0.0420)
        self.assertEqual(found["setup_slack_fast_ns"], -0.3125)
        self.assertIsInstance(found["hold_slack_fast_ns"], run.FlowError)

    def test_missing_route_log(self):
        os.remove(os.path.join(self.work, "logs", run.DESIGN, "5_2_route.log"))
        self.assertIsInstance(run.figures(self.work, self.reports)["route_violations"], run.FlowError)


class WorkFolder(unittest.TestCase):
    def test_source_tree_refused(self):
        with self.assertRaises(run.FlowError):
            run.work_folder(["run.py", os.path.join(ROOT, "flow", "work")])

    def test_build_and_outside_allowed(self):
        self.assertEqual(run.work_folder(["run.py", os.path.join(ROOT, "build", "flow")]),
                         os.path.join(ROOT, "build", "flow"))
        self.assertEqual(run.work_folder(["run.py", "/tmp/gorset-flow"]), "/tmp/gorset-flow")


if __name__ == "__main__":
    unittest.main()
