#!/usr/bin/env python3
"""Small phase steps on the transistor loop at the bottom, middle and top of the control window and at the model's
deciding cases of the bandwidth rows, and doc/loop-edges.md."""
import argparse
import datetime
import fcntl
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import noise_budget  # noqa: E402
import small_step  # noqa: E402
import spice  # noqa: E402
import sv_model  # noqa: E402
from spice import RATIO, REF_PERIOD, TARGET, SimulationError  # noqa: E402

CONFIG = "signoff/gorset.toml"
CELLS = ["pfd", "vcp", "lpf", "vtoi", "ring", "clkbuf", "presc", "counters", "bias", "cmp", "vwin", "lockwin"]
CORNERS = ("tt", "ss", "ff")
POSITIONS = {"bottom": 0.42, "middle": 0.50, "top": 0.58}
# the model loop sweep's least open-loop crossover and greatest closed-loop bandwidth
DECIDING = ("crossover", "bandwidth")
PLACES = tuple(POSITIONS) + DECIDING

# tuning points either side of the position, in shares of vdd
TUNING_SPAN = 0.04
# A code's lock vc this far from the position, in shares of vdd, means no code of the bank puts the loop there;
# neighbouring codes lock a few mV apart.
REACH = 0.015
# Every edge of the charge deck falls on its 5 ps step. At leads 25 ps apart the ff deck stopped at a reference
# edge half a step off the grid (timestep too small).
CHARGE_LEADS = tuple(float(lead) for lead in np.arange(-700, 111, 30) * 1e-12)
CHARGE_PERIOD = 6e-9
# the charge's points within this of its zero crossing go to the local slope
CROSSING_SPAN = 150e-12
STEP_HALF = 30e-12
TWIN_CYCLES = 16

# codes tried either way of the model's own for the one that locks inside the window nearest its vc, and the free
# runs allowed while the choice settles
CODE_STEPS = 3
FREE_RUNS = 3
CODE_LINES = [f"v(code{bit})" for bit in range(7, -1, -1)]
# The code lines are read from here on. Before it the preset hands them over to the logic.
CODE_CHECK_START = 2e-9

# rows bandwidth_low and bandwidth_high, and how far inside both the transistors' figures must lie
CROSSOVER_LEAST = 1.5e6
BANDWIDTH_MOST = 5.0e6
GOAL = 0.10
# the pairs of one round must agree within this share of their mean
REPEAT = 0.05
# A chord of the charge sweep this many times steeper than the slope at lock marks the edge of the band where short
# dn pulses are swallowed. No twin of a deciding case starts beyond that edge.
STEEP = 1.25

# The first pair at a deciding case starts from the free run's first fb edge about the charge sweep's lock lead, and
# gives the start offset and the lead that the loop holds, 10 to 25 ps below the sweep's. Its twins lie unevenly
# about that lead, so it is printed but does not count. The rounds then centre their pairs on the held lead. A round
# whose pairs do not repeat is followed by the next, and the figure is the mean of the first round that repeats.
FIRST_PAIR = {"name": "twin", "start": "free", "centre": "lock", "half": STEP_HALF, "cycles": TWIN_CYCLES}
ROUNDS = (
    ({"name": "held", "start": "measured", "centre": "held", "half": 30e-12, "cycles": 24},
     {"name": "held_wide", "start": "measured", "centre": "held", "half": 60e-12, "cycles": 24}),
    ({"name": "long", "start": "measured", "centre": "held", "half": 45e-12, "cycles": 32},
     {"name": "long_narrow", "start": "measured", "centre": "held", "half": 30e-12, "cycles": 32}),
)


# Runs and their times

class Ledger:
    """CPU and wall time of every simulator run, one JSON line each in runs.jsonl of the run folder."""

    def __init__(self):
        self.path = None
        self.guard = threading.Lock()

    def add(self, folder, name, cpu, wall, returncode, ended):
        if self.path is None:
            return
        line = json.dumps({"run": str(pathlib.Path(folder).relative_to(self.path.parent) / name),
                           "cpu": round(cpu, 2), "wall": round(wall, 2), "returncode": returncode,
                           "ended": round(ended, 1)})
        with self.guard, open(self.path, "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            handle.write(line + "\n")

    def read(self):
        if self.path is None or not self.path.exists():
            return []
        return [json.loads(line) for line in self.path.read_text().splitlines() if line.strip()]


LEDGER = Ledger()


class TimedChild(spice.Child):
    def __init__(self, name, folder, slots):
        self.ended = None
        super().__init__(name, folder, slots)
        self.started = time.time()

    def wait(self, slots):
        try:
            super().wait(slots)
        finally:
            self.ended = time.time()


plain_finish = spice.finish_decks
FORGIVING = False

# ngspice's complaint when a behavioural source's power overflows, as the lock window's resistor body does on some
# Newton steps towards the operating point at ff
RANGE_ERROR = re.compile(r"^Error: \S+, \S+ out of range for \S+\s*$")
REACHED = re.compile(r"(?i)stepping completed|transient op finished successfully")


def run_trouble(output):
    """Lines of an ngspice log that void its run: spice.trouble_lines, except that range errors of a behavioural
    source are forgiven when ngspice then reached the operating point by a stepping and went on to the transient.

    A range error after the operating point, or in a run without the rusage report that follows the transient,
    still voids it. The readers of the run's record check that it holds every edge asked for.
    """
    pending, kept = [], []
    for line in output.splitlines():
        if RANGE_ERROR.match(line.strip()):
            pending.append(line)
            continue
        if REACHED.search(line):
            pending = []
        kept.append(line)
    trouble = spice.trouble_lines("\n".join(kept))
    forgiven = any(RANGE_ERROR.match(line.strip()) for line in output.splitlines()) and not pending
    if forgiven and not re.search(r"(?m)^Transient analysis time = ", output):
        trouble.append("a range error on the way to the operating point, and no rusage report after the transient")
    return pending + trouble


def checked_finish(corner, running):
    """spice.finish_decks with run_trouble in place of spice.trouble_lines."""
    seconds, failures = {}, []
    for child in running:
        child.waiter.join()
        seconds[child.name] = child.seconds
        trouble = run_trouble(child.log.read_text(errors="replace"))
        if child.returncode != 0 or trouble:
            failures.append(f"{child.name}: ngspice returned {child.returncode}; {trouble[:2]}; see {child.log}")
    if failures:
        raise SimulationError("; ".join(failures))
    return seconds


def timed_finish(corner, running):
    for child in running:
        child.waiter.join()
        LEDGER.add(corner.folder, child.name, child.seconds, child.ended - child.started, child.returncode,
                   child.ended)
    return (checked_finish if FORGIVING else plain_finish)(corner, running)


def take_slots(folder, jobs):
    """Every ngspice run of this script, and of its characterisations, takes a slot file, so that no more than
    jobs run at once. The bench's own core of spice.Slots is not used, since each process would add one."""
    named = os.environ.get("GORSET_SLOTS")
    slots = pathlib.Path(named) if named else folder / "slots"
    if not named:
        slots.mkdir(parents=True, exist_ok=True)
        for index in range(jobs):
            (slots / f"slot{index}").touch()
        os.environ["GORSET_SLOTS"] = str(slots)
    use_slots(folder, forgiving=True)


def use_slots(folder, forgiving=False):
    """The slots and the ledger in this process. Only the loop runs forgive a range error on the way to the
    operating point; the characterisation keeps the model benches' own check."""
    global FORGIVING
    spice.SLOTS = spice.Slots(os.environ["GORSET_SLOTS"])
    spice.SLOTS.own_free = False
    spice.Child = TimedChild
    spice.finish_decks = timed_finish
    FORGIVING = forgiving
    LEDGER.path = folder / "runs.jsonl"


# Corners

class Corner:
    def __init__(self, folder, parent=None):
        parent = pathlib.Path(parent or folder)
        described = json.loads((parent / "corner.json").read_text())
        self.name = described["corner"]
        self.vdd = described["vdd"]
        self.temp = described["temp"]
        self.header = str(parent / "header.spice")
        self.netlist = str(parent / "cells.spice")
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def source(revision="HEAD"):
    """The commit that last changed the cells or the layout at revision, and the one that last changed the pump's
    devices, marked when the working tree differs from HEAD's cells."""
    cells = git("log", "-1", "--format=%h", revision, "--", "cells", "layout")
    if not cells:
        return "cells outside a git checkout"
    # A commit that only rewrote the pump's comments is passed over.
    pump = git("log", "-1", "-G^[^*]", "--format=%h %s", revision, "--", "cells/vcp.sp")
    text = f"the cells of commit {cells}"
    if pump:
        commit, subject = pump.split(" ", 1)
        text += f", with the pump of commit {commit} ({subject.split(',')[0]})"
    changed = revision == "HEAD" and git("status", "--porcelain", "cells", "layout")
    return text + (", with changes" if changed else "")


def script_commit():
    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        return "an unrecorded commit"
    changed = git("status", "--porcelain", "scripts/loop_edges.py", "model/small_step.py", "model/noise_budget.py",
                  "model/fit.py")
    return commit + (", with changes" if changed else "")


def take_corner(folder):
    """Run inside signoff: keep the corner's header and netlist for the runs outside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_bytes(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_bytes())
    (folder / "cells.spice").write_bytes(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_bytes())
    described = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                 "temp": float(os.environ["SIGNOFF_TEMP"]), "source": source()}
    (folder / "corner.json").write_text(json.dumps(described) + "\n")


def fetch_corner(folder, name):
    """The corner's header and netlist, from a one-line command bench in a scratch configuration."""
    spice.scratch_corner(folder, name, "scripts/loop_edges.py", CONFIG, CELLS)


def characterise_here(folder):
    """Run in a process of its own with the corner's environment: the model's parameters at the corner."""
    folder = pathlib.Path(folder)
    use_slots(folder.parent.parent)
    corner = spice.Corner()
    fit.characterise(corner, every_temperature=False)


def characterised(corner):
    """model.params of the corner, fitted by fit.characterise in a child process, since it reads its temperature
    from the environment and the corners run side by side."""
    folder = corner.folder / "model"
    params = folder / "model.params"
    folder.mkdir(parents=True, exist_ok=True)
    # a second run of the script on the same folder waits for the first one's fit
    with open(folder / "characterise.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return characterise_once(corner, folder, params)


def characterise_once(corner, folder, params):
    if params.exists():
        return params
    environment = dict(os.environ, SIGNOFF_VDD=str(corner.vdd), SIGNOFF_HEADER=corner.header,
                       SIGNOFF_NETLIST=corner.netlist, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=f"{corner.temp:g}",
                       SIGNOFF_CORNER=corner.name)
    started = time.time()
    with open(folder / "characterise.log", "w") as log:
        result = subprocess.run([sys.executable, __file__, "--characterise", str(folder)], cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    print(f"loop_edges: {corner.name} characterisation exit {result.returncode}, {time.time() - started:.0f} s wall",
          flush=True)
    if result.returncode != 0 or not params.exists():
        raise SimulationError(f"the {corner.name} characterisation failed, see {folder / 'characterise.log'}")
    return params


# Code and lock vc at a position

def target(ratio):
    """The output frequency at which the loop locks at the ratio."""
    return ratio / REF_PERIOD


def band_code(corner, known, vc, goal, beside):
    """The code whose ring runs nearest goal at vc, with every frequency simulated in known (loop_bench.band_code
    at any target)."""
    return loop_bench.band_code(corner, known, vc, beside, target=goal)


def tuning_points(corner, vc, code):
    return [(code, vc + offset * corner.vdd) for offset in (-TUNING_SPAN, 0.0, TUNING_SPAN)]


def tuning(corner, known, code, vc):
    """The ring's tuning points at the code about vc. Any the code search did not simulate are simulated here, since
    the search can end on a code other than the one whose points went with its first round."""
    points = tuning_points(corner, vc, code)
    missing = [point for point in points if point not in known]
    if missing:
        known.update(loop_bench.frequencies(corner, missing))
    return [volts for _, volts in points], [known[point] for point in points]


def lock_point(volts, hertz, target=TARGET):
    """vc at which a quadratic through three tuning points reaches the target, and its slope there in Hz/V."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if len(volts) != 3 or np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise SimulationError(f"the ring does not speed up with vc across its tuning points: {hertz}")
    curve = np.polynomial.Polynomial.fit(volts, hertz, 2)
    roots = [root.real for root in (curve - target).roots() if abs(root.imag) < 1e-12]
    slope = curve.deriv()
    roots = [root for root in roots if slope(root) > 0 and volts[0] - 0.1 <= root <= volts[-1] + 0.1]
    if len(roots) != 1:
        raise SimulationError(f"the tuning points give no single rising crossing of {target:g} Hz")
    return float(roots[0]), float(slope(roots[0]))


def window_bounds(params):
    """The lock vc that the window lets through without a code step: between the comparators' thresholds, moved
    inwards by their offset (as the model's vc_high and vc_low take it) and by vcap's ripple."""
    scalars, _ = noise_budget.read_params(params)
    try:
        guard = scalars["cmp_offset_v"] + scalars["ripple_v"]
        low, high = scalars["vl_v"] + guard, scalars["vh_v"] - guard
    except KeyError as error:
        raise SimulationError(f"the model parameters have no {error}") from None
    if not 0 < low < high:
        raise SimulationError(f"the window's bounds {low:.4f} and {high:.4f} V leave no room to lock")
    return low, high


def window_side(vc, window):
    """-1 below the window, 1 above it, 0 inside; a garbled window or vc fails."""
    low, high = window
    if not (math.isfinite(vc) and math.isfinite(low) and math.isfinite(high) and low < high):
        raise SimulationError(f"vc {vc} against the window {low} to {high} can't be placed")
    return -1 if vc < low else 1 if vc > high else 0


def lock_lead(corner, found):
    record = corner.folder / "charge.txt"
    # The first cycle repeats the first lead and is not read, because it starts from the preset filter.
    leads = (CHARGE_LEADS[0],) + CHARGE_LEADS
    deck = fit.charge_deck(corner, record, found["ratio"], share=found["vc"] / corner.vdd, leads=leads,
                           period=CHARGE_PERIOD)
    spice.run_together(corner, {"charge": deck})
    columns = fit.read(record, ["time"] + fit.CHARGE_COLUMNS)
    _, _, charges = fit.sweep_charges(columns["time"], columns["v(ref)"], columns["v(fb)"], columns["i(vmeter)"],
                                      corner.vdd / 2, leads, CHARGE_PERIOD)
    charges = charges[1:]
    slope, lead = lock_crossing(CHARGE_LEADS, charges)
    return {"lead": lead, "charge_slope": slope, "charges": [float(charge) for charge in charges]}


def lock_crossing(leads, charges, span=CROSSING_SPAN):
    """Lock lead and the charge's slope there, fit.local_slope on the points within span of the one crossing."""
    leads, charges = np.asarray(leads, float), np.asarray(charges, float)
    if len(leads) != len(charges) or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the charge sweep is garbled")
    order = np.argsort(leads)
    leads, charges = leads[order], charges[order]
    below = charges < 0
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    if len(rises) != 1 or len(falls):
        raise measure.MeasureError(f"the charge per cycle crosses zero {len(rises)} times rising and {len(falls)} "
                                   "times falling across the leads")
    middle = 0.5 * (leads[rises[0]] + leads[rises[0] + 1])
    near = np.abs(leads - middle) <= span
    return fit.local_slope(leads[near], charges[near])


def steep_lead(leads, charges, lock, slope, steep=STEEP):
    """The lowest lead above lock at which a chord of the sweep is steeper than steep times slope, the start of the
    part where short dn pulses are swallowed, or None where the sweep shows no such chord."""
    leads, charges = np.asarray(leads, float), np.asarray(charges, float)
    if len(leads) != len(charges) or len(leads) < 3 or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the charge sweep is garbled")
    if not (math.isfinite(lock) and math.isfinite(slope) and slope > 0):
        raise measure.MeasureError(f"a lock lead of {lock} with a slope of {slope} can't bound the step")
    order = np.argsort(leads)
    leads, charges = leads[order], charges[order]
    chords = np.diff(charges) / np.diff(leads)
    for index in np.nonzero(leads[:-1] >= lock)[0]:
        if chords[index] > steep * slope:
            return float(leads[index])
    return None


def step_difference(low, high):
    """Cycle by cycle, the low-lead twin's errors minus the high-lead twin's."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if len(low) != len(high):
        raise measure.MeasureError(f"the twins' records hold {len(low)} and {len(high)} cycles")
    return low - high


# Loop decks at any ratio

def preset_levels(code, ratio, vdd):
    """The levels at which the wrapper's preset drives the logic's outputs at the ratio."""
    return loop_bench.preset_levels(code, vdd, ratio)


def drive_lines(name, level):
    """loop_bench.logic_lines' drive of one logic output with held_start: held at its preset level from the
    operating point when that is high."""
    if level > 0:
        return (f"bpreset_{name} preset_{name} 0 v = time < {loop_bench.PRESET_HANDOVER:g} ? {level:.4g} : "
                f"v(drive_{name})\nrdrive_{name} preset_{name} {name} 1k")
    return f"rdrive_{name} drive_{name} {name} 1k"


def swapped(text, old, new):
    if text.count(old) != 1:
        raise SimulationError(f"the deck holds {text.count(old)} copies of {old.strip()!r}, not one to change")
    return text.replace(old, new)


def at_ratio(deck, code, ratio, locked, vdd):
    """A loop deck of loop_bench (N = 20) moved to the ratio: its title, the logic's preset and the lines that the
    preset holds from the operating point."""
    if ratio == RATIO:
        return deck
    if not 10 <= ratio <= 20:
        raise SimulationError(f"the loop runs take N = 10 to 20, not {ratio}")
    deck = swapped(deck, f"* loop at N = {RATIO}, code {code},", f"* loop at N = {ratio}, code {code},")
    plusargs = f'"+code={code}" "+locked={int(locked)}"]'
    deck = swapped(deck, plusargs, plusargs[:-1] + f' "+ratio={ratio}"]')
    old, new = preset_levels(code, RATIO, vdd), preset_levels(code, ratio, vdd)
    for name in old:
        if name not in ("pen", "hold", "clr") and (old[name] > 0) != (new[name] > 0):
            deck = swapped(deck, "\n" + drive_lines(name, old[name]) + "\n", "\n" + drive_lines(name, new[name]) + "\n")
    return deck


def with_code_lines(deck, record):
    """The deck with the ring's code lines saved and written beside loop_bench.RECORD."""
    names = " ".join(loop_bench.RECORD)
    deck = swapped(deck, f"\nsave {names}\n", f"\nsave {names} {' '.join(CODE_LINES)}\n")
    return swapped(deck, f"\nwrdata {record} {names}\n", f"\nwrdata {record} {names} {' '.join(CODE_LINES)}\n")


def loop_deck(corner, vvp, code, vc, ratio, stop, wave, record, locked=True, pump=True, inputs=None):
    deck = loop_bench.loop_deck(corner, vvp, code, vc, stop, wave, [], 1, locked, record, pump=pump, inputs=inputs)
    return with_code_lines(at_ratio(deck, code, ratio, locked, corner.vdd), record)


def inputs_deck(corner, vc, ratio, record):
    """loop_bench.inputs_deck with the filter's legs at the ratio."""
    deck = loop_bench.inputs_deck(corner, vc, record)
    if ratio == RATIO:
        return deck
    return swapped(deck, f"xlpf vc vcap {spice.icp_nodes(RATIO)} {spice.cth_nodes(RATIO)} vdd 0 lpf",
                   f"xlpf vc vcap {spice.icp_nodes(ratio)} {spice.cth_nodes(ratio)} vdd 0 lpf")


def divided_counts(fb, out):
    """Output edges in each whole feedback period."""
    fb, out = np.asarray(fb, float), np.asarray(out, float)
    if len(fb) < 2:
        raise measure.MeasureError(f"{len(fb)} feedback edges give no whole period to count")
    return [int(np.count_nonzero((out >= start) & (out < end))) for start, end in zip(fb[:-1], fb[1:])]


def free_run(corner, vvp, code, vc, ratio):
    """loop_bench.free_run at the ratio: the first fb edge, the first output edge and the free-running frequency,
    with the comparators' run beside it. The divider must give ratio output edges in every whole fb period."""
    record = corner.folder / "free.txt"
    wave = spice.pulse_wave(corner.vdd, [], loop_bench.FREE_STOP)
    spice.run_together(corner, {
        "free": loop_deck(corner, vvp, code, vc, ratio, loop_bench.FREE_STOP, wave, record, locked=False, pump=False),
        "inputs": inputs_deck(corner, vc, ratio, corner.folder / "inputs.txt")})
    columns = measure.read_columns(record, ["time", "v(fb)", "v(clk_out)"])
    half = corner.vdd / 2
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], half)
    out = measure.rising_edges(columns["time"], columns["v(clk_out)"], half)
    if len(fb) < 1:
        raise SimulationError(f"the free-running loop gave no feedback edge in {loop_bench.FREE_STOP:g} s")
    steady = out[out >= loop_bench.FREE_START]
    if len(steady) < 20:
        raise SimulationError(f"the free-running loop gave {len(steady)} output edges after "
                              f"{loop_bench.FREE_START:g} s")
    counts = divided_counts(fb[fb >= loop_bench.FREE_START], steady)
    if any(count != ratio for count in counts):
        raise SimulationError(f"the divider gave {counts} output edges a feedback period, not {ratio}")
    return fb[0], out[0], (len(steady) - 1) / (steady[-1] - steady[0])


def held_code(time, columns, code, vdd, start=CODE_CHECK_START):
    """Fail where any code line lies on the wrong side of vdd/2 for the code after start: drift tracking stepped
    the code within the run, so it is no small-step record."""
    missing = [name for name in CODE_LINES if name not in columns]
    if missing:
        raise measure.MeasureError(f"the run records no {', '.join(missing)}, so its code can't be read")
    time = np.asarray(time, float)
    after = time >= start
    if not np.any(after):
        raise measure.MeasureError(f"the run ends before {start:g} s, so its code can't be read")
    wrong = np.zeros(np.count_nonzero(after), bool)
    for bit in range(8):
        values = np.asarray(columns[f"v(code{bit})"], float)[after]
        wrong |= values < vdd / 2 if code >> bit & 1 else values > vdd / 2
    if np.any(wrong):
        index = int(np.argmax(wrong))
        seen = sum(1 << bit for bit in range(8) if columns[f"v(code{bit})"][after][index] > vdd / 2)
        raise measure.MeasureError(f"the code stepped from {code} to {seen} at {time[after][index] * 1e9:.1f} ns, "
                                   "so the run is no small-step record")


# One position

def saved(path, make, made_for=None):
    """The result kept in path, or a new one from make(). A result kept for other inputs than made_for is made
    again, since a rerun can bring a new model case or a new preset."""
    if path.exists():
        kept = json.loads(path.read_text())
        if made_for is None or kept.get("made_for") == made_for:
            return kept
    found = make()
    if made_for is not None:
        found["made_for"] = made_for
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


def nearest_inside(code, lock_of, at, window, tried, steps=CODE_STEPS):
    """The code whose lock lies inside the window and nearest at, starting from code: a code that locks outside is
    left inwards, and a neighbour towards at is taken while its lock is nearer and inside. lock_of(code) gives a
    code's lock vc, or None where it never reaches the target. Every code left goes in tried."""
    lock = lock_of(code)
    for _ in range(steps + 1):
        if lock is None:
            raise SimulationError(f"code {code} does not reach the target within its tuning points")
        side = window_side(lock, window)
        if side:
            # a slower ring, at a higher code, locks higher
            following = code + 1 if side < 0 else code - 1
        else:
            following = code + 1 if lock < at else code - 1
            other = lock_of(following) if 0 <= following <= 255 else None
            if other is None or window_side(other, window) or abs(other - at) >= abs(lock - at):
                return code
        tried.append({"code": code, "vc": lock, "free": False})
        code, lock = following, lock_of(following) if 0 <= following <= 255 else None
    raise SimulationError(f"no code within {steps} of the model's locks inside the window ({window[0]:.4f} to "
                          f"{window[1]:.4f} V) nearest {at:.4f} V: {tried}")


def preset(corner, place, case=None, window=None):
    """Code, lock vc, ring gain, and the free run's correction, as loop_bench presets its twin.

    A window position takes the code whose ring runs nearest the target at its vc. A deciding case takes the code
    whose lock lies inside the window and nearest the model's vc, starting from the model's code, since a lock
    outside the window lets drift tracking step the code within the twins. Neighbouring codes lock a few mV apart
    and the free run moves the lock by about as much, so the choice is made again with the ring as the free run
    scales it.
    """
    ratio = place["ratio"]
    goal = target(ratio)
    known = {}
    if case is None:
        at = place["share"] * corner.vdd
        code = band_code(corner, known, at, goal, lambda code: tuning_points(corner, at, code))
    else:
        _, code, at = case
    found = {"ratio": ratio, "target": goal, "position_v": at, "codes": []}
    scale = 1.0

    def lock_of(code):
        volts, hertz = tuning(corner, known, code, at)
        try:
            return lock_point(volts, np.asarray(hertz) * scale, goal)[0]
        except SimulationError:
            return None

    vvp = None
    for _ in range(FREE_RUNS):
        if window is not None:
            code = nearest_inside(code, lock_of, at, window, found["codes"])
        volts, hertz = tuning(corner, known, code, at)
        found.update(code=code, tuning_v=volts, tuning_hz=hertz, position_hz=known[(code, at)])
        try:
            vc, gain = lock_point(volts, hertz, goal)
        except SimulationError:
            # the end of the bank runs too slow or too fast across the tuning points
            if code not in (0, 254, 255):
                raise
            found.update(vc_ring=None, kv_ring=None, reached=False)
            return found
        found.update(vc_ring=vc, kv_ring=gain)
        if abs(vc - at) > REACH * corner.vdd:
            found["reached"] = False
            return found
        found["reached"] = True

        vvp = vvp or loop_bench.compile_logic(corner)
        fb_first, ring_start, frequency_free = free_run(corner, vvp, code, vc, ratio)
        curve = np.polynomial.Polynomial.fit(volts, hertz, 2)
        scale = frequency_free / float(curve(vc))
        vc_locked = vc + (goal - frequency_free) / gain
        found["codes"].append({"code": code, "vc": vc_locked, "free": True})
        settled = window is None or (not window_side(vc_locked, window)
                                     and nearest_inside(code, lock_of, at, window, []) == code)
        if settled:
            break
    else:
        raise SimulationError(f"after {FREE_RUNS} free runs no code stays inside the window nearest {at:.4f} V: "
                              f"{found['codes']}")

    inputs = loop_bench.comparator_start(corner)
    fb_first = ring_start + (fb_first - ring_start) * frequency_free / goal
    found.update(vvp=vvp, frequency_free=frequency_free, scale=scale, vc=vc_locked, kv=gain * scale,
                 fb_first=fb_first, inputs=inputs)
    return found


def pair_leads(pair, lead, half=STEP_HALF):
    return {f"{pair}_low": lead - half, f"{pair}_high": lead + half}


def twin_reference(corner, fb_first, lead, cycles=TWIN_CYCLES):
    return loop_bench.reference(corner, fb_first - lead, cycles)


def kept_twin(path, fb_first, lead, cycles):
    """Whether a twin kept from an earlier run of the script was run with these edges; one run with others is run
    again."""
    if not path.exists():
        return False
    kept = json.loads(path.read_text())
    return (abs(kept.get("fb_first", math.inf) - fb_first) < 1e-15 and abs(kept.get("lead", math.inf) - lead) < 1e-15
            and kept.get("cycles") == cycles)


def twins(corner, found, fb_first, lead, pair, half=STEP_HALF, cycles=TWIN_CYCLES):
    """A pair of twins side by side; each one's outcome in NAME.json, kept for a rerun."""
    decks = {}
    for name, twin_lead in pair_leads(pair, lead, half).items():
        if kept_twin(corner.folder / f"{name}.json", fb_first, twin_lead, cycles):
            continue
        _, stop, wave = twin_reference(corner, fb_first, twin_lead, cycles)
        decks[name] = loop_deck(corner, found["vvp"], found["code"], found["vc"], found.get("ratio", RATIO), stop,
                                wave, corner.folder / f"{name}.txt", inputs=found.get("inputs"))
    if not decks:
        return
    running = spice.start_decks(corner, decks)
    leads = pair_leads(pair, lead, half)
    for child in running:
        outcome = {"name": child.name, "fb_first": fb_first, "lead": leads[child.name], "cycles": cycles}
        try:
            outcome["cpu"] = spice.finish_decks(corner, [child])[child.name]
        except SimulationError as error:
            outcome["error"] = str(error)[:300]
            outcome["cpu"] = child.seconds
        outcome["wall"] = child.ended - child.started
        (corner.folder / f"{child.name}.json").write_text(json.dumps(outcome) + "\n")


def twin_errors(corner, found, fb_first, lead, name, cycles=TWIN_CYCLES):
    """fb minus ref at each reference edge, vcap late in each cycle, and the loss-of-lock flags. A twin whose code
    changed fails."""
    outcome = json.loads((corner.folder / f"{name}.json").read_text())
    if "error" in outcome:
        raise SimulationError(f"{name}: {outcome['error']}")
    edges, _, _ = twin_reference(corner, fb_first, lead, cycles)
    path = corner.folder / f"{name}.txt"
    columns, measured = loop_bench.read_run(corner, path, edges[0], loop_bench.RECORD + CODE_LINES)
    try:
        held_code(columns["time"], columns, found["code"], corner.vdd)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    ref = measured["ref"]
    if len(ref) != cycles + 1:
        raise measure.MeasureError(f"{name}: {len(ref)} reference edges, not {cycles + 1}")
    errors = measure.cycle_errors(ref[:cycles], measured["fb"])
    vcaps = measure.samples_at(columns["time"], columns["v(vcap)"],
                               ref[:cycles] + loop_bench.VCAP_SAMPLE * spice.REF_PERIOD)
    flags = len(measure.rising_edges(columns["time"], columns["v(lol)"], corner.vdd / 2))
    return errors, vcaps, flags


def pair_errors(corner, found, fb_first, lead, pair, half=STEP_HALF, cycles=TWIN_CYCLES):
    (low_name, low_lead), (high_name, high_lead) = pair_leads(pair, lead, half).items()
    low, low_vcaps, low_flags = twin_errors(corner, found, fb_first, low_lead, low_name, cycles)
    high, high_vcaps, high_flags = twin_errors(corner, found, fb_first, high_lead, high_name, cycles)
    return low, high, low_flags + high_flags, (low_vcaps, high_vcaps)


def pair_agreement(corner, found, params, low, high, vcaps):
    """The model's like-for-like agreement with a pair: the model runs the two twins' first errors from its own lock
    voltage, and the two differences, each a clean step, are compared as the loop bench compares its twin."""
    own = loop_bench.model_lock_vc(params, found["code"])
    cycles = len(low)
    model_low, model_low_vcaps = sv_model.step_response(corner, params, found["code"], own, low[0], cycles)
    model_high, model_high_vcaps = sv_model.step_response(corner, params, found["code"], own, high[0], cycles)
    record, model = step_difference(low, high), step_difference(model_low, model_high)
    figures = {"model_lock_vc": own, "model_record": [float(value) for value in model],
               "model_phase_error": measure.model_error(record, model), "model_vc_error": None}
    if vcaps is not None:
        figures["model_vc_error"] = measure.model_vc_error(
            record, step_difference(*vcaps), model, step_difference(model_low_vcaps, model_high_vcaps))
    return figures


def start_offset(low, high, lead, half=STEP_HALF):
    """How much later than asked the twins' first fb edges came, from their first errors."""
    return 0.5 * (low[0] - (lead - half) + high[0] - (lead + half))


def sampled_crossover(loop, current, points=4000, period=REF_PERIOD):
    """Open-loop unity-gain frequency of the sampled loop at the current, with the open loop of
    small_step.sampled_bandwidth. An open loop that never falls through 1 below half the reference frequency
    fails."""
    step, b = small_step.loop_matrices(loop, period)
    sweep = np.geomspace(1e3, 0.5 / period * (1 - 1e-6), points)
    magnitude = np.array([abs(current * np.linalg.solve(np.exp(2j * np.pi * frequency * period) * np.eye(4) - step,
                                                        step @ b)[3]) for frequency in sweep])
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the sampled open loop does not fall through unity gain inside the sweep")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
    return float(math.exp(math.log(sweep[k - 1]) + fraction * math.log(sweep[k] / sweep[k - 1])))


def pair_figures(low, high, flags, ring):
    record = step_difference(low, high)
    current, misfit = small_step.fit_current(record, ring)
    # the loop's own lead once settled, over the last four cycles of both twins
    held = float(np.mean(np.concatenate([low[-4:], high[-4:]])))
    return {"record": [float(value) for value in record], "low": [float(value) for value in low],
            "high": [float(value) for value in high], "lol_flags": flags, "held": held, "current": current,
            "misfit": misfit, "bandwidth": small_step.sampled_bandwidth(ring, current),
            "crossover": sampled_crossover(ring, current)}


def model_figures(found, params):
    scalars, table = noise_budget.read_params(params)
    ratio = found.get("ratio", RATIO)
    current = fit.lock_current(scalars, ratio, found["vc"], scalars["vdd"])
    model = noise_budget.model_loop(scalars, table, scalars["temp"], ratio, found["code"], found["vc"], current)
    return model, {"model_current": current, "kv_model": float(model["kv"]),
                   "model_bandwidth": small_step.sampled_bandwidth(model, current),
                   "model_crossover": sampled_crossover(model, current)}


def position(corner, place, params_future):
    """Every run at one window position, each kept for a rerun, then its figures; failures go in the result.

    The first pair starts from the free run's first fb edge. The loop's start moves that edge by tens of ps, so a
    second, centred pair starts from the first pair's own first fb edge and puts both twins' first errors at the
    lock lead less and plus the half step.
    """
    result = {"share": place["share"], "ratio": place["ratio"], "vdd": corner.vdd, "pairs": {}}
    try:
        found = saved(corner.folder / "preset.json", lambda: preset(corner, place))
        result.update(found)
        if not found["reached"]:
            return result
        locked = saved(corner.folder / "lock.json", lambda: lock_lead(corner, found))
        result.update(locked)
        lead = locked["lead"]
        twins(corner, found, found["fb_first"], lead, "twin")
        low, high, flags, vcaps = pair_errors(corner, found, found["fb_first"], lead, "twin")
        result["start_offset"] = start_offset(low, high, lead)
        centred_first = found["fb_first"] + result["start_offset"]
        twins(corner, found, centred_first, lead, "centred")
        params = params_future.result()
        model, figures = model_figures(found, params)
        result.update(figures)
        ring = dict(model, kv=found["kv"])
        recorded = {"twin": (low, high, flags, vcaps),
                    "centred": pair_errors(corner, found, centred_first, lead, "centred")}
        # the model's image is built afresh, since the run folder is kept between runs of the script
        (corner.folder / "gorset_runs.vvp").unlink(missing_ok=True)
        for pair, (low, high, flags, vcaps) in recorded.items():
            result["pairs"][pair] = pair_figures(low, high, flags, ring)
            if found["ratio"] != RATIO:
                # the model's step-response run is at N = 20 only
                continue
            try:
                result["pairs"][pair].update(pair_agreement(corner, found, params, low, high, vcaps))
            except (SimulationError, measure.MeasureError) as error:
                result["pairs"][pair]["agreement_error"] = str(error)[:300]
    except (SimulationError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        result["error"] = str(error)[:400]
    return result


# The deciding cases

def model_cases(corner, params_future):
    """The model loop sweep's deciding cases and figures at the corner, from its own run of gorset_runs, kept for
    a rerun."""
    folder = corner.folder / "deciding"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cases.json"
    if path.exists():
        return json.loads(path.read_text())
    params = params_future.result()
    image = sv_model.compile_top(folder, "gorset_runs", sv_model.PACKAGE + [sv_model.MODEL / "gorset_runs.sv"])
    command = ["vvp", "-n", str(image), f"+params={pathlib.Path(params).resolve()}", "+run=loop"]
    slot = spice.SLOTS.take()
    started = time.time()
    try:
        with open(folder / "model_loop.log", "w") as log:
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        spice.SLOTS.started(slot)
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        spice.SLOTS.give(slot)
    returncode = os.waitstatus_to_exitcode(status)
    LEDGER.add(folder, "model_loop", usage.ru_utime + usage.ru_stime, time.time() - started, returncode, time.time())
    output = (folder / "model_loop.log").read_text(errors="replace")
    sv_model.check_output("model_loop", returncode, output)
    found = read_cases(output)
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


def read_cases(output):
    """The deciding cases and the rows' figures of a model loop run.

    Icarus pads a %s of a conditional string to the longest of its choices ("worst    margin at ..."), so each
    worst-case line is read with its runs of spaces closed up.
    """
    lines = [" ".join(line.split()) if line.startswith("worst ") else line for line in output.splitlines()]
    cases = sv_model.deciding_cases("\n".join(lines))
    found = {kind: list(cases[kind]) for kind in DECIDING}
    found["crossover_model"] = spice.printed(output, "bw_min_mhz") * 1e6
    found["bandwidth_model"] = spice.printed(output, "bw_max_mhz") * 1e6
    for kind in DECIDING:
        if not (math.isfinite(found[f"{kind}_model"]) and found[f"{kind}_model"] > 0):
            raise SimulationError(f"the model loop run gives a {kind} of {found[f'{kind}_model']} Hz")
    return found


def repeat_spread(values):
    """The largest less the smallest of the pairs' figures as a share of their mean. Fewer than two figures, or one
    that is not a positive number, fails."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise measure.MeasureError(f"{values.size} figures can't show that pairs repeat")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError(f"a pair's figure is not a positive number: {values}")
    return float((values.max() - values.min()) / values.mean())


def round_outcome(values, limit=REPEAT):
    """The spread of one round's figures, whether it repeats, and the mean, which only a round that repeats has."""
    spread = repeat_spread(values)
    repeats = spread <= limit
    return {"spread": spread, "repeats": repeats, "mean": float(np.mean(values)) if repeats else None}


def margins(kind, figure):
    """Margin of a deciding figure to its row and to the goal GOAL inside it, in Hz, positive inside."""
    if not (figure is not None and math.isfinite(figure) and figure > 0):
        raise measure.MeasureError(f"a {kind} of {figure} Hz has no margin")
    if kind == "crossover":
        return {"row": figure - CROSSOVER_LEAST, "goal": figure - CROSSOVER_LEAST * (1 + GOAL)}
    if kind == "bandwidth":
        return {"row": BANDWIDTH_MOST - figure, "goal": BANDWIDTH_MOST * (1 - GOAL) - figure}
    raise ValueError(f"no row for {kind}")


def deciding_verdict(result):
    """One word for a deciding case: failed, unsteady (no round repeats), outside (the row), short (of the goal) or
    met."""
    if "error" in result or not result.get("reached", False):
        return "failed"
    if result.get("figure") is None:
        return "unsteady"
    if result["margins"]["row"] < 0:
        return "outside"
    if result["margins"]["goal"] < 0:
        return "short"
    return "met"


def run_rounds(first_pair, rounds, kind, lead, steep, fb_first, measured):
    """The first pair, then the pairs of each round in turn until a round repeats: every pair's figures, each round's
    outcome, and the figure, the mean of the round that repeats or None.

    measured(pair, first, centre) runs one pair from its first fb edge about its centre lead and returns its
    figures, among them kind, the start offset and the lead held at the end. A round's pairs centre on the mean lead
    that the earlier pairs held. The loop holds its lead below the charge sweep's lock lead, and its swallowed band
    is taken to lie as far below the sweep's, so the rounds' twins keep clear of the band edge moved by that much.
    """
    pairs, outcomes, held = {}, [], []

    def clear(pair, centre, edge):
        if edge is not None and centre + pair["half"] <= edge:
            return True
        pairs[pair["name"]] = {"skipped": f"its high twin would start at {(centre + pair['half']) * 1e12:.0f} ps, past "
                                          f"the edge of the swallowed band at {fmt(edge, 0, 1e12)} ps"}
        return False

    if not clear(first_pair, lead, steep):
        raise measure.MeasureError(f"the first pair can't run: {pairs[first_pair['name']]['skipped']}")
    figures = measured(first_pair, fb_first, lead)
    pairs[first_pair["name"]] = figures
    offset = figures["start"]
    held.append(figures["held"])
    edge = steep + min(figures["held"] - lead, 0.0)

    for round_pairs in rounds:
        centre = float(np.mean(held))
        values, names = [], []
        for pair in round_pairs:
            if not clear(pair, centre, edge):
                continue
            figures = measured(pair, fb_first + offset, centre)
            pairs[pair["name"]] = figures
            values.append(figures[kind])
            names.append(pair["name"])
        held += [pairs[name]["held"] for name in names]
        outcome = {"pairs": names}
        if len(values) >= 2:
            outcome.update(round_outcome(values))
        outcomes.append(outcome)
        if outcome.get("repeats"):
            return {"pairs": pairs, "rounds": outcomes, "figure": outcome["mean"], "band_edge": edge}
    return {"pairs": pairs, "rounds": outcomes, "figure": None, "band_edge": edge}


def deciding(corner, kind, params_future, cases_future):
    """Pairs at the model's deciding case of one kind, in ROUNDS, each kept for a rerun; failures go in the result.

    Every pair's figure is the sampled loop's crossover (kind crossover) or closed-loop bandwidth (kind bandwidth)
    at its fitted current, the ring's Kv and the model's filter at the case's ratio. A pair whose high twin would
    start beyond the edge of the swallowed band is not run.
    """
    result = {"kind": kind, "vdd": corner.vdd, "pairs": {}, "rounds": [], "figure": None}
    try:
        cases = cases_future.result()
        case = cases[kind]
        result.update(case=case, model_figure=cases[f"{kind}_model"])
        params = params_future.result()
        window = window_bounds(params)
        result["window"] = list(window)
        place = {"ratio": case[0]}
        found = saved(corner.folder / "preset.json", lambda: preset(corner, place, case, window),
                      [*case, *window])
        result.update(found)
        if not found["reached"]:
            return result
        locked = saved(corner.folder / "lock.json", lambda: lock_lead(corner, found), [found["ratio"], found["vc"]])
        result.update(locked)
        lead = locked["lead"]
        steep = steep_lead(CHARGE_LEADS, locked["charges"], lead, locked["charge_slope"])
        result["steep"] = steep
        model, figures = model_figures(found, params)
        result.update(figures)
        ring = dict(model, kv=found["kv"])

        def measured(pair, first, centre):
            name, half, cycles = pair["name"], pair["half"], pair["cycles"]
            twins(corner, found, first, centre, name, half, cycles)
            low, high, flags, _ = pair_errors(corner, found, first, centre, name, half, cycles)
            figures = pair_figures(low, high, flags, ring)
            figures.update(centre=centre, half=half, cycles=cycles, start=start_offset(low, high, centre, half))
            return figures

        result.update(run_rounds(FIRST_PAIR, ROUNDS, kind, lead, steep, found["fb_first"], measured))
        if result["figure"] is not None:
            result["margins"] = margins(kind, result["figure"])
    except (SimulationError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        result["error"] = str(error)[:400]
    return result


# The document

def fmt(value, digits=1, scale=1.0):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "n/a"
    return f"{value * scale:.{digits}f}"


def unreached(result, vdd):
    """Why no code puts the lock vc at the position."""
    at, code = result["position_v"], result["code"]
    megahertz = result["position_hz"] / 1e6
    goal = result.get("target", TARGET) / 1e6
    if result["vc_ring"] is None:
        return (f"code {code}, the end of the bank, runs at {megahertz:.0f} MHz at {at / vdd:.3f} vdd and does not "
                f"reach {goal:.0f} MHz within {TUNING_SPAN:g} vdd of it, so no code puts the lock vc there.")
    return (f"the nearest code, {code}, runs at {megahertz:.0f} MHz at {at / vdd:.3f} vdd and locks at "
            f"{result['vc_ring']:.3f} V ({result['vc_ring'] / vdd:.3f} vdd), so no code puts the lock vc there.")


PAIR_TITLES = {"twin": "first pair", "centred": "centred pair"}
AGREEMENT = 0.10


def ratios(result, pair):
    figures = result["pairs"][pair]
    ratio = figures["current"] / result["model_current"]
    return ratio, ratio * result["kv"] / result["kv_model"]


def agrees(result):
    """Whether the model's current lies within AGREEMENT of the fitted one of both pairs."""
    return len(result.get("pairs", {})) == len(PAIR_TITLES) and all(
        abs(ratios(result, pair)[0] - 1) <= AGREEMENT for pair in PAIR_TITLES)


def write_document(path, results, decided, run):
    lines = [
        "# Small-signal loop gain at the edges of the control window",
        "",
        f"Generated by `{spice.shown_command(run)}` (scripts/loop_edges.py of commit {run['script']}) from the runs in "
        f"{spice.shown_folder(run)}, made on {run['date']} on {run['source']}. Do not edit by hand.",
        "",
    ]
    if run["head_cells"] != run["source"]:
        lines += [f"The script's commit holds {run['head_cells']}. These runs, and the model's characterisation "
                  "read here, simulate the cells named above.", ""]
    lines += [
        "The model judges the bandwidth rows with the pump's small-signal current at lock. We measure the loop's "
        "small-signal gain on transistors with small phase steps, at the bottom, middle and top of the control "
        "window and at the cases where the model's loop sweep decides the rows. Every loop run holds the extracted "
        "ring, every other block on its schematic, and the logic through d_cosim.",
    ]
    if results:
        lines += window_lines(results, run)
    if decided:
        lines += deciding_lines(decided)
    lines += time_lines(run)
    lines += ["", "## Outcome", ""]
    if results:
        outside = [f"{corner} {name}" for (corner, name), result in results.items()
                   if result.get("pairs") and run["ratio"] == RATIO and not agreement_holds(result)]
        lines += [verdict(results), "",
                  (f"The model's like-for-like agreement misses {MODEL_AGREEMENT * 100:.0f} %, or could not be "
                   f"measured, at {', '.join(outside)}.") if outside else
                  f"The model's like-for-like agreement lies within {MODEL_AGREEMENT * 100:.0f} % at every position "
                  "measured." if run["ratio"] == RATIO else
                  f"The model's step-response run is at N = {RATIO} only, so no like-for-like agreement is measured."]
    if decided:
        lines += ([""] if results else []) + [deciding_outcome(decided)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def window_lines(results, run):
    ratio = run["ratio"]
    lines = [
        "",
        "## The window positions",
        "",
        "The window positions lie at lock vc near 0.42, 0.50 and 0.58 of vdd, at "
        f"N = {ratio}, {target(ratio) / 1e9:.1f} GHz out. At each position the code is the one whose extracted ring, "
        f"in the oscillator deck, runs nearest {target(ratio) / 1e9:.1f} GHz at "
        f"that vc. Three tuning points {TUNING_SPAN:g} vdd apart give the lock vc and the ring's gain Kv there, and "
        "a free run of the loop corrects both, as the loop bench presets its twin. A charge deck at the lock vc "
        f"(PFD, pump and filter, leads from {CHARGE_LEADS[0] * 1e12:.0f} to {CHARGE_LEADS[-1] * 1e12:.0f} ps every "
        f"{(CHARGE_LEADS[1] - CHARGE_LEADS[0]) * 1e12:.0f} ps, after a first cycle that is not read) gives the lock "
        "lead, where the charge per cycle crosses zero. A lead is fb minus ref, so a negative lead has fb ahead.",
        "",
        "Two twins then start in lock, each with its first reference edge placed so that fb minus ref is the lock "
        f"lead less or plus {STEP_HALF * 1e12:.0f} ps, and run {TWIN_CYCLES} reference cycles. The low twin is "
        "the one whose fb is further ahead. Their difference of fb minus ref, "
        f"cycle by cycle, is a {2 * STEP_HALF * 1e12:.0f} ps step answered by the loop's small-signal gain, and the "
        "start-up disturbance that the twins share drops out of it. The sampled loop (R2 beside C2 in series with "
        "C1 at the model's filter values for the corner, the ring's Kv, and the pump acting at each reference edge "
        "with a charge of the current times the error) is fitted to that record with the pump current as its one "
        "free parameter. The model's current is the one its sampled loop takes at the same vc (gorset_pkg's "
        "pump_lock_a), the down current vc/R1 of the slices on at the ratio times the gain at lock that the "
        "characterisation's charge sweeps give at 0.40, 0.50 and 0.60 vdd, interpolated in vc. The two currents "
        "must agree within 10 %.",
        "",
        "The first pair takes its first fb edge from the free run. The start of the loop moves that edge in both "
        "twins (the start offset below, positive for a later edge), so the first pair's twins start "
        "that far from the leads asked. The centred pair starts from the first fb edge that the first pair "
        "measured, so its twins' first errors lie at the lock lead less and plus the half step.",
        "",
        "The model's figures (its current, its table's Kv, the filter values and its bandwidth) come from the "
        "model's parameters, fitted from block simulations at the corner by the model's characterisation. "
        "Everything else comes from the transistor runs.",
        "",
        "| Corner | Position | Code | vc, V (share) | Kv ring / model, MHz/V | Lock lead, ps | Start offset, ps "
        "| Held lead, ps | Charge slope, fC/ns | Model current, uA | Fitted current, uA (first / centred) "
        "| Ratio (first / centred) | Gain ratio, centred | Bandwidth centred / model, MHz | Misfit (first / centred) "
        "| Within 10 % |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for (corner, name), result in results.items():
        head = f"| {corner} | {name} |"
        pairs = result.get("pairs", {})
        if not result.get("reached", True):
            lines.append(f"{head} {result['code']} | not reached |" + " |" * 13)
            notes.append(f"At {corner}, {name}: {unreached(result, run['vdd'][corner])}")
            continue
        if "error" in result:
            notes.append(f"At {corner}, {name}: {spice.shown_paths(run, result['error'])}")
        if "model_current" not in result or not pairs:
            lines.append(f"{head} {result.get('code', '')} | failed |" + " |" * 12 + " no |")
            continue

        def both(key, digits, scale=1.0):
            return " / ".join(fmt(pairs[pair][key], digits, scale) if pair in pairs else "failed"
                              for pair in PAIR_TITLES)

        ratio_text = " / ".join(f"{ratios(result, pair)[0]:.3f}" if pair in pairs else "failed"
                                for pair in PAIR_TITLES)
        centred = pairs.get("centred") or pairs["twin"]
        vc = result["vc"]
        lines.append(
            f"{head} {result['code']} | {vc:.4f} ({vc / result['vdd']:.3f}) | {fmt(result['kv'], 0, 1e-6)} / "
            f"{fmt(result['kv_model'], 0, 1e-6)} | {fmt(result['lead'], 1, 1e12)} | "
            f"{fmt(result['start_offset'], 1, 1e12)} | {fmt(centred['held'], 1, 1e12)} | "
            f"{fmt(result['charge_slope'], 1, 1e6)} | {fmt(result['model_current'], 1, 1e6)} | "
            f"{both('current', 1, 1e6)} | {ratio_text} | "
            f"{ratios(result, 'centred')[1] if 'centred' in pairs else math.nan:.3f} | "
            f"{fmt(centred['bandwidth'], 2, 1e-6)} / {fmt(result['model_bandwidth'], 2, 1e-6)} | "
            f"{both('misfit', 1, 100)} % | {'yes' if agrees(result) else 'no'} |")
    lines += ["",
              "The held lead is the loop's own lead over the last four cycles of the centred pair's twins. The gain "
              "ratio is the fitted current times the ring's Kv over the model's current times its table's Kv. The "
              "bandwidth is the sampled closed loop's -3 dB frequency, and the misfit is the rms difference of "
              "the fitted sampled loop and the record over the cycles after the step, as a share of the step."]
    if notes:
        lines += [""] + [f"- {note}" for note in notes]

    if run["ratio"] == RATIO:
        lines += agreement_lines(results)

    for pair, title in PAIR_TITLES.items():
        measured = [(key, result["pairs"][pair]) for key, result in results.items() if pair in result.get("pairs", {})]
        if not measured:
            continue
        lines += ["", f"## Step records, {title}", "",
                  "fb minus ref of the low-lead twin less that of the high-lead twin at each reference edge, in ps.",
                  ""]
        lines.append("| Cycle | " + " | ".join(f"{corner} {name}" for (corner, name), _ in measured) + " |")
        lines.append("|---" * (len(measured) + 1) + "|")
        for cycle in range(TWIN_CYCLES):
            lines.append(f"| {cycle} | " + " | ".join(f"{figures['record'][cycle] * 1e12:.1f}"
                                                      for _, figures in measured) + " |")
        lines += ["", "The twins' own first and last errors, in ps:", "",
                  "| Position | Low twin, first / last | High twin, first / last |", "|---|---|---|"]
        for (corner, name), figures in measured:
            lines.append(f"| {corner} {name} | {figures['low'][0] * 1e12:.1f} / {figures['low'][-1] * 1e12:.1f} | "
                         f"{figures['high'][0] * 1e12:.1f} / {figures['high'][-1] * 1e12:.1f} |")
        flagged = [f"{corner} {name}" for (corner, name), figures in measured if figures["lol_flags"]]
        lines += ["", "The logic raised loss of lock in " + ", ".join(flagged) + "." if flagged else
                  "The logic raised no loss of lock in these twins."]

    return lines


def time_lines(run):
    lines = ["", "## Run times", "",
             "CPU and wall time of every simulator run, each single-threaded, at most "
             f"{run['jobs']} at once, on a machine that other simulations shared.", "",
             "| Run | CPU, s | Wall, s | Simulator |", "|---|---|---|---|"]
    for entry in sorted(run["times"], key=lambda entry: entry["run"]):
        status = "ran" if entry["returncode"] == 0 else f"failed ({entry['returncode']})"
        lines.append(f"| {entry['run']} | {entry['cpu']:.0f} | {entry['wall']:.0f} | {status} |")
    lines.append(f"| all | {sum(entry['cpu'] for entry in run['times']):.0f} | {run['span']:.0f} (first start to "
                 "last end) | |")
    if any(entry["returncode"] != 0 for entry in run["times"]):
        lines += ["", "A run marked failed stopped early. It was run again, and only the run that finished is read."]
    return lines


KIND_TITLES = {"crossover": "least crossover", "bandwidth": "greatest bandwidth"}
VERDICTS = {"failed": "failed", "unsteady": "pairs do not repeat", "outside": "outside the row",
            "short": "inside the row, short of the goal", "met": "goal met"}


def pair_text(result, name):
    figures = result["pairs"].get(name)
    if figures is None:
        return f"{name} not run"
    if "skipped" in figures:
        return f"{name} skipped"
    return f"{name} {figures[result['kind']] / 1e6:.3f}"


def round_text(result, outcome):
    pairs = ", ".join(pair_text(result, name) for name in outcome["pairs"])
    spread = f" ({outcome['spread'] * 100:.1f} %)" if "spread" in outcome else " (fewer than two pairs)"
    return pairs + spread


def margin_text(result, key, limit):
    if result.get("figure") is None:
        return ""
    margin = result["margins"][key]
    return f"{margin / 1e6:+.3f} ({margin / limit * 100:+.1f} %)"


def deciding_lines(decided):
    lines = [
        "",
        "## The deciding cases",
        "",
        "The model's loop sweep runs every ratio and every code that locks inside the window, and names the case of "
        "its least sampled open-loop crossover (row bandwidth_low, at least "
        f"{CROSSOVER_LEAST / 1e6:.1f} MHz) and of its greatest sampled closed-loop -3 dB bandwidth (row "
        f"bandwidth_high, at most {BANDWIDTH_MOST / 1e6:.1f} MHz) as a ratio, a code and a lock vc. The model's loop "
        "run at the corner, on the parameters that the model's characterisation fits there, gives those cases. The "
        f"transistors' figures must lie {GOAL * 100:.0f} % inside both rows, a crossover of at least "
        f"{CROSSOVER_LEAST * (1 + GOAL) / 1e6:.2f} MHz and a bandwidth of at most "
        f"{BANDWIDTH_MOST * (1 - GOAL) / 1e6:.2f} MHz.",
        "",
        "At each case the transistor loop runs at the model's ratio, preset as at the window positions, with "
        "tuning points about the model's vc. Its code is the one whose lock vc lies nearest the model's vc inside "
        "the window (the comparators' thresholds moved inwards by their offset and vcap's ripple), found from the "
        f"model's code within {CODE_STEPS} codes and chosen again once the free run has corrected the ring. A lock "
        "outside the window would let drift tracking step the code within the twins, so every twin records the "
        "code lines, and a twin whose code changed is not read as a small step.",
        "",
        "The first pair starts from the free run's first fb edge with its twins "
        f"{STEP_HALF * 1e12:.0f} ps either side of the charge sweep's lock lead, as at the window positions. It "
        "gives the start offset and the lead that the loop itself holds at the end of the twins, which lies 10 "
        "to 25 ps below the sweep's. Its twins sit unevenly about that lead, and such pairs read up to 8 % apart where "
        "pairs centred on it agreed within 3 % (Loop edges: the deciding cases), so the first pair is printed but "
        "does not count. The rounds then start "
        "from the measured first fb edge and centre their pairs on the held lead, in the first round 30 and 60 ps "
        "either side over 24 cycles, and, where those differ by more than "
        f"{REPEAT * 100:.0f} % of their mean, in the second round 45 and 30 ps over 32 cycles about the lead that "
        "every earlier pair held. The figure is the mean of the first round that repeats, and a case where no round "
        "repeats has none. A pair whose high twin would start past the edge of the band where short dn pulses are "
        "swallowed is not run. That edge is the first lead above lock where a chord of the charge sweep is "
        f"{STEEP:g} times as steep as the slope at lock, moved down by as much as the first pair's held lead lies "
        "below the sweep's lock lead. Each pair's figure is the sampled loop's "
        "crossover or bandwidth at its fitted current, with the ring's Kv and the model's filter at the case's "
        "ratio (the idle C1 units parked as in the model).",
        "",
        "| Corner | Case | Model case: N, code, vc V | Code, vc V (share) | Lock lead / band edge in the loop, ps "
        "| Pairs by round, MHz (spread) | Transistors, MHz | Model, MHz | Row margin, MHz (%) | Goal margin, MHz (%) "
        "| Outcome |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for (corner, kind), result in decided.items():
        head = f"| {corner} | {KIND_TITLES[kind]} |"
        case = result.get("case")
        case_text = f"{case[0]}, {case[1]}, {case[2]:.4f}" if case else "failed"
        if "error" in result:
            notes.append(f"At {corner}, {KIND_TITLES[kind]}: {result['error']}")
        if case and result.get("reached") is False:
            notes.append(f"At {corner}, {KIND_TITLES[kind]}: {unreached(result, result['vdd'])}")
        vc = result.get("vc")
        where = f"{result['code']}, {vc:.4f} ({vc / result['vdd']:.3f})" if vc is not None else "n/a"
        lead = (f"{fmt(result.get('lead'), 1, 1e12)} / {fmt(result.get('band_edge'), 0, 1e12)}"
                if "lead" in result else "n/a")
        rounds = "; ".join([f"first: {pair_text(result, FIRST_PAIR['name'])}"] * (FIRST_PAIR["name"] in
                                                                                result.get("pairs", {}))
                           + [round_text(result, outcome) for outcome in result.get("rounds", [])]) or "none"
        limit = CROSSOVER_LEAST if kind == "crossover" else BANDWIDTH_MOST
        goal = limit * (1 + GOAL) if kind == "crossover" else limit * (1 - GOAL)
        lines.append(f"{head} {case_text} | {where} | {lead} | {rounds} | {fmt(result.get('figure'), 3, 1e-6)} | "
                     f"{fmt(result.get('model_figure'), 3, 1e-6)} | {margin_text(result, 'row', limit)} | "
                     f"{margin_text(result, 'goal', goal)} | {VERDICTS[deciding_verdict(result)]} |")
        tried = result.get("codes", [])
        if len(tried) > 1:
            notes.append(f"At {corner}, {KIND_TITLES[kind]}, the codes tried lock at " + ", ".join(
                f"{entry['vc']:.4f} V (code {entry['code']}{', free run' if entry['free'] else ''})"
                for entry in tried) + f", and code {result['code']} is taken.")
        for name, figures in result.get("pairs", {}).items():
            if "skipped" in figures:
                notes.append(f"At {corner}, {KIND_TITLES[kind]}, pair {name} is not run: {figures['skipped']}.")
    lines += ["", "The margins are the figure's distance inside the row and inside the goal, as a share of the "
              "row's limit and of the goal."]
    if notes:
        lines += [""] + [f"- {note}" for note in notes]

    measured = [(corner, kind, name, figures) for (corner, kind), result in decided.items()
                for name, figures in result.get("pairs", {}).items() if "record" in figures]
    if not measured:
        return lines
    lines += ["", "Every pair at the deciding cases:", "",
              "| Corner | Case | Pair | Centre, ps | Half step, ps | Cycles | Start offset, ps | Held lead, ps "
              "| Fitted current, uA | Misfit, % | Crossover, MHz | Bandwidth, MHz | Loss of lock |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, kind, name, figures in measured:
        lines.append(f"| {corner} | {KIND_TITLES[kind]} | {name} | {figures['centre'] * 1e12:.1f} | "
                     f"{figures['half'] * 1e12:.0f} | {figures['cycles']} | {figures['start'] * 1e12:.1f} | "
                     f"{figures['held'] * 1e12:.1f} | {figures['current'] * 1e6:.2f} | {figures['misfit'] * 100:.1f} | "
                     f"{figures['crossover'] / 1e6:.3f} | {fmt(figures['bandwidth'], 3, 1e-6)} | "
                     f"{figures['lol_flags']} |")
    longest = max(len(figures["record"]) for *_, figures in measured)
    lines += ["", "## Step records at the deciding cases", "",
              "fb minus ref of the low-lead twin less that of the high-lead twin at each reference edge, in ps.", "",
              "| Cycle | " + " | ".join(f"{corner} {kind} {name}" for corner, kind, name, _ in measured) + " |",
              "|---" * (len(measured) + 1) + "|"]
    for cycle in range(longest):
        lines.append(f"| {cycle} | " + " | ".join(
            f"{figures['record'][cycle] * 1e12:.1f}" if cycle < len(figures["record"]) else ""
            for *_, figures in measured) + " |")
    return lines


def deciding_outcome(decided):
    """The closing sentence on the deciding cases, grouped by outcome."""
    groups = {}
    for (corner, kind), result in decided.items():
        groups.setdefault(deciding_verdict(result), []).append(f"{corner} {KIND_TITLES[kind]}")
    inside = f"{GOAL * 100:.0f} % inside"
    texts = {"failed": ("failed", "failed"),
             "unsteady": (f"gave pairs that do not repeat within {REPEAT * 100:.0f} % in any round",) * 2,
             "outside": ("lies outside its row", "lie outside their rows"),
             "short": (f"lies inside its row but less than {inside}", f"lie inside their rows but less than {inside}"),
             "met": (f"lies at least {inside} its row", f"lie at least {inside} their rows")}
    parts = [f"{', '.join(groups[name])} {texts[name][len(groups[name]) > 1]}" for name in texts if name in groups]
    return "At the deciding cases, " + "; ".join(parts) + "."


MODEL_AGREEMENT = 0.20


def agreement_text(figures, key, scale=100):
    if "agreement_error" in figures:
        return "failed"
    value = figures.get(key)
    return "not recorded" if value is None else f"{value * scale:.1f}"


def agreement_holds(result):
    pairs = result.get("pairs", {})
    return len(pairs) == len(PAIR_TITLES) and all(
        "agreement_error" not in figures and figures["model_phase_error"] <= MODEL_AGREEMENT
        and (figures["model_vc_error"] is None or figures["model_vc_error"] <= MODEL_AGREEMENT)
        for figures in pairs.values())


def agreement_lines(results):
    """The model's step answer against each pair's, measured as the loop bench's agreement rows measure it."""
    lines = ["", "## The model against the twins, like for like", "",
             "For each pair the model runs the two twins' first errors from its own lock voltage at the position's "
             "code, and the difference of its two records is compared with the twins' difference. Both differences "
             "are clean steps that settle to zero, so the start-up that the twins share, the static lead and the "
             "few mV between the model's lock and the transistors' drop out. The phase figure is the largest gap "
             "of the two records, each from its last cycle as a share of its own step, and the vcap figure the "
             "largest gap of vcap read 0.9 of a period after each reference edge, per unit step, as a share of the "
             "twins' peak. These are the measures of the loop bench's rows model_agreement and model_agreement_vc "
             f"(at most {MODEL_AGREEMENT * 100:.0f} %). Twins recorded before vcap was kept give no vcap figure.",
             "",
             "| Corner | Position | Model lock vc, V | Phase, % of step (first / centred) "
             "| vcap, % of peak (first / centred) | Within 20 % |",
             "|---|---|---|---|---|---|"]
    for (corner, name), result in results.items():
        pairs = result.get("pairs", {})
        if not result.get("reached", True) or not pairs:
            continue
        own = next((figures["model_lock_vc"] for figures in pairs.values() if "model_lock_vc" in figures), None)
        phase = " / ".join(agreement_text(pairs[pair], "model_phase_error") if pair in pairs else "failed"
                           for pair in PAIR_TITLES)
        vcap = " / ".join(agreement_text(pairs[pair], "model_vc_error") if pair in pairs else "failed"
                          for pair in PAIR_TITLES)
        lines.append(f"| {corner} | {name} | {fmt(own, 4)} | {phase} | {vcap} | "
                     f"{'yes' if agreement_holds(result) else 'no'} |")
    failures = [f"{corner} {name} ({figures['agreement_error']})" for (corner, name), result in results.items()
                for figures in result.get("pairs", {}).values() if "agreement_error" in figures]
    if failures:
        lines += ["", "The model's runs failed at " + "; ".join(failures) + "."]
    return lines


def verdict(results):
    """The closing sentence: positions without both pairs' figures, then those outside the agreement."""
    reached = {key: result for key, result in results.items() if result.get("reached", True)}
    failed = [key for key, result in reached.items() if len(result.get("pairs", {})) != len(PAIR_TITLES)
              or "model_current" not in result]
    outside = [key for key in reached if key not in failed and not agrees(reached[key])]

    def names(keys):
        return ", ".join(f"{corner} {name}" for corner, name in keys)

    text = f"No current was fitted for both pairs at {names(failed)}, so those positions fail. " if failed else ""
    if outside:
        return text + (f"The model's current lies more than {AGREEMENT * 100:.0f} % from the fitted one, in one pair "
                       f"or both, at {names(outside)}.")
    if failed:
        return text + f"Every other position reached lies within {AGREEMENT * 100:.0f} %."
    return f"The model's current lies within {AGREEMENT * 100:.0f} % of both fitted ones at every position reached."


def run_span(times):
    ended = [entry for entry in times if "ended" in entry]
    if not ended:
        return math.nan
    return max(entry["ended"] for entry in ended) - min(entry["ended"] - entry["wall"] for entry in ended)


def print_table(results):
    for (corner, name), result in results.items():
        if not result.get("reached", True):
            print(f"loop_edges: {corner} {name}: not reached: {unreached(result, result['vdd'])}")
            continue
        if "error" in result:
            print(f"loop_edges: {corner} {name}: failed: {result['error']}")
        if "model_current" not in result:
            continue
        print(f"loop_edges: {corner} {name}: code {result['code']}, vc {result['vc']:.4f} V, Kv "
              f"{result['kv'] / 1e6:.0f} MHz/V (model {result['kv_model'] / 1e6:.0f}), lock lead "
              f"{result['lead'] * 1e12:.1f} ps, start offset {result['start_offset'] * 1e12:.1f} ps, model "
              f"{result['model_current'] * 1e6:.2f} uA, bandwidth {fmt(result['model_bandwidth'], 2, 1e-6)} MHz")
        for pair, figures in result["pairs"].items():
            ratio, gain = ratios(result, pair)
            print(f"loop_edges:   {PAIR_TITLES[pair]}: fitted {figures['current'] * 1e6:.2f} uA, ratio {ratio:.3f}, "
                  f"gain ratio {gain:.3f}, bandwidth {fmt(figures['bandwidth'], 2, 1e-6)} MHz, held lead "
                  f"{figures['held'] * 1e12:.1f} ps, misfit {100 * figures['misfit']:.1f} %")
            print("loop_edges:   record, ps: " + " ".join(f"{value * 1e12:.1f}" for value in figures["record"]))
            print(f"loop_edges:   model like for like: phase {agreement_text(figures, 'model_phase_error')} % of "
                  f"the step, vcap {agreement_text(figures, 'model_vc_error')} % of the peak")


def print_deciding(decided):
    for (corner, kind), result in decided.items():
        head = f"loop_edges: {corner} {KIND_TITLES[kind]}"
        if "error" in result:
            print(f"{head}: failed: {result['error']}")
        if "case" in result:
            ratio, code, vc = result["case"]
            print(f"{head}: model case N = {ratio}, code {code}, vc {vc:.4f} V, model "
                  f"{result['model_figure'] / 1e6:.3f} MHz")
        if "vc" in result:
            print(f"{head}: code {result['code']}, vc {result['vc']:.4f} V, Kv {result['kv'] / 1e6:.0f} MHz/V (model "
                  f"{result['kv_model'] / 1e6:.0f}), lock lead {result['lead'] * 1e12:.1f} ps, band edge "
                  f"{fmt(result.get('steep'), 0, 1e12)} ps in the sweep, {fmt(result.get('band_edge'), 0, 1e12)} ps "
                  "in the loop")
        for name, figures in result.get("pairs", {}).items():
            if "skipped" in figures:
                print(f"{head}:   {name}: not run, {figures['skipped']}")
                continue
            print(f"{head}:   {name}: centre {figures['centre'] * 1e12:.1f} ps, half {figures['half'] * 1e12:.0f} ps, "
                  f"{figures['cycles']} cycles, fitted {figures['current'] * 1e6:.2f} uA, crossover "
                  f"{figures['crossover'] / 1e6:.3f} MHz, bandwidth {fmt(figures['bandwidth'], 3, 1e-6)} MHz, "
                  f"misfit {figures['misfit'] * 100:.1f} %, held {figures['held'] * 1e12:.1f} ps")
            print(f"{head}:   record, ps: " + " ".join(f"{value * 1e12:.1f}" for value in figures["record"]))
        for outcome in result.get("rounds", []):
            print(f"{head}:   round: {round_text(result, outcome)}")
        print(f"{head}: {VERDICTS[deciding_verdict(result)]}, figure {fmt(result.get('figure'), 3, 1e-6)} MHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", help="run folder, kept between runs")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--positions", nargs="+", default=list(PLACES), choices=list(PLACES),
                        help="window positions and the model's deciding cases")
    parser.add_argument("--ratio", type=int, default=RATIO, help="the window positions' ratio N, 10 to 20")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "doc" / "loop-edges.md"))
    parser.add_argument("--take-corner", help=argparse.SUPPRESS)
    parser.add_argument("--characterise", help=argparse.SUPPRESS)
    options = parser.parse_args()
    if options.take_corner:
        take_corner(options.take_corner)
        return 0
    if options.characterise:
        characterise_here(options.characterise)
        return 0
    if not options.folder:
        parser.error("a run folder is needed")
    if not 10 <= options.ratio <= 20:
        parser.error(f"the ratio must lie between 10 and 20, not {options.ratio}")

    folder = pathlib.Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    take_slots(folder, options.jobs)
    corners = {}
    # A kept run folder stays on the cells it was started on, so its corner is fetched only once.
    for name in options.corners:
        if not (folder / name / "corner.json").exists():
            fetch_corner(folder / name, name)
        corners[name] = Corner(folder / name)

    # The characterisations wait behind the positions' first runs for slots; only the fits and the deciding cases
    # read them.
    places = [place for place in options.positions if place in POSITIONS]
    kinds = [place for place in options.positions if place in DECIDING]
    positions = [(name, place) for place in places for name in options.corners]
    cases = [(name, kind) for kind in kinds for name in options.corners]
    suffix = "" if options.ratio == RATIO else f"_n{options.ratio}"
    with ThreadPoolExecutor(max_workers=len(positions) + len(cases) + 2 * len(corners)) as pool:
        params = {name: pool.submit(characterised, corner) for name, corner in corners.items()}
        models = {name: pool.submit(model_cases, corner, params[name]) for name, corner in corners.items()
                  if kinds}
        futures = {(name, place): pool.submit(
            position, Corner(corners[name].folder / f"{place}{suffix}", corners[name].folder),
            {"share": POSITIONS[place], "ratio": options.ratio}, params[name]) for name, place in positions}
        deciding_futures = {(name, kind): pool.submit(
            deciding, Corner(corners[name].folder / kind, corners[name].folder), kind, params[name], models[name])
            for name, kind in cases}

        def order(key):
            return options.corners.index(key[0]), options.positions.index(key[1])

        results = {key: futures[key].result() for key in sorted(futures, key=order)}
        decided = {key: deciding_futures[key].result() for key in sorted(deciding_futures, key=order)}

    for name, future in list(params.items()) + list(models.items()):
        try:
            future.result()
        except SimulationError as error:
            print(f"loop_edges: {name}: {error}", file=sys.stderr)
    described = json.loads((folder / options.corners[0] / "corner.json").read_text())
    run = {"command": "python3 scripts/loop_edges.py " + " ".join(sys.argv[1:]), "folder": options.folder,
           "date": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}", "source": described["source"],
           "vdd": {name: corner.vdd for name, corner in corners.items()}, "jobs": options.jobs,
           "ratio": options.ratio, "times": LEDGER.read(), "script": script_commit(), "head_cells": source()}
    run["span"] = run_span(run["times"])
    (folder / "results.json").write_text(json.dumps(
        {f"{key[0]} {key[1]}": value for key, value in list(results.items()) + list(decided.items())},
        indent=1) + "\n")
    write_document(options.out, results, decided, run)
    print_table(results)
    print_deciding(decided)
    print(f"loop_edges: written to {options.out}")
    missed = [f"{corner} {name}" for (corner, name), result in results.items()
              if result.get("reached", True) and not agrees(result)]
    if missed:
        print(f"loop_edges: the model's current misses the fitted one by more than {AGREEMENT * 100:.0f} %, or a pair "
              f"failed, at {', '.join(missed)}")
    short = [f"{corner} {KIND_TITLES[kind]}" for (corner, kind), result in decided.items()
             if deciding_verdict(result) != "met"]
    if short:
        print(f"loop_edges: no repeating figure at least {GOAL * 100:.0f} % inside its row at {', '.join(short)}")
    return 1 if missed or short else 0


if __name__ == "__main__":
    sys.exit(main())
