#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on sky130hd, with its final slack and routing violations."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "gorset_ctrl.sdc")
INSTALLED_FLOW = "/opt/orfs/flow"
DESIGN = "sky130hd/gorset_ctrl/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})\s*$")


def worst_slack(text):
    """Worst slack, ns, of OpenSTA's slack_only table (one row for each path group)."""
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.split() == ["Group", "Slack"])
    except StopIteration:
        raise FlowError("no 'Group Slack' table") from None
    if start + 1 >= len(lines) or not re.fullmatch(r"-+", lines[start + 1].strip()):
        raise FlowError("the slack table has no rule under its header")

    slacks = []
    for line in lines[start + 2:]:
        if not line.strip():
            break
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowError(f"unreadable slack row: {line.strip()!r}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise FlowError("the slack table is empty")
    return min(slacks)


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} in the report")
    return int(counts[-1])


def drc_violations(route_log):
    """Violations left after the detailed router's last iteration."""
    return last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "detailed-routing count")


def antenna_violations(route_log):
    """Nets that break the antenna rule in the flow's final check."""
    return last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "antenna check")


def unrouted_nets(text):
    return last_count(text, r"^unrouted nets: (\d+)\s*$", "unrouted-net count")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def installed_flow():
    for folder in (os.environ.get("FLOW_HOME"), INSTALLED_FLOW):
        if folder and os.path.isfile(os.path.join(folder, "Makefile")):
            return folder
    raise FlowError(f"no OpenROAD flow Makefile in $FLOW_HOME or {INSTALLED_FLOW}")


def work_folder(argv):
    if len(argv) > 1:
        folder = os.path.abspath(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "orfs")
    else:
        raise FlowError("usage: flow/run.py WORK_FOLDER (or run it under signoff, which sets SIGNOFF_DIR)")
    inside = os.path.commonpath([folder, ROOT]) == ROOT
    if inside and os.path.commonpath([folder, os.path.join(ROOT, "build")]) != os.path.join(ROOT, "build"):
        raise FlowError(f"{folder} is inside the source tree; give a folder under build/ or outside the project")
    return folder


def run_logged(command, log_path, env):
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read(log_path).splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}; end of {log_path}:\n" + "\n".join(tail))


def flow_variable(orfs, env, name):
    command = ["make", "-s", "-C", orfs, f"DESIGN_CONFIG={CONFIG}", f"print-{name}"]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not set {name}")
    return match.group(1).split()


def build(orfs, work, env):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, part), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    run_logged(["make", "-C", orfs, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
               os.path.join(work, "flow.log"), env)


def final_timing(orfs, work, env):
    results = os.path.join(work, "results", DESIGN)
    reports = os.path.join(work, "final")
    os.makedirs(reports, exist_ok=True)

    # One session for each corner, so that no latency mixes the two
    for corner in CORNERS:
        libraries = flow_variable(orfs, env, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise FlowError(f"expected one Liberty file at the {corner} corner, got {libraries}")
        session = dict(env, GORSET_CORNER=corner, GORSET_LIB=libraries[0], GORSET_SDC=SDC, GORSET_REPORTS=reports,
                       GORSET_ODB=os.path.join(results, "6_final.odb"),
                       GORSET_SPEF=os.path.join(results, "6_final.spef"))
        run_logged([env.get("OPENROAD_EXE", "openroad"), "-exit", "-no_init", "-threads", "1",
                    os.path.join(FLOW, "report.tcl")], os.path.join(reports, f"sta_{corner}.log"), session)
    return reports


def figures(work, reports):
    """Each figure by name, or the reason it could not be read."""
    found = {}

    def take(name, reader):
        try:
            found[name] = reader()
        except FlowError as error:
            found[name] = error

    route_log = os.path.join(work, "logs", DESIGN, "5_2_route.log")
    take("route_violations", lambda: drc_violations(read(route_log)) + antenna_violations(read(route_log))
         + unrouted_nets(read(os.path.join(reports, "unrouted.rpt"))))
    for corner in CORNERS:
        for check in ("setup", "hold"):
            path = os.path.join(reports, f"{check}_{corner}.rpt")
            take(f"{check}_slack_{corner}_ns", lambda path=path: worst_slack(read(path)))
    return found


def main(argv):
    start = time.time()
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        work = work_folder(argv)
        orfs = installed_flow()
        env["FLOW_HOME"] = orfs
        build(orfs, work, env)
        reports = final_timing(orfs, work, env)
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1

    status = 0
    for name, value in figures(work, reports).items():
        if isinstance(value, FlowError):
            print(f"flow error: {name}: {value}", file=sys.stderr)
            status = 1
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
