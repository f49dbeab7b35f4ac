#!/usr/bin/env python3
"""The settling run on the whole transistor loop, run in pieces that each start from the previous one's final state."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time

import numpy as np

import measure
import spice
from loop_bench import (HOLD_WINDOW, LOGIC_OUTPUTS, LOOP_STEP, MONITORS, SETTLE_LEAD, TRTOL,
                        band_code, compile_logic, free_run, logic_lines, reference, tuning_gain)
from spice import RATIO, ROOT, TARGET, Corner, SimulationError, finish_decks, start_decks

# Each piece but the last ends BOUNDARY_DELAY after the reference edge of this index, about 17 cycles a piece, so
# that none passes 15 CPU minutes at 45 ms a time point.
BOUNDARIES = (16, 33, 50, 67, 84)
# mid-way through the reference's high half, where clr is low and the PFD idle
BOUNDARY_DELAY = 5e-9
# the whole run's length in reference cycles, the length the settling run had when this run was made
FULL_CYCLES = 100

# A continuation starts the wrapper from its idle or locked preset and then clocks it through a short pulse train
# before it follows ref: as many edges as the run had given it while idle, so that the lock count is the run's own,
# or a single edge when locked, which the locked state ignores. The train also keeps the logic's clock low at time
# zero, where the wrapper's initial block would otherwise read ref high as a falling edge and invert clr for a cycle.
CLOCK_START = 50e-12
CLOCK_PERIOD = 100e-12
CLOCK_EDGE = 10e-12
# Each driven logic net is held at its boundary level until the logic's own outputs have settled after the train
# (d_cosim's 200 ps and the bridge's 100 ps edge), since the bridges sit at 0 in the operating point.
HANDOVER_MARGIN = 0.7e-9
SAMPLE_BEFORE_HANDOVER = 0.1e-9

# lock detector and drift tracking (rtl/gorset_lockdet.sv, rtl/gorset_drift.sv)
CLEAN_TO_LOCK = 32
PERSIST = 8

# the split check: short runs, whole and in two pieces
CHECK_CYCLES = 4
CHECK_BOUNDARY = 2

MONITOR_NETS = {"lock": "lock", "lol": "lol", "en": "logic_en"}
DRIVEN = [name for name in LOGIC_OUTPUTS if name not in MONITORS + ["en"]]
# nodes held by an ideal source, which an .ic line would fight
HELD = re.compile(r"^(vdd|ref_source|bench_\w+|drive_\w+|hand_\w+|lock|lol|logic_\w+)$")
RECORD = (["ref", "fb", "clk_out", "vc", "slip", "vhigh", "vlow"] + list(MONITOR_NETS.values()) + DRIVEN
          + [f"drive_{name}" for name in DRIVEN])


# figures of the run, for its text file
KEPT = []


class StateError(Exception):
    pass


def figure(name, value):
    spice.figure(name, value)
    KEPT.append(f"{name} = {value:.6g}")


# Raw files

def read_raw(path):
    """Variable names and a (points, variables) view of an ngspice binary raw file of real values."""
    with open(path, "rb") as handle:
        head = handle.read(1 << 22)
    marker = head.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path} has no binary data marker")
    lines = head[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise measure.MeasureError(f"{path} holds flags '{fields.get('Flags', '').strip()}', not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path} gives no count of variables or points") from None
    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    rows = [line.split() for line in lines[start:]] if start else []
    if len(rows) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(rows)):
        raise measure.MeasureError(f"{path} lists {len(rows)} variables, not the {count} it declares")
    offset = marker + len(b"Binary:\n")
    size = os.path.getsize(path)
    if points < 2 or size != offset + points * count * 8:
        raise measure.MeasureError(f"{path} holds {size - offset} bytes of data, not {points} points of {count}")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    return [(row[1].lower(), row[2]) for row in rows], data


def voltage_name(name):
    """The node a raw file's voltage name belongs to, v(xtop.vc) giving xtop.vc."""
    found = re.fullmatch(r"v\((.+)\)", name)
    return found[1] if found else name


def raw_columns(path, nodes):
    """Time and the named node voltages, in a dict by node, each finite."""
    variables, data = read_raw(path)
    index = {voltage_name(name): column for column, (name, kind) in enumerate(variables) if kind == "voltage"}
    if variables[0][0] != "time":
        raise measure.MeasureError(f"{path} does not begin with time")
    missing = [node for node in nodes if node not in index]
    if missing:
        raise measure.MeasureError(f"{path} has no voltage of {', '.join(missing[:5])}")
    columns = {"time": np.array(data[:, 0])}
    columns.update({node: np.array(data[:, index[node]]) for node in nodes})
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{path} holds a value of {name} that is not finite")
    if np.any(np.diff(columns["time"]) <= 0):
        raise measure.MeasureError(f"{path} has a time column that does not rise")
    return columns


def final_state(path):
    """Every node voltage at the last time point, and that time."""
    variables, data = read_raw(path)
    last = np.array(data[-1])
    if not np.all(np.isfinite(last)):
        raise measure.MeasureError(f"{path} holds a value at its last point that is not finite")
    state = {voltage_name(name): float(value) for (name, kind), value in zip(variables, last) if kind == "voltage"}
    if not state:
        raise measure.MeasureError(f"{path} holds no node voltage")
    return float(last[0]), state


def ic_lines(state):
    """.ic lines that start every node that no ideal source holds at its voltage in state.

    The kit's devices also have three body-network nodes each (#body, #dbody, #sbody), which .ic can't reach, so
    they start from the operating point (doc/notes/loop-full.md has what that costs).
    """
    entries = [f"v({node})={volts:.12g}" for node, volts in sorted(state.items())
               if not HELD.match(node) and "#" not in node]
    if not entries:
        raise measure.MeasureError("no node is left to start")
    return "\n".join(".ic " + " ".join(entries[index:index + 6]) for index in range(0, len(entries), 6))


def initial_solution(log):
    """The node voltages of the operating point that an ngspice log prints before a transient."""
    if "Initial Transient Solution" not in log:
        raise measure.MeasureError("the log prints no initial transient solution")
    solution = {}
    lines = log[log.index("Initial Transient Solution"):].splitlines()
    start = next((index + 1 for index, line in enumerate(lines) if line.split() == ["----", "-------"]), None)
    if start is None:
        raise measure.MeasureError("the initial transient solution has no table")
    for line in lines[start:]:
        parts = line.split()
        if len(parts) != 2:
            break
        try:
            solution[parts[0]] = float(parts[1])
        except ValueError:
            raise measure.MeasureError(f"the initial solution holds '{line.strip()}'") from None
    if not solution:
        raise measure.MeasureError("the initial transient solution is empty")
    return solution


def start_problems(log, state):
    """Nodes of a continuation's operating point that were not started from state, or not at its value."""
    problems = []
    for node, volts in initial_solution(log).items():
        if HELD.match(node) or "#" in node:
            continue
        if node not in state:
            problems.append(f"{node} had no initial condition")
        elif abs(volts - state[node]) > 1e-5 * (1 + abs(volts)):
            problems.append(f"{node} started at {volts:.6g} V, not {state[node]:.6g} V")
    return problems


# Boundaries

def preset_levels(code, vdd, locked=True):
    """What the wrapper's idle or locked preset drives on each logic output net, in volts."""
    bits = {"clr": 0, "pen": 1, "hold": 0, "s": RATIO & 1, "lock": int(locked), "lol": 0, "en": 1}
    bits.update({f"code{bit}": code >> bit & 1 for bit in range(8)})
    bits.update({f"icp{bit}": RATIO >> bit & 1 for bit in range(5)})
    bits.update({f"cth{bit}": int(bit + 10 < RATIO) for bit in range(10)})
    bits.update({f"p{bit}": (RATIO >> 1) >> bit & 1 for bit in range(4)})
    return {name: bits[name] * vdd for name in LOGIC_OUTPUTS}


def longest_run(flags):
    """The longest run of true values."""
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def falling_edges(time, voltage, level):
    return measure.rising_edges(time, -voltage, -level)


def clock_edges(record, vdd):
    """The reference's rising and falling edges in a record."""
    return (measure.rising_edges(record["time"], record["ref"], vdd / 2),
            falling_edges(record["time"], record["ref"], vdd / 2))


def restart(record, state, vdd):
    """Whether a continuation starts the wrapper locked, as the lock output was at the boundary, and how many rising
    edges its pulse train gives."""
    if state.get("lock", 0.0) > vdd / 2:
        return True, 1
    return False, len(clock_edges(record, vdd)[0])


def boundary_problems(record, state, code, vdd):
    """Why the wrapper's preset and the pulse train would not give the logic's state at the end of a record, or [].

    record holds the run so far, joined, and must end in a reference cycle's high half; state holds the node
    voltages at its last point. Before the lock cycle the state is the idle preset with one clean count for each
    reference edge, and after it the locked preset.
    """
    time = record["time"]
    low, high = 0.4 * vdd, 0.6 * vdd
    rises, falls = clock_edges(record, vdd)
    if len(rises) == 0:
        return ["the record holds no reference edge"]
    if len(falls) != len(rises) - 1 or record["ref"][-1] < high:
        return [f"the record ends with {len(rises)} rising and {len(falls)} falling reference edges, not in a "
                "cycle's high half"]
    locked, _ = restart(record, state, vdd)
    levels = preset_levels(code, vdd, locked)

    problems = []
    if not locked and len(rises) >= CLEAN_TO_LOCK:
        problems.append(f"lock is low after {len(rises)} reference edges, so the logic is not in its idle count")
    for name in LOGIC_OUTPUTS:
        net = MONITOR_NETS.get(name, f"drive_{name}")
        if net not in state:
            problems.append(f"{net} is missing from the final state")
        elif abs(state[net] - levels[name]) > 0.1 * vdd:
            problems.append(f"{net} ends at {state[net]:.3f} V where the preset drives {levels[name]:.3f} V")

    # Lock count: every slip sample clean, the last 32 of them once locked.
    samples = np.interp(falls[-CLEAN_TO_LOCK:], time, record["slip"])
    if np.any(samples >= low):
        problems.append(f"slip was sampled high in {int(np.sum(samples >= low))} of the last {len(samples)} cycles, "
                        "so the lock count is not what the preset and the pulse train give")

    # Drift tracking: no code step asked for, and both runs of window flags at zero.
    for flag in ("vhigh", "vlow"):
        up = [np.max(record[flag][(time >= edge - 1e-9) & (time <= edge + 2e-9)], initial=0.0) >= low
              for edge in rises]
        if longest_run(up) >= PERSIST:
            problems.append(f"{flag} stayed high for {longest_run(up)} cycles, so drift tracking stepped or holds off")
        elif up[-1]:
            problems.append(f"{flag} was high at the last reference edge, so its drift count is not zero")

    # The code and ratio nets in the middle of every reference cycle, against the preset
    after = rises + BOUNDARY_DELAY
    after = after[after <= time[-1]]
    for name in DRIVEN:
        if name == "clr":
            continue
        seen = np.interp(after, time, record[name])
        wrong = np.abs(seen - levels[name]) > high - low
        if np.any(wrong):
            problems.append(f"{name} left its preset level at {int(np.sum(wrong))} reference edges")
    return problems


def clock_train(count, vdd):
    """PWL points of the logic's clock at a continuation's start, count rising edges ending high, and the time
    after which it follows ref."""
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = CLOCK_START + index * CLOCK_PERIOD
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd)]
        if index < count - 1:
            points += [(rise + CLOCK_PERIOD / 2, vdd), (rise + CLOCK_PERIOD / 2 + CLOCK_EDGE, 0.0)]
    end = CLOCK_START + (count - 1) * CLOCK_PERIOD + CLOCK_PERIOD / 2
    return points, end


def preset_problems(columns, levels, vdd, handover):
    """Where the logic's own outputs just before the handover differ from the levels the piece was started with."""
    at = handover - SAMPLE_BEFORE_HANDOVER
    problems = []
    for name in LOGIC_OUTPUTS:
        net = MONITOR_NETS.get(name, f"drive_{name}")
        seen = float(np.interp(at, columns["time"], columns[net]))
        if abs(seen - levels[name]) > 0.1 * vdd:
            problems.append(f"{net} came out of the preset at {seen:.3f} V, not {levels[name]:.3f} V")
    return problems


def join(pieces):
    """One record from pieces given as (start, columns), each piece's first point dropped after the first piece."""
    if not pieces:
        raise measure.MeasureError("no piece to join")
    names = list(pieces[0][1])
    joined = {name: [] for name in names}
    for number, (start, columns) in enumerate(pieces):
        skip = 1 if number else 0
        if number and abs(pieces[number - 1][0] + pieces[number - 1][1]["time"][-1] - start) > 1e-14:
            raise measure.MeasureError(f"piece {number + 1} starts at {start:g} s, not where piece {number} ended")
        if columns["time"][0] != 0:
            raise measure.MeasureError(f"piece {number + 1} does not start at time zero")
        for name in names:
            values = columns[name][skip:]
            joined[name].append(values + start if name == "time" else values)
    return {name: np.concatenate(parts) for name, parts in joined.items()}


def outside(times, windows):
    """The times that fall in none of the (start, span) windows."""
    keep = np.ones(len(times), dtype=bool)
    for start, span in windows:
        keep &= ~((times >= start) & (times < start + span))
    return times[keep]


def continuation_wave(wave, start):
    """The reference's PWL points from start on, moved to start at time zero."""
    times = np.array([point[0] for point in wave])
    volts = np.array([point[1] for point in wave])
    later = times > start
    return [(0.0, float(np.interp(start, times, volts)))] + list(zip(times[later] - start, volts[later]))


# Decks

def piece_deck(corner, vvp, code, vc, stop, wave, locked, raw, restart_from=None):
    """The whole loop at N = 20 with the logic, from the loop bench's preset or from a boundary.

    restart_from is (state, levels, clock edges): a continuation starts every node from the state, the logic from
    the wrapper's preset and its pulse train, and holds each driven net at its level until the handover.
    """
    logic = logic_lines(corner, vvp, code, locked, True)
    if restart_from is None:
        # The loop bench's presets, and the PFD's flip-flops at reset as in its settling run, so no reset edge is
        # needed and the logic's first clock is the first reference edge.
        start = f""".ic v(vc)={vc:.5f} v(vcap)={vc:.5f} v(xtop.up)=0 v(xtop.dn)=0 v(xtop.ring_out)=0
+ v(xtop.xpfd.uq)=0 v(xtop.xpfd.dq)=0 v(xtop.xpfd.um2)=0 v(xtop.xpfd.dm2)=0
+ v(xtop.xcount.c3_n)=0 v(xtop.xcount.c2_n)=0 v(xtop.xcount.c1_n)=0 v(xtop.xcount.c0_n)=0
+ v(xtop.xpresc.qa_n)={corner.vdd} v(xtop.xpresc.qb)=0"""
    else:
        state, levels, edges = restart_from
        train, follow = clock_train(edges, corner.vdd)
        handover = follow + HANDOVER_MARGIN
        lines, count = [], 0
        for line in logic.splitlines():
            found = re.fullmatch(r"rdrive_(\w+) drive_\1 \1 1k", line)
            if found:
                name = found[1]
                lines += [f"rdrive_{name} hand_{name} {name} 1k",
                          f"bhand_{name} hand_{name} 0 v = time < {handover:.6g} ? {levels[name]:.6g} : v(drive_{name})"]
                count += 1
            else:
                lines.append(line)
        if count != len(DRIVEN):
            raise SimulationError(f"the logic's lines drive {count} nets, not the {len(DRIVEN)} to hand over")
        logic = "\n".join(lines) + "\n"
        if logic.count("aread [ref ") != 1:
            raise SimulationError("the logic's lines do not read ref first")
        clock = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in train)
        logic = logic.replace("aread [ref ", "aread [logic_ref ")
        logic += f"""vlogic_clock logic_clock 0 pwl({clock})
blogic_ref logic_ref 0 v = time < {follow:.6g} ? v(logic_clock) : v(ref)
"""
        start = ic_lines(state)
    points = " ".join(f"{time:.9g} {volts:.4g}" for time, volts in wave)
    return f"""* whole transistor loop at N = {RATIO}, code {code}, logic in the loop, one piece of the settling run
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/cells/gorset_analog.sp
.options method=trap
vdd vdd 0 {corner.vdd}
vref ref_source 0 pwl({points})
rref ref_source ref 200
xtop ref clk_out fb vc vcap sw4 slip vhigh vlow vmid_high vmid_low pen en hold clr
+ icp4 icp3 icp2 icp1 icp0 cth9 cth8 cth7 cth6 cth5 cth4 cth3 cth2 cth1 cth0
+ code7 code6 code5 code4 code3 code2 code1 code0 p3 p2 p1 p0 s vdd 0 gorset_analog
cload clk_out 0 100f
{logic}
{start}
.control
set num_threads=1
set xtrtol={TRTOL}
set filetype=binary
tran {LOOP_STEP:g} {stop:.9g} 0 {LOOP_STEP:g}
rusage totiter traniter tranpoints tranaccept tranrej trantime
write {raw}
.endc
.end
"""


# Runs

def preset(corner, given=None):
    """The code, vc and first feedback edge that the loop bench finds, or those given, with the compiled logic."""
    vvp = compile_logic(corner)
    if given:
        code, vc, fb_first = given
    else:
        known = {}
        code = band_code(corner, known)
        vc, gain = tuning_gain(corner, code, known)
        fb_first, ring_start, frequency_free = free_run(corner, vvp, code, vc)
        vc += (TARGET - frequency_free) / gain
        fb_first = ring_start + (fb_first - ring_start) * frequency_free / TARGET
        figure("kv_mhz_per_v", gain / 1e6)
        figure("preset_error_ppm", (frequency_free / TARGET - 1) * 1e6)
    figure("code", code)
    figure("vc_preset_v", vc)
    figure("fb_first_ns", fb_first * 1e9)
    return code, vc, vvp, fb_first


def run_piece(corner, name, text):
    """One piece's deck; its CPU, wall and point count, and its raw file."""
    started = time.monotonic()
    seconds = finish_decks(corner, start_decks(corner, {name: text}))[name]
    wall = time.monotonic() - started
    log = (corner.folder / f"{name}.log").read_text(errors="replace")
    found = re.findall(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", log)
    if not found:
        raise SimulationError(f"{name}: the log gives no count of transient time points")
    return seconds, wall, int(found[-1]), corner.folder / f"{name}.raw"


def run_pieces(corner, vvp, code, vc, edges, stop, wave, boundaries, locked, label="piece"):
    """The run in pieces, each from the previous one's final state.

    Returns the joined record, the (start, span) window of each continuation's handover and a row for each piece.
    """
    ends = [edges[index] + BOUNDARY_DELAY for index in boundaries] + [stop]
    vdd = corner.vdd
    pieces, rows, windows, restart_from, start = [], [], [], None, 0.0
    for number, end in enumerate(ends, 1):
        name = f"{label}{number}"
        piece_wave = wave if restart_from is None else continuation_wave(wave, start)
        text = piece_deck(corner, vvp, code, vc, end - start, piece_wave, locked, f"{name}.raw", restart_from)
        seconds, wall, points, raw = run_piece(corner, name, text)
        columns = raw_columns(raw, RECORD)
        final_time, final = final_state(raw)
        if abs(final_time - (end - start)) > LOOP_STEP:
            raise SimulationError(f"{name} ended at {final_time:g} s, not {end - start:g} s")
        raw.unlink()
        np.savez(corner.folder / f"{name}.npz", **columns)
        rows.append({"piece": number, "start_ns": start * 1e9, "stop_ns": end * 1e9, "points": points,
                     "cpu_s": seconds, "wall_s": wall, "locked": locked})
        figure(f"cpu_{name}_s", seconds)
        figure(f"wall_{name}_s", wall)
        figure(f"points_{name}", points)

        if restart_from is not None:
            _, levels, clock = restart_from
            handover = clock_train(clock, vdd)[1] + HANDOVER_MARGIN
            windows.append((start, handover))
            problems = start_problems((corner.folder / f"{name}.log").read_text(errors="replace"), restart_from[0])
            problems += preset_problems(columns, levels, vdd, handover)
            if problems:
                raise StateError(f"{name} did not start in the boundary's state: " + "; ".join(problems))
        pieces.append((start, columns))
        if number == len(ends):
            break

        # The state at the boundary must be one that the preset and the pulse train give.
        record = join(pieces)
        problems = boundary_problems(record, final, code, vdd)
        if problems:
            raise StateError(f"the state at the end of {name} ({end * 1e9:.3f} ns) is not one the wrapper can "
                             "start from: " + "; ".join(problems))
        (corner.folder / f"{name}.ic").write_text(ic_lines(final) + "\n")
        locked, clock = restart(record, final, vdd)
        levels = {output: final[MONITOR_NETS.get(output, f"drive_{output}")] for output in LOGIC_OUTPUTS}
        restart_from, start = (final, levels, clock), start + final_time
    return join(pieces), windows, rows


def settle_figures(corner, record, windows, first):
    vdd = corner.vdd
    time = record["time"]
    half = vdd / 2
    ref = measure.rising_edges(time, record["ref"], half)
    ref = ref[ref > first - 1e-9]
    fb = measure.rising_edges(time, record["fb"], half)
    out = measure.rising_edges(time, record["clk_out"], half)
    if len(ref) != FULL_CYCLES + 1:
        raise measure.MeasureError(f"settle: {len(ref)} reference edges, not {FULL_CYCLES + 1}")
    errors = measure.cycle_errors(ref, fb)
    figure("step_first_error_ps", errors[0] * 1e12)
    figure("settle_vc_min_v", float(np.min(record["vc"])))
    figure("settle_vc_max_v", float(np.max(record["vc"])))
    count, static = measure.hold_cycles(ref, fb, out, RATIO, HOLD_WINDOW)
    figure("hold_cycles", count)
    figure("static_phase_ps", static * 1e12)
    counts, _ = measure.cycle_counts(ref, fb, out)
    figure("count_errors", int(np.sum(counts != RATIO)))
    figure("fewest_edges", int(np.min(counts)))
    figure("most_edges", int(np.max(counts)))
    figure("settle_div_delay_ps", measure.divider_delay(out, fb) * 1e12)

    # The monitors restart from zero in each continuation, so its handover is left out.
    lock_rises = outside(measure.rising_edges(time, record["lock"], half), windows)
    lock_falls = outside(falling_edges(time, record["lock"], half), windows)
    lol_rises = outside(measure.rising_edges(time, record["lol"], half), windows)
    if len(lock_rises) == 0:
        raise measure.MeasureError("settle: the logic's lock output never rose")
    figure("settle_lock_cycle", int(np.searchsorted(ref, lock_rises[0])))
    figure("lock_drops", len(lock_falls[lock_falls > lock_rises[0]]))
    figure("lol_flags", len(lol_rises))


def split_check(corner, vvp, code, vc, fb_first):
    """Short runs from the settling run's start and from lock, whole and in two pieces, compared after the
    boundary."""
    edges, stop, wave = reference(corner, fb_first - SETTLE_LEAD, CHECK_CYCLES, reset=False)
    half = corner.vdd / 2
    for label, locked in (("idle", False), ("locked", True)):
        whole, _, _ = run_pieces(corner, vvp, code, vc, edges, stop, wave, (), locked, label=f"whole_{label}")
        split, windows, _ = run_pieces(corner, vvp, code, vc, edges, stop, wave, (CHECK_BOUNDARY,), locked,
                                       label=f"split_{label}")
        boundary, handover = windows[0]
        for name in ("fb", "clk_out"):
            one = measure.rising_edges(whole["time"], whole[name], half)
            two = measure.rising_edges(split["time"], split[name], half)
            one, two = one[one > boundary], two[two > boundary]
            if len(one) != len(two) or len(one) == 0:
                raise measure.MeasureError(f"split check: {len(two)} {name} edges after the boundary, not {len(one)}")
            figure(f"split_{label}_{name}_edges", len(one))
            figure(f"split_{label}_{name}_max_ps", float(np.max(np.abs(two - one))) * 1e12)

        # The monitors restart from zero, so lock is compared from the handover on.
        for name, after in (("vc", boundary), ("slip", boundary), ("clr", boundary), ("lock", boundary + handover)):
            later = split["time"][split["time"] > after]
            difference = np.interp(later, split["time"], split[name]) - np.interp(later, whole["time"], whole[name])
            figure(f"split_{label}_{name}_max_mv", float(np.max(np.abs(difference))) * 1e3)


def commit():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return found.stdout.strip() or "unknown"


def given_preset(text):
    """code,vc,fb_first from the command line, as a finished run printed them (fb_first in ns)."""
    try:
        code, vc, fb_first = text.split(",")
        return int(code), float(vc), float(fb_first) * 1e-9
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not code,vc,fb_first_ns") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", choices=["settle", "split"], default="settle")
    parser.add_argument("--preset", type=given_preset, default=os.environ.get("LOOP_FULL_PRESET"),
                        help="code,vc,fb_first_ns of an earlier run, to skip the search (or $LOOP_FULL_PRESET)")
    arguments = parser.parse_args()
    corner = Corner()
    corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
    output = ROOT / "build" / "loop-full" / f"{arguments.mode}-{corner_name}.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    heading = [f"loop_full {arguments.mode} at {corner_name}, {datetime.datetime.now().isoformat(timespec='seconds')}, "
               f"commit {commit()}, folder {corner.folder}"]
    rows, status = [], 0
    try:
        code, vc, vvp, fb_first = preset(corner, arguments.preset)
        if arguments.mode == "split":
            split_check(corner, vvp, code, vc, fb_first)
        else:
            edges, stop, wave = reference(corner, fb_first - SETTLE_LEAD, FULL_CYCLES, reset=False)
            record, windows, rows = run_pieces(corner, vvp, code, vc, edges, stop, wave, BOUNDARIES, False)
            settle_figures(corner, record, windows, edges[0])
    except (SimulationError, measure.MeasureError, StateError, OSError) as error:
        print(f"loop_full: {error}", file=sys.stderr)
        KEPT.append(f"failed: {error}")
        status = 1
    table = [f"piece {row['piece']}: {row['start_ns']:.3f} to {row['stop_ns']:.3f} ns, "
             f"{'locked' if row['locked'] else 'idle'} preset, {row['points']} points, {row['cpu_s']:.0f} s CPU, "
             f"{row['wall_s']:.0f} s wall" for row in rows]
    output.write_text("\n".join(heading + table + KEPT) + "\n")
    sys.exit(status)


if __name__ == "__main__":
    main()
