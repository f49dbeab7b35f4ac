#!/usr/bin/env python3
"""The transistor twin of the loop bench with no phase step, at each corner, and doc/zero-step.md."""
import argparse
import json
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_bench  # noqa: E402
import loop_edges  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import TARGET, SimulationError  # noqa: E402

CONFIG = "signoff/gorset.toml"
CELLS = loop_edges.CELLS
CORNERS = ("tt", "ss", "ff")
LIMIT = 2e-12
RUNS = 3
CYCLES = loop_bench.TWIN_CYCLES


# What a run measures

def phase_spread(errors):
    """Max minus min of the cycle errors, and the last one minus the first."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the phase record is too short or garbled")
    return float(np.max(errors) - np.min(errors)), float(errors[-1] - errors[0])


def next_start(errors, vcap, first_fb, ring_start, gain, vc, delay):
    """Lead, vc and first feedback edge for the next run, from where this run went.

    The next run starts at this run's last error and with vc at the vcap of its last cycle. The reference's
    measured edge comes delay after the time it is placed at, so the run requests a lead that much larger. The ring
    runs at a frequency (vcap - vc) gain higher from time zero, so the first feedback edge comes that much earlier
    than this run's.
    """
    errors, vcap = np.asarray(errors, float), np.asarray(vcap, float)
    if len(errors) < 2 or len(vcap) < 1 or not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vcap))):
        raise measure.MeasureError("the run's record is too short or garbled to start from")
    if gain <= 0 or first_fb <= ring_start:
        raise measure.MeasureError(f"no ring start before the first feedback edge, or a gain of {gain:g} Hz/V")
    end = float(vcap[-1])
    first = ring_start + (first_fb - ring_start) / (1 + (end - vc) * gain / TARGET)
    return float(errors[-1] + delay), end, float(first)


def superposed_start(starts, records):
    """First error and vc from which the loop's phase stays put, from three or more runs with other starts.

    Near lock the loop is linear, so every run's phase moves from its first error by a fixed record, plus a
    record for each unit of first error and each volt of vc. A least-squares fit over the runs gives the three
    records cycle by cycle, and a second fit the start at which their sum is zero at every cycle.
    """
    starts = np.asarray(starts, float)
    records = np.asarray(records, float)
    if starts.ndim != 2 or starts.shape[1] != 2 or records.ndim != 2 or len(records) != len(starts):
        raise measure.MeasureError("each run needs its first error, its vc and a record of equal length")
    if len(starts) < 3 or records.shape[1] < 3 or not (np.all(np.isfinite(starts)) and np.all(np.isfinite(records))):
        raise measure.MeasureError("too few runs or cycles, or a garbled one, to solve for the start")
    scale = np.ptp(starts, axis=0)
    if np.any(scale <= 0):
        raise measure.MeasureError("the runs share a first error or a vc, so the start can't be solved for")
    centre = starts.mean(axis=0)
    design = np.column_stack([np.ones(len(starts)), (starts - centre) / scale])
    if np.linalg.matrix_rank(design, tol=1e-6) < 3:
        raise measure.MeasureError("the runs' starts lie on a line, so the start can't be solved for")
    moves = records - records[:, :1]
    fitted = np.linalg.lstsq(design, moves, rcond=None)[0]
    offset, per_error, per_vc = fitted
    solution = np.linalg.lstsq(np.column_stack([per_error, per_vc]), -offset, rcond=None)[0]
    start = centre + solution * scale
    return float(start[0]), float(start[1])


# Runs

def take_corner(folder):
    """Run inside signoff: the corner's header, netlist and ngspice start-up file for the runs outside it."""
    loop_edges.take_corner(folder)
    start_up = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if start_up.is_file():
        (pathlib.Path(folder) / ".spiceinit").write_bytes(start_up.read_bytes())


def saved(path, make):
    return loop_edges.saved(path, make)


def preset(corner):
    """Code, vc, ring gain and first feedback edge at mid-window, as the loop bench presets its twin."""
    known = {}
    code = loop_bench.band_code(corner, known, beside=lambda code: loop_bench.tuning_points(corner, code))
    vc, gain = loop_bench.tuning_gain(corner, code, known)
    vvp = loop_bench.compile_logic(corner)
    fb_first, ring_start, frequency_free = loop_bench.free_run(corner, vvp, code, vc)
    inputs = loop_bench.comparator_start(corner)
    vc += (TARGET - frequency_free) / gain
    fb_first = ring_start + (fb_first - ring_start) * frequency_free / TARGET
    return {"code": code, "vc": vc, "kv": gain, "vvp": vvp, "frequency_free": frequency_free,
            "ring_start": ring_start, "fb_first": fb_first, "inputs": inputs}


def twin(corner, found, name, lead, vc, first):
    """One twin with the reference lead ahead of the first feedback edge; its cycle errors and vcap at each edge."""
    record = corner.folder / f"{name}.txt"
    edges, stop, wave = loop_bench.reference(corner, first - lead, CYCLES)
    if not record.exists():
        deck = loop_bench.loop_deck(corner, found["vvp"], found["code"], vc, stop, wave, [], 1, True, record,
                                    inputs=found["inputs"])
        spice.run_together(corner, {name: deck})
    columns, measured = loop_bench.read_run(corner, record, edges[0])
    ref = measured["ref"]
    if len(ref) != CYCLES + 1:
        raise measure.MeasureError(f"{name}: {len(ref)} reference edges, not {CYCLES + 1}")
    errors = measure.cycle_errors(ref[:CYCLES], measured["fb"])
    vcap = measure.samples_at(columns["time"], columns["v(vcap)"], ref[:CYCLES])
    flags = len(measure.rising_edges(columns["time"], columns["v(lol)"], corner.vdd / 2))
    return {"name": name, "lead": lead, "vc": vc, "first": first, "errors": errors.tolist(), "vcap": vcap.tolist(),
            "first_fb": float(ref[0] + errors[0]), "ref_delay": float(ref[0] - edges[0]), "lol_flags": flags}


def corner_runs(corner, runs, commit):
    """The preset, the pump's lock lead and up to runs twins, each from where the one before went."""
    result = {"corner": corner.name, "vdd": corner.vdd, "runs": []}
    try:
        found = saved(corner.folder / "preset.json", lambda: preset(corner))
        result.update(found)
        locked = saved(corner.folder / "lock.json", lambda: loop_edges.lock_lead(corner, found))
        result["charge_lead"] = locked["lead"]
        lead, vc, first = locked["lead"], found["vc"], found["fb_first"]
        for index in range(1, runs + 1):
            run = saved(corner.folder / f"zero{index}.json",
                        lambda: dict(twin(corner, found, f"zero{index}", lead, vc, first), commit=commit))
            run["spread"], run["drift"] = phase_spread(run["errors"])
            result["runs"].append(run)
            if run["spread"] <= LIMIT:
                break
            lead, vc, first = next_start(run["errors"], run["vcap"], run["first_fb"], found["ring_start"],
                                         found["kv"], vc, run["ref_delay"])
            # From three runs on, the start comes from all of them together.
            if len(result["runs"]) >= 3:
                taken = result["runs"]
                error, vc = superposed_start([(each["errors"][0], each["vc"]) for each in taken],
                                             [each["errors"] for each in taken])
                lead = error + run["ref_delay"]
                first = found["ring_start"] + (run["first_fb"] - found["ring_start"]) / (
                    1 + (vc - run["vc"]) * found["kv"] / TARGET)
    except (SimulationError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        result["error"] = str(error)[:400]
    return result


# The document

def ps(value):
    return f"{value * 1e12:.1f}"


def write_document(path, results, run):
    lines = [
        "# Zero-step twin",
        "",
        f"Generated by `scripts/zero_step.py` (`make zero-step`) with `{run['command']}`, at commit {run['commit']} "
        f"on {run['source']}. Every figure comes from the schematic loop with the extracted ring, logic through "
        "d_cosim, at N = 20 and mid-window, as the loop bench runs its twin.",
        "",
        "The twin is the loop bench's transistor run started in lock, with its reference placed at the loop's own "
        "locked lead rather than 500 ps ahead, so nothing should move. The locked lead and vc are found in steps. The "
        "first run starts at the lock lead of the pump's charge sweep (the lead at which one reference cycle leaves "
        "no net charge on vc) and at the free run's corrected vc. The next two runs start from where the one before "
        "went: at its last cycle error, with vc and vcap at its last vcap, and with the first feedback edge moved for "
        "that vc. From then on, the loop is taken as linear near lock, so that each run's phase record is a fixed "
        "record plus one record per unit of first error and one per volt of vc. These three are fitted cycle by "
        "cycle over every run so far, and the next run starts where their sum is zero at every cycle. The "
        "reference's measured edge comes about 29 ps after the time it is placed at (half its 50 ps ramp and the "
        "200 Ohm source), and each run measures that delay, so the runs after the first ask for a lead that much "
        f"larger. The runs stop once the phase error stays within {ps(LIMIT)} ps over the {CYCLES} cycles, or after "
        f"{run['runs']} runs.",
        "",
        "| Corner | Code | Run | Commit | Lead asked (ps) | vc (mV) | First error (ps) | Spread (ps) | Drift (ps) | "
        "LOL flags |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if "error" in result and not result["runs"]:
            lines.append(f"| {result['corner']} | | | | | | | failed: {result['error']} | | |")
            continue
        for index, twin_run in enumerate(result["runs"], 1):
            lines.append(f"| {result['corner']} | {result['code']} | {index} | {twin_run['commit']} | {ps(twin_run['lead'])} | "
                         f"{twin_run['vc'] * 1e3:.2f} | {ps(twin_run['errors'][0])} | {ps(twin_run['spread'])} | "
                         f"{ps(twin_run['drift'])} | {twin_run['lol_flags']} |")
        if "error" in result:
            lines.append(f"| {result['corner']} | | | | | | | failed: {result['error']} | | |")
    within = [result["corner"] for result in results if verdict(result)]
    beyond = [f"{result['corner']} ({ps(result['runs'][-1]['spread'])} ps)" for result in results
              if result["runs"] and not verdict(result)]
    summary = []
    if within:
        summary.append(f"The last run stays within {ps(LIMIT)} ps at {listed(within)}.")
    if beyond:
        summary.append(f"It does not at {listed(beyond)}.")
    lines += [
        "",
        " ".join(summary),
        "",
        "The spread is the largest cycle error less the smallest, and the drift the last less the first. An error "
        "is the feedback edge less the reference edge, so a negative one has the feedback leading.",
        "",
        "## Runs",
        "",
        f"Every ngspice run is single-threaded, at most {run['jobs']} at once. CPU and wall time of each:",
        "",
        "| Run | CPU (s) | Wall (s) |",
        "|---|---|---|",
    ]
    # a run made again after an interrupted one is listed once, with its last time
    latest = {entry["run"]: entry for entry in run["times"]}
    lines += [f"| {entry['run']} | {entry['cpu']:.0f} | {entry['wall']:.0f} |" for entry in latest.values()]
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def listed(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def verdict(result):
    return bool(result["runs"]) and "error" not in result and result["runs"][-1]["spread"] <= LIMIT


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", help="run folder, kept between runs")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--runs", type=int, default=RUNS, help="twins at most at each corner")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "doc" / "zero-step.md"))
    parser.add_argument("--take-corner", help=argparse.SUPPRESS)
    options = parser.parse_args()
    if options.take_corner:
        take_corner(options.take_corner)
        return 0
    if not options.folder:
        parser.error("a run folder is needed")

    commit = loop_edges.git("rev-parse", "--short", "HEAD") or "an unrecorded commit"
    if loop_edges.git("status", "--porcelain", "scripts/zero_step.py", "model", "benches", "rtl"):
        commit += ", with changes"
    folder = pathlib.Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    loop_edges.take_slots(folder, options.jobs)
    corners = {}
    for name in options.corners:
        spice.scratch_corner(folder / name, name, "scripts/zero_step.py", CONFIG, CELLS)
        corners[name] = loop_edges.Corner(folder / name)
    # ngspice reads signoff's start-up file from the corner's folder, as in the bench
    missing = [name for name in corners if not (folder / name / ".spiceinit").is_file()]
    if missing:
        raise SimulationError(f"signoff gave no ngspice start-up file at {', '.join(missing)}")
    os.environ["SPICE_USERINIT_DIR"] = str(folder / options.corners[0])

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {name: pool.submit(corner_runs, corner, options.runs, commit) for name, corner in corners.items()}
        results = [futures[name].result() for name in options.corners]

    described = json.loads((folder / options.corners[0] / "corner.json").read_text())
    run = {"command": "python3 scripts/zero_step.py " + " ".join(sys.argv[1:]).replace(str(options.folder), "FOLDER"),
           "commit": commit,
           "source": described["source"], "jobs": options.jobs, "runs": options.runs,
           "times": loop_edges.LEDGER.read()}
    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    write_document(options.out, results, run)
    for result in results:
        for index, twin_run in enumerate(result["runs"], 1):
            print(f"{result['corner']} run {index}: lead {ps(twin_run['lead'])} ps, first error "
                  f"{ps(twin_run['errors'][0])} ps, spread {ps(twin_run['spread'])} ps, drift {ps(twin_run['drift'])} ps")
        if "error" in result:
            print(f"{result['corner']}: {result['error']}")
    print(f"zero_step: written to {options.out}")
    return 0 if all(verdict(result) for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
