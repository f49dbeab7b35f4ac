#!/usr/bin/env python3
"""Single-event deposits into every node class of the closed transistor loop at tt, and doc/strikes.md."""
import argparse
import datetime
import json
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CORNER = "tt"
CHARGE = 100e-15
LIMIT_PS = 1000
LIMIT_CYCLES = 20
# nodes whose deposit ends on C1
C1_SIDE = {"vcap", "xtop.xwin.hp", "xtop.xwin.hn", "xtop.xlpf.cb0", "xtop.xlpf.rl4"}
RING_BIAS = {"xtop.vbp", "xtop.vbn"}
DIVIDER = {"xtop.xpresc.qa_n", "xtop.xpresc.ya", "xtop.xcount.c0_n", "xtop.xcount.f0_s"}
# below this the struck run and its twin differ by the solver's noise alone
FLOOR_PS = 0.01
CONFIG = "signoff/gorset.toml"
CELLS = ["pfd", "vcp", "cpplain", "lpf", "vtoi", "ring", "clkbuf", "presc", "counters", "bias", "cmp", "vwin",
         "lockwin"]

# The plain pump takes the hardened pump's place with the mirror of benches/pump.sp for its bias. It has no switch
# node, so the top's sw4 port is tied off.
HARDENED_PUMP = "xvcp up upb dn dnb pen icp4 icp3 icp2 icp1 icp0 vc sw4 vdd vss vcp\n"
PLAIN_PUMP = """xcpp up upb dn dnb icp4 icp3 icp2 icp1 icp0 ibplain vc vdd vss cpplain
xbm1 brefplain brefplain vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbm2 ibplain brefplain vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibref brefplain vss 20u
rsw4 sw4 vss 1g
"""


class Strike:
    def __init__(self, kind, node, sign, pump="hardened", note=""):
        self.kind, self.node, self.sign, self.pump, self.note = kind, node, sign, pump, note

    @property
    def name(self):
        label = self.node.split(".")[-1]
        return f"{'plain' if self.pump == 'plain' else 'hard'}_{label}_{'pos' if self.sign > 0 else 'neg'}"


def strikes(bench_sign):
    """Every run, first polarity of each class ahead of the second, so a sweep cut short still covers each class.

    Positive is current into the node, as from a hit on a p-type drain. A node with n-type junctions alone is
    struck out of the node only.
    """
    first = [
        Strike("pump output", "sw4", bench_sign, note="switch node of the largest slice"),
        Strike("pump output", "vc", 1, "plain", "also the vc class"),
        Strike("pump output", "sw4", -bench_sign, note="switch node of the largest slice"),
        Strike("pump output", "vc", -1, "plain", "also the vc class"),
        Strike("vc", "vc", 1, note="no junction in the schematic"),
        Strike("vcap", "vcap", 1),
        Strike("R2 leg switch node, leg off", "xtop.xlpf.rl3", 1),
        Strike("C2 leg bottom plate, leg off", "xtop.xlpf.c2b3", -1, note="n junction only"),
        Strike("hold divider, pmos node", "xtop.xwin.hp", 1),
        Strike("hold divider, nmos node", "xtop.xwin.hn", -1),
        Strike("vtoi output, ring pmos bias", "xtop.vbp", 1),
        Strike("vtoi mirror, ring nmos bias", "xtop.vbn", -1),
        Strike("ring stage", "xtop.ring_out", 1),
        Strike("prescaler", "xtop.xpresc.qa_n", 1),
        Strike("counter", "xtop.xcount.c0_n", 1),
        Strike("prescaler, dynamic node", "xtop.xpresc.ya", -1),
        Strike("counter, slave latch node", "xtop.xcount.f0_s", 1),
        Strike("PFD up", "xtop.up", 1),
        Strike("C1 unit bottom plate", "xtop.xlpf.cb0", -1, note="n junction only"),
        Strike("R2 leg switch node, leg on", "xtop.xlpf.rl4", 1),
    ]
    second = [Strike(strike.kind, strike.node, -strike.sign, strike.pump, strike.note) for strike in first[4:]
              if not strike.note]
    return first + second


class Corner:
    def __init__(self, folder):
        self.folder = folder
        described = json.loads((folder / "corner.json").read_text())
        self.vdd = described["vdd"]
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "cells.spice")


def take_corner(folder):
    """Run inside signoff: keep the corner's header and netlist for the runs that follow outside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    shutil.copyfile(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")
    described = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                 "temp": os.environ.get("SIGNOFF_TEMP", ""), "source": source()}
    (folder / "corner.json").write_text(json.dumps(described) + "\n")


def source():
    """The commit whose cells the runs simulate, marked when the working tree differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        return "cells outside a git checkout"
    return f"the cells of commit {commit.stdout.strip()}" + (", with changes" if changed.stdout.strip() else "")


def fetch_corner(folder):
    """The corner's header and netlist from a one-line command bench in a scratch configuration."""
    try:
        spice.scratch_corner(folder, CORNER, "scripts/strikes.py", CONFIG, CELLS)
    except spice.SimulationError as error:
        sys.exit(f"strikes: {error}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def limited_frequencies(corner, points):
    # the oscillator points go three at a time to keep within three ngspice processes
    found = {}
    for start in range(0, len(points), 3):
        found.update(spice.frequencies(corner, points[start:start + 3]))
    return found


def preset(corner):
    """Code, control voltage and reference of the bench's struck runs, kept in preset.json once found."""
    path = corner.folder / "preset.json"
    if path.exists():
        return json.loads(path.read_text())
    started = time.time()
    spent = children_cpu()
    loop_bench.frequencies = limited_frequencies
    known = {}
    code = loop_bench.band_code(corner, known)
    vc, gain = loop_bench.tuning_gain(corner, code, known)
    sign, swings = loop_bench.strike_polarity(corner)
    vvp = loop_bench.compile_logic(corner)
    fb_first, ring_start, frequency_free = loop_bench.free_run(corner, vvp, code, vc)
    inputs = loop_bench.comparator_start(corner)

    # the bench's correction of vc and of the first feedback edge for the free-running frequency
    vc += (spice.TARGET - frequency_free) / gain
    fb_first = ring_start + (fb_first - ring_start) * frequency_free / spice.TARGET
    edges, _, _ = loop_bench.reference(corner, fb_first, loop_bench.TWIN_CYCLES)
    found = {"date": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}", "code": code, "vc": vc,
             "gain": gain, "sign": sign, "swings": {str(key): value for key, value in swings.items()},
             "frequency_free": frequency_free, "fb_first": fb_first, "vvp": vvp, "inputs": inputs,
             "strike": edges[loop_bench.QUIET_CYCLES] + loop_bench.STRIKE_DELAY,
             "cpu": children_cpu() - spent, "wall": time.time() - started}
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


def plain_top(corner):
    path = corner.folder / "gorset_analog_plain.sp"
    text = (ROOT / "cells" / "gorset_analog.sp").read_text()
    if text.count(HARDENED_PUMP) != 1:
        raise spice.SimulationError("the top's pump instance is not the one the plain variant replaces")
    path.write_text(text.replace(HARDENED_PUMP, PLAIN_PUMP))
    return path


def deck(corner, found, pump, strike, record):
    """The bench's twin deck, with the deposit moved to the struck node and the plain top where asked."""
    edges, stop, wave = loop_bench.reference(corner, found["fb_first"], loop_bench.TWIN_CYCLES)
    sign, charge, node = (strike.sign, CHARGE, strike.node) if strike else (found["sign"], 0.0, "sw4")
    text = loop_bench.loop_deck(corner, found["vvp"], found["code"], found["vc"], stop, wave,
                                [(found["strike"], charge)], sign, True, record, inputs=found.get("inputs"))
    bench_line = loop_bench.strike_line("istrike0", sign, charge, found["strike"])
    text = replace_once(text, bench_line, loop_bench.strike_line("istrike0", sign, charge, found["strike"], node))
    if pump == "plain":
        include = f".include {ROOT}/cells/gorset_analog.sp\n"
        text = replace_once(text, include, f".include {plain_top(corner)}\n")
    return text


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise spice.SimulationError(f"the loop deck does not hold exactly one '{old.strip()}'")
    return text.replace(old, new)


def simulate(corner, found, name, pump, strike):
    """One run, skipped when an earlier sweep finished it; its times and any failure go in NAME.json."""
    path = corner.folder / f"{name}.json"
    if path.exists():
        return json.loads(path.read_text())
    record = corner.folder / f"{name}.txt"
    started = time.time()
    outcome = {"name": name}
    try:
        seconds = spice.run_together(corner, {name: deck(corner, found, pump, strike, record)})
        outcome["cpu"] = seconds[name]
    except spice.SimulationError as error:
        outcome["error"] = str(error)[:300]
    outcome["wall"] = time.time() - started
    path.write_text(json.dumps(outcome) + "\n")
    print(f"strikes: {name} {outcome.get('error', 'done')}, {outcome.get('cpu', 0):.0f} s CPU, "
          f"{outcome['wall']:.0f} s wall", flush=True)
    return outcome


def response(corner, found, name, twin):
    """Peak displacement against the twin, recovery, and the logic's lock and loss-of-lock in one struck run."""
    first = loop_bench.reference(corner, found["fb_first"], loop_bench.TWIN_CYCLES)[0][0]
    vdd = corner.vdd
    columns, edges = loop_bench.read_run(corner, corner.folder / f"{name}.txt", first)
    _, twin_edges = loop_bench.read_run(corner, corner.folder / f"{twin}.txt", first)
    strike = found["strike"]
    figures = {"lock_at_strike": loop_bench.level(columns, "lock", strike, vdd),
               "lock_at_end": loop_bench.level(columns, "lock", columns["time"][-1], vdd),
               "lol_flags": len(measure.rising_edges(columns["time"], columns["v(lol)"], vdd / 2))}
    ref = edges["ref"]
    start = first + 1e-9
    out, phase = measure.output_phase(edges["clk_out"], ref, spice.RATIO, start)
    _, phase_twin = measure.output_phase(twin_edges["clk_out"], ref, spice.RATIO, start)
    count = min(len(phase), len(phase_twin))
    difference = phase[:count] - phase_twin[:count]
    peak, last = measure.phase_excursion(out[:count], difference, ref, strike, before=loop_bench.QUIET_CYCLES)
    figures.update(peak_ps=peak * 1e12, last_ps=last * 1e12)
    # the excursion has checked the record, so the only failure left is a phase that does not settle
    try:
        figures["recovery_cycles"] = measure.deposit_response(out[:count], difference, ref, strike,
                                                              before=loop_bench.QUIET_CYCLES)[1]
    except measure.MeasureError:
        figures["recovery_cycles"] = None
    return figures


def twin_drift(corner, found):
    """First and last feedback error of each finished twin, and the span between its extremes."""
    first = loop_bench.reference(corner, found["fb_first"], loop_bench.TWIN_CYCLES)[0][0]
    drift = {}
    for name in ("hard_twin", "plain_twin"):
        outcome = corner.folder / f"{name}.json"
        if not outcome.exists() or "error" in json.loads(outcome.read_text()):
            continue
        try:
            _, edges = loop_bench.read_run(corner, corner.folder / f"{name}.txt", first)
            errors = measure.cycle_errors(edges["ref"], edges["fb"]) * 1e12
        except (measure.MeasureError, OSError, ValueError):
            continue
        drift[name] = (errors[0], errors[-1], float(errors.max() - errors.min()))
    return drift


def results(corner, found, plan):
    rows = []
    for strike in plan:
        row = {"kind": strike.kind, "node": strike.node, "sign": strike.sign, "pump": strike.pump,
               "note": strike.note, "name": strike.name}
        path = corner.folder / f"{strike.name}.json"
        twin = "plain_twin" if strike.pump == "plain" else "hard_twin"
        if not path.exists():
            row["status"] = "not run"
        else:
            outcome = json.loads(path.read_text())
            row.update(cpu=outcome.get("cpu"), wall=outcome.get("wall"))
            twin_path = corner.folder / f"{twin}.json"
            twin_outcome = json.loads(twin_path.read_text()) if twin_path.exists() else {"error": "not run"}
            if "error" in outcome:
                row["status"] = f"failed: {outcome['error']}"
            elif "error" in twin_outcome:
                row["status"] = f"failed: the unstruck twin {twin} {twin_outcome['error']}"
            else:
                try:
                    row.update(response(corner, found, strike.name, twin))
                    row["status"] = "measured"
                except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
                    row["status"] = f"failed: {error}"
        rows.append(row)
    return rows


def verdict(row):
    if row["status"] != "measured":
        return "no"
    recovered = row["peak_ps"] < FLOOR_PS or (row["recovery_cycles"] is not None
                                              and row["recovery_cycles"] <= LIMIT_CYCLES)
    return "yes" if row["peak_ps"] < LIMIT_PS and recovered else "no"


def recovery(row):
    if row["peak_ps"] < FLOOR_PS:
        return "no displacement"
    if row["recovery_cycles"] is None:
        return f"not within the record ({row['last_ps']:.1f} ps at its end)"
    return str(row["recovery_cycles"])


def write_document(path, rows, run):
    """doc/strikes.md from the measured rows and the description of the run."""
    polarity = {1: "into", -1: "out of"}
    lines = [
        "# Deposits in the closed loop",
        "",
        f"Generated by `{spice.shown_command(run)}` from the runs in {spice.shown_folder(run)}, made on {run['date']} at the "
        f"{run['corner']} corner, on {run['source']}. Do not edit by hand.",
        "",
        "Every run is the whole loop on transistors at N = 20, with the extracted ring, every other block on its "
        "schematic and the logic through d_cosim.",
        "The runs start in lock exactly as the loop bench's struck runs do (code "
        f"{run['code']}, vc preset to {run['vc']:.4f} V after the free-run correction, the same reference). A "
        "100 fC double-exponential deposit (10 ps rise, 100 ps fall) goes into or out of one node 5 ns after the "
        "second reference edge, and the run stops 21 reference cycles later.",
        "One unstruck twin for each pump gives the reference phase. The displacement is the largest difference "
        "of the struck and twin output phases, and the recovery counts reference cycles from the deposit until "
        "that difference stays within 5 % of its peak.",
        "Into a node means current into it, as from a hit on a p-type drain. The specification asks for under "
        f"{LIMIT_PS} ps and at most {LIMIT_CYCLES} cycles.",
        "The plain pump runs on a copy of the top in the run folder, with cpplain in place of vcp and its bias "
        "from a 20 uA pmos mirror as in the pump bench.",
        "The specification binds the deposit at the pump output. Every other class is held here to the same two "
        "limits for comparison.",
        "",
        "| Node class | Node | Deposit | Pump | Peak displacement, ps | Recovery, cycles | Meets 1 ns and 20 cycles |",
        "|---|---|---|---|---|---|---|",
    ]
    # both polarities and both pumps of a class together, in the order of the sweep
    kinds = list(dict.fromkeys(row["kind"] for row in rows))
    for row in sorted(rows, key=lambda row: (kinds.index(row["kind"]), row["pump"], -row["sign"])):
        node = f"{row['node']} ({row['note']})" if row.get("note") else row["node"]
        head = f"| {row['kind']} | {node} | {polarity[row['sign']]} | {row['pump']} |"
        if row["status"] == "measured":
            lines.append(f"{head} {row['peak_ps']:.1f} | {recovery(row)} | {verdict(row)} |")
        else:
            state = "not run" if row["status"] == "not run" else "failed"
            lines.append(f"{head} {state} | {state} | no |")

    missed = [row for row in rows if row["status"] == "measured" and verdict(row) == "no"]
    failed = [row for row in rows if row["status"].startswith("failed")]
    waiting = [row for row in rows if row["status"] == "not run"]
    lines.append("")
    if missed:
        lines.append(f"{len(missed)} of the measured deposits miss the specification:")
        lines.append("")
        for row in missed:
            if row["recovery_cycles"] is None:
                settled = f"not recovered within the record, {row['last_ps']:.1f} ps at its end"
            else:
                settled = f"recovered in {row['recovery_cycles']} cycles"
            lines.append(f"- {row['kind']} ({row['node']}, {polarity[row['sign']]}, {row['pump']} pump): "
                         f"{row['peak_ps']:.1f} ps, {settled}.")
    elif rows and not failed and not waiting:
        lines.append("Every deposit meets the specification.")
    else:
        lines.append("Every measured deposit meets the specification.")
    starved = [row for row in missed if row["peak_ps"] >= LIMIT_PS and row["node"] in RING_BIAS]
    if starved:
        lines += ["", "At " + ", ".join(dict.fromkeys(row["node"] for row in starved)) + " the deposit moves the "
                  "ring's bias, which vtoi's amplifier restores only slowly because its dominant pole sits on that "
                  "node. The ring runs off its frequency until then, and the output moves by several of its periods."]
    slipped = [row for row in missed if row["recovery_cycles"] is None and row["node"] in DIVIDER
               and abs(row["last_ps"]) > 500]
    for row in slipped:
        lines += ["", f"At {row['node']} the deposit changed the divider's count. The loop brought the feedback "
                  "edge back to the reference, so the output ends about "
                  f"{abs(round(row['last_ps'] / 1000))} output periods away from its twin's."]
    slow = [row for row in missed if row["recovery_cycles"] is None and row["node"] in C1_SIDE]
    if slow:
        lines += ["", "At " + ", ".join(dict.fromkeys(row["node"] for row in slow)) + " the charge lands on C1. "
                  "The displacement is small, but C1 gives the charge back only through the loop, with the filter "
                  "zero's time constant R2 C1 (about 21 reference cycles at N = 20), so the phase cannot return to "
                  "5 % of its peak inside 20 cycles."]
    quiet = [row for row in rows if row["status"] == "measured" and row["peak_ps"] < FLOOR_PS]
    if quiet:
        lines += ["", "At " + ", ".join(f"{row['node']} ({polarity[row['sign']]})" for row in quiet) + " the struck "
                  f"run and its twin differ by less than {FLOOR_PS} ps. The node's driver and junctions took the "
                  "deposit without a change of logic state."]
    if failed:
        lines += ["", "These runs failed or could not be measured, and count as misses:", ""]
        lines += [f"- {row['name']}: {row['status'][len('failed: '):]}" for row in failed]
    if waiting:
        lines += ["", "These runs were planned and have not run yet:", ""]
        lines += [f"- {row['name']}" for row in waiting]

    flagged = [row for row in rows if row["status"] == "measured"
               and (row["lol_flags"] or not row["lock_at_end"] or not row["lock_at_strike"])]
    lines += ["", "## Lock", ""]
    if flagged:
        lines.append("In these runs the logic's lock output was low at the deposit or at the end, or it raised "
                     "loss of lock:")
        lines.append("")
        lines += [f"- {row['name']}: lock {row['lock_at_strike']} at the deposit and {row['lock_at_end']} at the end, "
                  f"{row['lol_flags']} loss-of-lock flags" for row in flagged]
    else:
        lines.append("In every measured run the logic's lock output was high at the deposit and at the end, and it "
                     "raised no loss of lock.")

    if run.get("drift"):
        lines += ["", "## Twins", "",
                  "Each twin's feedback error moved over its run by the span below. The plain loop does not sit at "
                  "its own static phase error when it starts from the hardened loop's presets, so its twin settles "
                  "while the deposit is answered. The struck run settles in the same way, and the difference of "
                  "the two holds the deposit's response.", "",
                  "| Twin | Feedback error at the first and last reference edge, ps | Span, ps |", "|---|---|---|"]
        for name, (first, last, span) in run["drift"].items():
            lines.append(f"| {name} | {first:.1f} / {last:.1f} | {span:.1f} |")

    lines += ["", "## Run times", "", "| Run | CPU, s | Wall, s |", "|---|---|---|"]
    for row in run["times"]:
        cpu, wall = (f"{row[key]:.0f}" if row.get(key) is not None else "not recorded" for key in ("cpu", "wall"))
        lines.append(f"| {row['name']} | {cpu} | {wall} |")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return missed, failed, waiting


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, kept between sweeps")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "doc" / "strikes.md"))
    parser.add_argument("--no-run", action="store_true", help="write the document from finished runs alone")
    parser.add_argument("--only", action="append", help="run only these runs (by name), the twins included")
    parser.add_argument("--take-corner", help=argparse.SUPPRESS)
    options = parser.parse_args()
    if options.take_corner:
        take_corner(options.take_corner)
        return 0
    if not options.folder:
        parser.error("a run folder is needed")

    folder = pathlib.Path(options.folder).resolve() / CORNER
    fetch_corner(folder)
    corner = Corner(folder)
    found = preset(corner)
    plan = strikes(found["sign"])
    runs = [("hard_twin", "hardened", None), ("plain_twin", "plain", None)]
    runs += [(strike.name, strike.pump, strike) for strike in plan]

    if not options.no_run:
        chosen = [run for run in runs if not options.only or run[0] in options.only]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for future in [pool.submit(simulate, corner, found, *run) for run in chosen]:
                future.result()

    times = [{"name": "preset (oscillator, polarity and free runs)", "cpu": found.get("cpu"), "wall": found["wall"]}]
    for name, _, _ in runs:
        path = folder / f"{name}.json"
        if path.exists():
            times.append(json.loads(path.read_text()))
    command = "python3 scripts/strikes.py " + " ".join(sys.argv[1:])
    run = {"command": command.strip(), "folder": options.folder, "date": found["date"], "corner": CORNER,
           "code": found["code"], "vc": found["vc"], "times": times,
           "source": json.loads((folder / "corner.json").read_text()).get("source", "cells of an unrecorded commit")}
    rows = results(corner, found, plan)
    run["drift"] = twin_drift(corner, found)
    missed, failed, waiting = write_document(options.out, rows, run)
    print(f"strikes: {len(rows)} runs, {len(missed)} missed, {len(failed)} failed, {len(waiting)} not run, "
          f"written to {options.out}")
    return 1 if failed or waiting else 0


if __name__ == "__main__":
    sys.exit(main())
