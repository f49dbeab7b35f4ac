#!/usr/bin/env python3
"""Small phase steps on the transistor loop at the bottom, middle and top of the control window, and
doc/loop-edges.md."""
import argparse
import datetime
import fcntl
import json
import math
import os
import pathlib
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
from spice import RATIO, TARGET, SimulationError  # noqa: E402

CONFIG = "signoff/gorset.toml"
CELLS = ["pfd", "vcp", "lpf", "vtoi", "ring", "clkbuf", "presc", "counters", "bias", "cmp", "vwin", "lockwin"]
CORNERS = ("tt", "ss", "ff")
POSITIONS = {"bottom": 0.42, "middle": 0.50, "top": 0.58}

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


# Runs and their times

class Ledger:
    """CPU and wall time of every ngspice run, one JSON line each in runs.jsonl of the run folder."""

    def __init__(self):
        self.path = None
        self.guard = threading.Lock()

    def add(self, folder, child):
        if self.path is None:
            return
        line = json.dumps({"run": str(pathlib.Path(folder).relative_to(self.path.parent) / child.name),
                           "cpu": round(child.seconds, 2), "wall": round(child.ended - child.started, 2),
                           "returncode": child.returncode, "ended": round(child.ended, 1)})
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


def timed_finish(corner, running):
    for child in running:
        child.waiter.join()
        LEDGER.add(corner.folder, child)
    return plain_finish(corner, running)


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
    use_slots(folder)


def use_slots(folder):
    spice.SLOTS = spice.Slots(os.environ["GORSET_SLOTS"])
    spice.SLOTS.own_free = False
    spice.Child = TimedChild
    spice.finish_decks = timed_finish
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

def position_code(corner, share, known):
    """The code whose ring runs nearest the target at share of vdd, from 1/f nearly linear in the code."""
    return loop_bench.band_code(corner, known, share * corner.vdd,
                                lambda code: tuning_points(corner, share, code))


def tuning_points(corner, share, code):
    return [(code, (share + offset) * corner.vdd) for offset in (-TUNING_SPAN, 0.0, TUNING_SPAN)]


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


def step_difference(low, high):
    """Cycle by cycle, the low-lead twin's errors minus the high-lead twin's."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if len(low) != len(high):
        raise measure.MeasureError(f"the twins' records hold {len(low)} and {len(high)} cycles")
    return low - high


# One position

def saved(path, make):
    if path.exists():
        return json.loads(path.read_text())
    found = make()
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


def preset(corner, share):
    """Code, lock vc, ring gain, and the free run's correction, as loop_bench presets its twin."""
    known = {}
    code = position_code(corner, share, known)
    points = tuning_points(corner, share, code)
    volts = [vc for _, vc in points]
    hertz = [known[point] for point in points]
    found = {"code": code, "tuning_v": volts, "tuning_hz": hertz, "position_hz": known[(code, share * corner.vdd)]}
    try:
        vc, gain = lock_point(volts, hertz)
    except SimulationError:
        # the end of the bank runs too slow or too fast across the tuning points
        if code not in (0, 254):
            raise
        found.update(vc_ring=None, kv_ring=None, reached=False)
        return found
    found.update(vc_ring=vc, kv_ring=gain)
    if abs(vc / corner.vdd - share) > REACH:
        found["reached"] = False
        return found
    found["reached"] = True

    vvp = loop_bench.compile_logic(corner)
    fb_first, ring_start, frequency_free = loop_bench.free_run(corner, vvp, code, vc)
    inputs = loop_bench.comparator_start(corner)
    curve = np.polynomial.Polynomial.fit(volts, hertz, 2)
    scale = frequency_free / float(curve(vc))
    vc += (TARGET - frequency_free) / gain
    fb_first = ring_start + (fb_first - ring_start) * frequency_free / TARGET
    found.update(vvp=vvp, frequency_free=frequency_free, scale=scale, vc=vc, kv=gain * scale, fb_first=fb_first,
                 inputs=inputs)
    return found


def lock_lead(corner, found):
    record = corner.folder / "charge.txt"
    # The first cycle repeats the first lead and is not read, because it starts from the preset filter.
    leads = (CHARGE_LEADS[0],) + CHARGE_LEADS
    deck = fit.charge_deck(corner, record, RATIO, share=found["vc"] / corner.vdd, leads=leads, period=CHARGE_PERIOD)
    spice.run_together(corner, {"charge": deck})
    columns = fit.read(record, ["time"] + fit.CHARGE_COLUMNS)
    _, _, charges = fit.sweep_charges(columns["time"], columns["v(ref)"], columns["v(fb)"], columns["i(vmeter)"],
                                      corner.vdd / 2, leads, CHARGE_PERIOD)
    charges = charges[1:]
    slope, lead = lock_crossing(CHARGE_LEADS, charges)
    return {"lead": lead, "charge_slope": slope, "charges": [float(charge) for charge in charges]}


def pair_leads(pair, lead):
    return {f"{pair}_low": lead - STEP_HALF, f"{pair}_high": lead + STEP_HALF}


def twin_reference(corner, fb_first, lead):
    return loop_bench.reference(corner, fb_first - lead, TWIN_CYCLES)


def twins(corner, found, fb_first, lead, pair):
    """A pair of twins side by side; each one's outcome in NAME.json, kept for a rerun."""
    decks = {}
    for name, twin_lead in pair_leads(pair, lead).items():
        if (corner.folder / f"{name}.json").exists():
            continue
        _, stop, wave = twin_reference(corner, fb_first, twin_lead)
        decks[name] = loop_bench.loop_deck(corner, found["vvp"], found["code"], found["vc"], stop, wave, [], 1, True,
                                           corner.folder / f"{name}.txt", inputs=found.get("inputs"))
    if not decks:
        return
    running = spice.start_decks(corner, decks)
    for child in running:
        outcome = {"name": child.name, "fb_first": fb_first}
        try:
            outcome["cpu"] = spice.finish_decks(corner, [child])[child.name]
        except SimulationError as error:
            outcome["error"] = str(error)[:300]
            outcome["cpu"] = child.seconds
        outcome["wall"] = child.ended - child.started
        (corner.folder / f"{child.name}.json").write_text(json.dumps(outcome) + "\n")


def twin_errors(corner, fb_first, lead, name):
    """fb minus ref at each reference edge, vcap late in each cycle (None in a record made before vcap was kept),
    and the loss-of-lock flags."""
    outcome = json.loads((corner.folder / f"{name}.json").read_text())
    if "error" in outcome:
        raise SimulationError(f"{name}: {outcome['error']}")
    edges, _, _ = twin_reference(corner, fb_first, lead)
    path = corner.folder / f"{name}.txt"
    with open(path) as handle:
        kept = handle.readline().split()
    names = [name for name in loop_bench.RECORD if name in kept or name != "v(vcap)"]
    columns, measured = loop_bench.read_run(corner, path, edges[0], names)
    ref = measured["ref"]
    if len(ref) != TWIN_CYCLES + 1:
        raise measure.MeasureError(f"{name}: {len(ref)} reference edges, not {TWIN_CYCLES + 1}")
    errors = measure.cycle_errors(ref[:TWIN_CYCLES], measured["fb"])
    vcaps = None
    if "v(vcap)" in columns:
        vcaps = measure.samples_at(columns["time"], columns["v(vcap)"],
                                   ref[:TWIN_CYCLES] + loop_bench.VCAP_SAMPLE * spice.REF_PERIOD)
    flags = len(measure.rising_edges(columns["time"], columns["v(lol)"], corner.vdd / 2))
    return errors, vcaps, flags


def pair_errors(corner, fb_first, lead, pair):
    (low_name, low_lead), (high_name, high_lead) = pair_leads(pair, lead).items()
    low, low_vcaps, low_flags = twin_errors(corner, fb_first, low_lead, low_name)
    high, high_vcaps, high_flags = twin_errors(corner, fb_first, high_lead, high_name)
    vcaps = None if low_vcaps is None or high_vcaps is None else (low_vcaps, high_vcaps)
    return low, high, low_flags + high_flags, vcaps


def pair_agreement(corner, found, params, low, high, vcaps):
    """The model's like-for-like agreement with a pair: the model runs the two twins' first errors from its own lock
    voltage, and the two differences, each a clean step, are compared as the loop bench compares its twin."""
    own = loop_bench.model_lock_vc(params, found["code"])
    model_low, model_low_vcaps = sv_model.step_response(corner, params, found["code"], own, low[0], TWIN_CYCLES)
    model_high, model_high_vcaps = sv_model.step_response(corner, params, found["code"], own, high[0], TWIN_CYCLES)
    record, model = step_difference(low, high), step_difference(model_low, model_high)
    figures = {"model_lock_vc": own, "model_record": [float(value) for value in model],
               "model_phase_error": measure.model_error(record, model), "model_vc_error": None}
    if vcaps is not None:
        figures["model_vc_error"] = measure.model_vc_error(
            record, step_difference(*vcaps), model, step_difference(model_low_vcaps, model_high_vcaps))
    return figures


def start_offset(low, high, lead):
    """How much later than asked the twins' first fb edges came, from their first errors."""
    return 0.5 * (low[0] - (lead - STEP_HALF) + high[0] - (lead + STEP_HALF))


def pair_figures(low, high, flags, ring):
    record = step_difference(low, high)
    current, misfit = small_step.fit_current(record, ring)
    # the loop's own lead once settled, over the last four cycles of both twins
    held = float(np.mean(np.concatenate([low[-4:], high[-4:]])))
    return {"record": [float(value) for value in record], "low": [float(value) for value in low],
            "high": [float(value) for value in high], "lol_flags": flags, "held": held, "current": current,
            "misfit": misfit, "bandwidth": small_step.sampled_bandwidth(ring, current)}


def model_figures(found, params):
    scalars, table = noise_budget.read_params(params)
    current = fit.lock_current(scalars, RATIO, found["vc"], scalars["vdd"])
    model = noise_budget.model_loop(scalars, table, scalars["temp"], RATIO, found["code"], found["vc"], current)
    return model, {"model_current": current, "kv_model": float(model["kv"]),
                   "model_bandwidth": small_step.sampled_bandwidth(model, current)}


def position(corner, share, params_future):
    """Every run at one position, each kept for a rerun, then its figures; failures go in the result.

    The first pair starts from the free run's first fb edge. The loop's start moves that edge by tens of ps, so a
    second, centred pair starts from the first pair's own first fb edge and puts both twins' first errors at the
    lock lead less and plus the half step.
    """
    result = {"share": share, "vdd": corner.vdd, "pairs": {}}
    try:
        found = saved(corner.folder / "preset.json", lambda: preset(corner, share))
        result.update(found)
        if not found["reached"]:
            return result
        locked = saved(corner.folder / "lock.json", lambda: lock_lead(corner, found))
        result.update(locked)
        lead = locked["lead"]
        twins(corner, found, found["fb_first"], lead, "twin")
        low, high, flags, vcaps = pair_errors(corner, found["fb_first"], lead, "twin")
        result["start_offset"] = start_offset(low, high, lead)
        centred_first = found["fb_first"] + result["start_offset"]
        twins(corner, found, centred_first, lead, "centred")
        params = params_future.result()
        model, figures = model_figures(found, params)
        result.update(figures)
        ring = dict(model, kv=found["kv"])
        recorded = {"twin": (low, high, flags, vcaps),
                    "centred": pair_errors(corner, centred_first, lead, "centred")}
        # the model's image is built afresh, since the run folder is kept between runs of the script
        (corner.folder / "gorset_runs.vvp").unlink(missing_ok=True)
        for pair, (low, high, flags, vcaps) in recorded.items():
            result["pairs"][pair] = pair_figures(low, high, flags, ring)
            try:
                result["pairs"][pair].update(pair_agreement(corner, found, params, low, high, vcaps))
            except (SimulationError, measure.MeasureError) as error:
                result["pairs"][pair]["agreement_error"] = str(error)[:300]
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
    share, code = result["share"], result["code"]
    megahertz = result["position_hz"] / 1e6
    if result["vc_ring"] is None:
        return (f"code {code}, the end of the bank, runs at {megahertz:.0f} MHz at {share:.2f} vdd and does not reach "
                f"1.0 GHz within {TUNING_SPAN:g} vdd of it, so no code puts the lock vc there.")
    return (f"the nearest code, {code}, runs at {megahertz:.0f} MHz at {share:.2f} vdd and locks at "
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


def write_document(path, results, run):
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
        "The model judges the bandwidth rows with the pump's small-signal current at lock. We measure that current "
        "on the transistor loop at the bottom, middle and top of the control window (lock vc near 0.42, 0.50 and "
        f"0.58 of vdd) at N = {RATIO}, 1.0 GHz out. Every loop run holds the extracted ring, every other block on "
        "its schematic, and the logic through d_cosim.",
        "",
        "At each position the code is the one whose extracted ring, in the oscillator deck, runs nearest 1.0 GHz at "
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
        "pump_lock_a), the down current vc/R1 of the slices on at this N times the gain at lock that the "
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

    lines += ["", "## Run times", "",
              "CPU and wall time of every ngspice run, each single-threaded, at most "
              f"{run['jobs']} at once, on a machine that other simulations shared.", "",
              "| Run | CPU, s | Wall, s | ngspice |", "|---|---|---|---|"]
    for entry in sorted(run["times"], key=lambda entry: entry["run"]):
        status = "ran" if entry["returncode"] == 0 else f"failed ({entry['returncode']})"
        lines.append(f"| {entry['run']} | {entry['cpu']:.0f} | {entry['wall']:.0f} | {status} |")
    lines.append(f"| all | {sum(entry['cpu'] for entry in run['times']):.0f} | {run['span']:.0f} (first start to "
                 "last end) | |")
    if any(entry["returncode"] != 0 for entry in run["times"]):
        lines += ["", "A run marked failed stopped early. It was run again, and only the run that finished is read."]
    outside = [f"{corner} {name}" for (corner, name), result in results.items()
               if result.get("pairs") and not agreement_holds(result)]
    lines += ["", "## Outcome", "", verdict(results)]
    lines += ["", (f"The model's like-for-like agreement misses {MODEL_AGREEMENT * 100:.0f} %, or could not be "
                   f"measured, at {', '.join(outside)}.") if outside else
              f"The model's like-for-like agreement lies within {MODEL_AGREEMENT * 100:.0f} % at every position "
              "measured."]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", help="run folder, kept between runs")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--positions", nargs="+", default=list(POSITIONS), choices=list(POSITIONS))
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

    folder = pathlib.Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    take_slots(folder, options.jobs)
    corners = {}
    # A kept run folder stays on the cells it was started on, so its corner is fetched only once.
    for name in options.corners:
        if not (folder / name / "corner.json").exists():
            fetch_corner(folder / name, name)
        corners[name] = Corner(folder / name)

    # The characterisations wait behind the positions' first runs for slots; only the fits read them.
    positions = [(name, place) for place in options.positions for name in options.corners]
    with ThreadPoolExecutor(max_workers=len(positions) + len(corners)) as pool:
        params = {name: pool.submit(characterised, corner) for name, corner in corners.items()}
        futures = {(name, place): pool.submit(position, Corner(corners[name].folder / place, corners[name].folder),
                                              POSITIONS[place], params[name])
                   for name, place in positions}
        results = {key: futures[key].result() for key in sorted(futures, key=lambda key: (
            options.corners.index(key[0]), options.positions.index(key[1])))}

    for name, future in params.items():
        try:
            future.result()
        except SimulationError as error:
            print(f"loop_edges: {name}: {error}", file=sys.stderr)
    described = json.loads((folder / options.corners[0] / "corner.json").read_text())
    run = {"command": "python3 scripts/loop_edges.py " + " ".join(sys.argv[1:]), "folder": options.folder,
           "date": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}", "source": described["source"],
           "vdd": {name: corner.vdd for name, corner in corners.items()}, "jobs": options.jobs,
           "times": LEDGER.read(), "script": script_commit(), "head_cells": source()}
    run["span"] = run_span(run["times"])
    (folder / "results.json").write_text(json.dumps({f"{key[0]} {key[1]}": value for key, value in results.items()},
                                                    indent=1) + "\n")
    write_document(options.out, results, run)
    print_table(results)
    print(f"loop_edges: written to {options.out}")
    missed = [f"{corner} {name}" for (corner, name), result in results.items()
              if result.get("reached", True) and not agrees(result)]
    if missed:
        print(f"loop_edges: the model's current misses the fitted one by more than {AGREEMENT * 100:.0f} %, or a pair "
              f"failed, at {', '.join(missed)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
