"""The model's parameters at one corner, fitted from block simulations, and the reference spur."""

import concurrent.futures
import math
import os
import pathlib
import re

import numpy as np

import measure
import spice
from spice import RATIO, REF_PERIOD, TARGET, SimulationError, cth_nodes, figure, icp_nodes, ratio_nodes

# oscillator table
TABLE_CODES = (0, 16, 32, 48, 64, 80, 96, 128, 160, 192, 224, 255)
# The model's Kv is the slope of a cubic through these points, so they are 0.02 VDD apart at the window's edges,
# where the deciding cases of the bandwidth rows lock and vtoi's pairs are close to steering fully.
TABLE_VC = (0.30, 0.38, 0.40, 0.42, 0.45, 0.50, 0.55, 0.58, 0.60, 0.62, 0.70)
TABLE_TEMPERATURES = (-40.0, 125.0)
OSC_START = 5e-9
VC_SETTLE = 50e-9
OSC_STEP = 30e-12
PARALLEL = 3

INVERTER_P = "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
INVERTER_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def deck_head(corner, title, temperature=None):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    # A later .temp replaces the corner's own, which the header sets.
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [".options method=trap", f"vdd vdd 0 {corner.vdd}"]
    return "\n".join(lines) + "\n"


def kept(*vectors):
    """A .save line for the vectors that the deck records. ngspice otherwise keeps every node and source current at
    every time point, which cost the transient decks about 5 % of their CPU. A recorded vector that the line leaves
    out makes wrdata fail, which voids the run."""
    return f".save {' '.join(vectors)}\n"


def record_lines(record, vectors):
    names = " ".join(vectors)
    return f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata {record} {names}\n"


def read(path, names):
    """Columns of a record that a deck wrote; a record that is missing fails like a garbled one."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path} was not written")
    return measure.read_columns(path, names)


def stepped_source(name, node, levels, times, edge=80e-12, resistance=1e3):
    """A voltage source behind a resistor that moves to levels[k] at times[k], with real edges."""
    points = [f"0 {levels[0]:.6g}"]
    for level, before, time in zip(levels[1:], levels, times[1:]):
        if level != before:
            points.append(f"{time:.6g} {before:.6g} {time + edge:.6g} {level:.6g}")
    return (f"v{name} {node}_source 0 pwl({' '.join(points)})\n"
            f"r{name} {node}_source {node} {resistance:g}\n")


# Oscillator

def code_dwell(code):
    """Time spent at a code: the ring runs about five times slower at code 255 than at code 0.

    The second half of each dwell must hold at least two rising edges at vc = 0.30 VDD at ss, where the extracted
    ring runs at 0.87 GHz at code 0.
    """
    return 6e-9 + 24e-9 * code / 255


def oscillator_schedule(codes, shares):
    """Start and end of every (vc share, code) point. vc steps first, then the codes run up at one share and down at
    the next, so the bank never jumps from the last code to the first: the extracted ring at ss and -40 C paused for
    10 to 25 ns after such a jump."""
    points = [(share, code) for index, share in enumerate(shares)
              for code in (codes if index % 2 == 0 else codes[::-1])]
    return point_schedule(points)


def point_schedule(points, dwell=code_dwell):
    """Start and end of each (vc share, code) point in the order given, with VC_SETTLE before each change of vc."""
    schedule = []
    time = OSC_START
    for index, (share, code) in enumerate(points):
        if index == 0 or points[index - 1][0] != share:
            time += VC_SETTLE
        schedule.append((share, code, time, time + dwell(code)))
        time += dwell(code)
    return schedule, time


def oscillator_deck(corner, temperature, record, codes=TABLE_CODES, shares=TABLE_VC, step=OSC_STEP):
    schedule, stop = oscillator_schedule(codes, shares)
    return schedule_deck(corner, f"oscillator table at {temperature:g} C", temperature, record, schedule, stop, step)


def schedule_deck(corner, title, temperature, record, schedule, stop, step=OSC_STEP):
    """The loop's oscillator run through the points of a schedule, vc and the code bits stepped at each start."""
    times = [start for _, _, start, _ in schedule]
    firsts = [(share, start) for index, (share, _, start, _) in enumerate(schedule)
              if index == 0 or schedule[index - 1][0] != share]
    vc_levels = [share * corner.vdd for share, _ in firsts]
    vc_times = [0.0] + [start - VC_SETTLE for _, start in firsts[1:]]
    bits = "".join(stepped_source(f"code{bit}", f"code{bit}",
                                  [corner.vdd * (code >> bit & 1) for _, code, _, _ in schedule], times)
                   for bit in range(8))
    return deck_head(corner, title, temperature) + f"""
* bias with lockwin's diode load, vtoi, ring, buffer and prescaler load
* Enable is high from the operating point, because the bias takes up to 65 ns to start from a ramp at ss.
ven en_source 0 {corner.vdd}
ren en_source en 1k
xbias en ibn ibp vdd 0 bias
xlockload ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
{stepped_source("ctl", "vc", vc_levels, vc_times, edge=4e-9)}
xvtoi vc en ibp vbp vbn vdd 0 vtoi
xring vbp vbn code7 code6 code5 code4 code3 code2 code1 code0 ring_out ring_outb vdd 0 ring
xbuf ring_out clk_out tap vdd 0 clkbuf
xdummyp dummy_out ring_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn dummy_out ring_outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresc tap 0 presc_out vdd 0 presc
cload clk_out 0 100f
{bits}
* The ring can rest at its symmetric point in simulation, so one stage node starts low.
.ic v(ring_out)=0
{kept("v(clk_out)")}.control
set num_threads=1
tran {step:g} {stop:.6g} 0 {step:g}
{record_lines(record, ["v(clk_out)"])}.endc
.end
"""


def point_frequencies(time, voltage, level, windows, stalls=False):
    """Frequency over the whole cycles inside each (start, end) window, from rising edges at level.

    The first half of each window is skipped, which lets the ring settle after a code or vc step. A window with
    fewer than two edges fails, or gives nan when stalls are allowed.
    """
    edges = measure.rising_edges(time, voltage, level)
    result = []
    for start, end in windows:
        inside = edges[(edges >= (start + end) / 2) & (edges <= end)]
        if len(inside) < 2:
            if stalls:
                result.append(np.nan)
                continue
            raise measure.MeasureError(f"fewer than two rising edges between {start:.4g} s and {end:.4g} s")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def fill_stalls(grid, shares, window=(0.40, 0.60)):
    """Give each point outside the window where the ring stalled the frequency at the window edge of its code.

    Returns the number of points filled. A stall inside the window fails. Used only for the tables at the
    temperatures other than the corner's, which the temperature ramp reads with vc inside the window.
    """
    low, high = shares.index(window[0]), shares.index(window[1])
    if np.any(np.isnan(grid[:, low:high + 1])):
        raise measure.MeasureError("the ring stalled at a point inside the window")
    stalled = np.isnan(grid)
    grid[:, :low] = np.where(stalled[:, :low], grid[:, [low]], grid[:, :low])
    grid[:, high + 1:] = np.where(stalled[:, high + 1:], grid[:, [high]], grid[:, high + 1:])
    return int(stalled.sum())


# Pump, PFD and ripple

PUMP_SHARES = tuple(0.30 + 0.05 * k for k in range(9))
PUMP_SLICES = 5
SLICE_AGREEMENT = 0.01
RIPPLE_CYCLES = (1, 3)

# Deposits at the pump output, as the loop runs strike it: 100 fC and 200 fC into the largest slice's switch node,
# each in a cycle of its own after the ripple window, against a quiet window in the ripple window
DEPOSIT_CHARGES = (100e-15, 200e-15)
DEPOSIT_CYCLES = (3, 4)
DEPOSIT_QUIET = 2
DEPOSIT_DELAY = 5e-9
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12


# suffix and icp of each pump sweep pair: the slices of N = 20 together, then every slice alone
PUMP_PAIRS = [("", RATIO)] + [(str(k), 1 << k) for k in range(PUMP_SLICES)]
PUMP_COLUMNS = ["v(vforce)"] + [f"i_{side}{suffix}" for suffix, _ in PUMP_PAIRS for side in ("up", "dn")]


def gain_deck(corner, record):
    """One pump with vc forced across the window, swept with up held on and then dn, at N = 20 and for each slice
    alone.

    The sweeps share one pump instance and change its inputs between them, because every further copy of the pump
    would add seconds of device expansion to a deck that solves in a fraction of one.
    """
    vdd = corner.vdd
    start, stop = PUMP_SHARES[0] * vdd, PUMP_SHARES[-1] * vdd
    step = 0.05 * vdd
    sweeps, named = [], []
    for suffix, icp in PUMP_PAIRS:
        for side in ("up", "dn"):
            levels = {"up": side == "up", "upb": side != "up", "dn": side == "dn", "dnb": side != "dn"}
            levels.update({f"icp{bit}": bool(icp >> bit & 1) for bit in range(PUMP_SLICES)})
            sweeps += [f"alter v{node} dc = {vdd if high else 0}" for node, high in levels.items()]
            sweeps.append(f"dc vforce {start:.5f} {stop + step / 2:.5f} {step:.5f}")
            named.append(f"let i_{side}{suffix} = dc{len(named) + 1}.vmeter#branch")
    inputs = "".join(f"v{node} {node} 0 0\n" for node in ["up", "upb", "dn", "dnb"]
                     + [f"icp{bit}" for bit in range(PUMP_SLICES)])
    return deck_head(corner, f"pump gains against vc at N = {RATIO} and of each slice") + f"""
vforce vforce 0 {0.5 * vdd:.5f}
vmeter vforce vc 0
{inputs}xvcp up upb dn dnb vdd icp4 icp3 icp2 icp1 icp0 vc sw4 vdd 0 vcp

.control
set num_threads=1
{chr(10).join(sweeps)}
{chr(10).join(named)}
{record_lines(record, PUMP_COLUMNS)}.endc
.end
"""


def pump_and_filter(ratio, meter):
    """The PFD driving the hardened pump at the ratio, the pump reaching the filter through an ammeter."""
    slices = icp_nodes(ratio)
    return f"""* PFD, hardened pump and filter, with lockwin's input as load
xpfd ref fb up upb dn dnb vdd 0 pfd
xvcp up upb dn dnb vdd {slices} vc_pump sw4 vdd 0 vcp
{meter} vc_pump vc 0
xlpf vc vcap {slices} {cth_nodes(ratio)} vdd 0 lpf
clockwin_up up 0 3f
clockwin_dn dn 0 3f"""


RIPPLE_COLUMNS = ["v(up)", "v(dn)", "v(vc)", "i(vdeposit)"]


def ripple_deck(corner, record, lead=0.0):
    """PFD, pump and filter at N = 20 with fb lead after ref, started at mid-window, then the deposits."""
    vdd = corner.vdd
    end = 2e-9 + (DEPOSIT_CYCLES[-1] + 1) * REF_PERIOD - 1e-9
    strikes = "\n".join(
        f"istrike{index} 0 sw4 exp(0 {charge / (STRIKE_FALL - STRIKE_RISE):.6g} {deposit_time(cycle):.6g} "
        f"{STRIKE_RISE:g} {deposit_time(cycle):.6g} {STRIKE_FALL:g})"
        for index, (cycle, charge) in enumerate(zip(DEPOSIT_CYCLES, DEPOSIT_CHARGES)))
    return deck_head(corner, f"PFD overlap, vc ripple and pump deposits in lock at N = {RATIO}") + f"""
* ref and fb each behind two kit inverters, fb at the pump's lock lead after ref
vclk clk 0 pulse(0 {vdd} {2e-9:.6g} 80p 80p {REF_PERIOD / 2 - 80e-12:.6g} {REF_PERIOD:.6g})
vclkf clkf 0 pulse(0 {vdd} {2e-9 + lead:.6g} 80p 80p {REF_PERIOD / 2 - 80e-12:.6g} {REF_PERIOD:.6g})
xi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xi1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi2p ref clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi2n ref clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4p clkfb clkf vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xi4n clkfb clkf 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi3p fb clkfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi3n fb clkfb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

{pump_and_filter(RATIO, "vdeposit")}
.ic v(vc)={0.5 * vdd:.5f} v(vcap)={0.5 * vdd:.5f}

* double-exponential deposits into the largest slice's switch node, {DEPOSIT_DELAY * 1e9:g} ns after a reference edge
{strikes}

{kept(*RIPPLE_COLUMNS)}.control
set num_threads=1
* Steps of 10 ps give the ripple within 3 % of a 5 ps run; 20 ps gives it 17 % low.
tran 10p {end:.6g} 0 10p
{record_lines(record, RIPPLE_COLUMNS)}.endc
.end
"""


def deposit_time(cycle):
    return 2e-9 + cycle * REF_PERIOD + DEPOSIT_DELAY


def window_charge(time, current, start, stop):
    """Charge carried by a current between two times, by the trapezoidal rule on the record's own points."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) != len(current) or len(time) < 2 or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"the record does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    if len(points) < 10 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"too few finite samples between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(values, points))


def deposit_charges(time, current):
    """Charge that reaches vc through R1 after each deposit, less what a quiet window of the same phase carries.

    current is the ammeter's, flowing from the pump into the filter. Each window opens a nanosecond before its
    strike and closes half a nanosecond before the next reference edge, so no pump pulse falls inside it.
    """
    span = REF_PERIOD - DEPOSIT_DELAY - 0.5e-9
    quiet_start = deposit_time(DEPOSIT_QUIET) - 1e-9
    quiet = window_charge(time, current, quiet_start, quiet_start + span)
    charges = []
    for cycle in DEPOSIT_CYCLES:
        start = deposit_time(cycle) - 1e-9
        charges.append(window_charge(time, current, start, start + span) - quiet)
    return charges


# Charge per reference cycle against the phase lead, with the PFD driving the pump, at three points of the control
# window and two ratios. Within about 100 ps of zero lead the charge steps where a short dn pulse fails to reach
# the switches (doc/notes/model-pump-charge.md); the loop locks away from it with fb ahead, where the grid is dense
# so that the slope at the lock lead is read over about 30 ps either side of it.
CHARGE_GRID = (-1e-9, -700e-12, -600e-12, -500e-12, -450e-12, -400e-12, -350e-12, -300e-12, -260e-12, -230e-12,
               -200e-12, -170e-12, -140e-12, -110e-12, -80e-12, -50e-12, -20e-12, 0.0, 40e-12, 100e-12, 200e-12,
               400e-12, 1e-9)
# The leads rise cycle by cycle, because each cycle still feels the filter's answer to the one before it, and in an
# order that jumps between signs that answer gave the extra charge steps of 0.5 fC between neighbouring leads. The
# first cycle repeats the first lead to start the run and is not read.
CHARGE_LEADS = (CHARGE_GRID[0],) + CHARGE_GRID
CHARGE_RATIOS = (RATIO, 10)
CHARGE_SHARES = (0.40, 0.50, 0.60)
CHARGE_PERIOD = 6e-9
CHARGE_START = 4e-9
CHARGE_BEFORE = 2e-9
CHARGE_STEP = 5e-12
# A 10 ps limit on the step moved every cycle's charge by the same 0.08 to 0.1 fC against 5 ps at tt, which shifts the
# lock lead by about 1 ps and leaves the slope as it was, in half the CPU
CHARGE_MAX_STEP = 10e-12
CHARGE_COLUMNS = ["v(ref)", "v(fb)", "v(vc)", "i(vmeter)"]
# half the span over which the slope at the lock lead is fitted
LOCK_SPAN = 30e-12


def charge_name(ratio, share):
    return f"n{ratio}_v{round(100 * share)}"


def charge_edges(leads=CHARGE_LEADS, period=CHARGE_PERIOD, start=CHARGE_START):
    """Reference and feedback edge times, each cycle's pair centred on its slot, the reference ahead by the phase lead."""
    slots = start + period * np.arange(len(leads))
    leads = np.asarray(leads, float)
    return slots - leads / 2, slots + leads / 2


def charge_deck(corner, record, ratio, share=0.5, leads=CHARGE_LEADS, period=CHARGE_PERIOD):
    """PFD, hardened pump and filter at the ratio with vc preset at share of the supply, ref and fb from kit
    inverters, one lead a cycle."""
    vdd = corner.vdd
    ref, fb = charge_edges(leads, period)
    stop = CHARGE_START + period * len(leads) - CHARGE_BEFORE + 1e-9
    high = period / 2

    def wave(edges):
        points = ["0 0"] + [f"{edge:.6g} 0 {edge + 80e-12:.6g} {vdd} {edge + high:.6g} {vdd} {edge + high + 80e-12:.6g} 0"
                            for edge in edges]
        return " ".join(points)

    def inverters(name, node):
        return (f"x{name}1p {node}b {node}_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3\n"
                f"x{name}1n {node}b {node}_source 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94\n"
                f"x{name}2p {node} {node}b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94\n"
                f"x{name}2n {node} {node}b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26")

    return deck_head(corner, f"charge per cycle against the phase lead at N = {ratio}, vc {share:g} vdd") + f"""
* ref and fb each behind two kit inverters, as the PFD sees them in the loop
vref ref_source 0 pwl({wave(ref)})
vfb fb_source 0 pwl({wave(fb)})
{inverters("iref", "ref")}
{inverters("ifb", "fb")}

{pump_and_filter(ratio, "vmeter")}
.ic v(vc)={share * vdd:.5f} v(vcap)={share * vdd:.5f}

{kept(*CHARGE_COLUMNS)}.control
set num_threads=1
tran {CHARGE_STEP:g} {stop:.6g} 0 {CHARGE_MAX_STEP:g}
{record_lines(record, CHARGE_COLUMNS)}.endc
.end
"""


def sweep_charges(time, ref, fb, current, level, leads=CHARGE_LEADS, period=CHARGE_PERIOD):
    """Edges of each cycle and the charge into the filter in each."""
    time = np.asarray(time, float)
    ref_edges = measure.rising_edges(time, np.asarray(ref, float), level)
    fb_edges = measure.rising_edges(time, np.asarray(fb, float), level)
    if len(ref_edges) != len(leads) or len(fb_edges) != len(leads):
        raise measure.MeasureError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges for "
                                   f"{len(leads)} cycles")
    measured = fb_edges - ref_edges
    if np.any(np.abs(measured - np.asarray(leads)) > 5e-12 + 0.02 * np.abs(leads)):
        raise measure.MeasureError("the edges' leads are not the ones the deck was given")
    charges = []
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        start = 0.5 * (ref_edge + fb_edge) - CHARGE_BEFORE
        charges.append(window_charge(time, current, start, start + period))
    return ref_edges, fb_edges, np.array(charges)


def cycle_charges(time, ref, fb, vc, current, level, r1_up, r1_dn, reset, vdd, leads=CHARGE_LEADS,
                  period=CHARGE_PERIOD):
    """Charge into the filter in each cycle, and what the model's pump gives for the same edges.

    The model's pump holds up from the reference edge and dn from the feedback edge until the later one plus the
    reset overlap, through the pump's R1 to the rails, with vc as recorded.
    """
    ref_edges, fb_edges, charges = sweep_charges(time, ref, fb, current, level, leads, period)
    time, vc = np.asarray(time, float), np.asarray(vc, float)
    models = []
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        end = max(ref_edge, fb_edge) + reset
        up_drive = window_charge(time, vdd - vc, ref_edge, end) / r1_up
        dn_drive = window_charge(time, vc, fb_edge, end) / r1_dn
        models.append(up_drive - dn_drive)
    return charges, np.array(models)


def local_slope(leads, charges, span=LOCK_SPAN):
    """The lead where the charge per cycle crosses zero, where the loop locks, and the slope there.

    The crossing is interpolated between the grid points that bracket it. The slope is that of a straight line
    fitted to the points within span of the crossing, or to the three points nearest it where fewer lie within, so
    that it is the local slope and not a chord to a distant grid point.
    """
    order = np.argsort(leads)
    leads, charges = np.asarray(leads, float)[order], np.asarray(charges, float)[order]
    if len(leads) < 3 or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("too few or unreadable charges to find the lock lead")
    if np.any(np.diff(charges) <= 0):
        raise measure.MeasureError("the charge per cycle does not rise with the phase lead")
    if not charges[0] < 0 < charges[-1]:
        raise measure.MeasureError("the charge per cycle does not cross zero inside the leads")
    above = int(np.argmax(charges > 0))
    chord = (charges[above] - charges[above - 1]) / (leads[above] - leads[above - 1])
    crossing = leads[above - 1] - charges[above - 1] / chord
    distance = np.abs(leads - crossing)
    near = np.nonzero(distance <= span * (1 + 1e-9))[0]
    if len(near) < 3:
        near = np.argsort(distance)[:3]
    slope = float(np.polyfit(leads[near], charges[near], 1)[0])
    return slope, float(crossing)


def lock_lead(time, ref, fb, current, vdd, leads=CHARGE_LEADS, period=CHARGE_PERIOD):
    """Lead at which the charge per cycle of a charge sweep crosses zero, where the loop locks."""
    charges = sweep_charges(time, ref, fb, current, vdd / 2, leads, period)[2]
    return local_slope(np.asarray(leads[1:], float), charges[1:])[1]


def slices_resistance(params, side, ratio):
    """R1 of the slices that the ratio turns on, in parallel, as the model adds them."""
    return 1 / sum(1 / params[f"r1_{side}_slice{k}_ohm"] for k in range(PUMP_SLICES) if ratio >> k & 1)


def pump_charge_params(record, ratio, share, params, vdd):
    """The model's extra charge at each lead of the grid at one ratio and vc, and the figures of the lock point.

    The extra charge is what the pump gives beyond R1 and the pulse widths, with vc as the deck recorded it, and
    the event model adds it to its own pulses. The gain at lock is the sweep's local slope at its lock lead over the
    down current vc/R1 of the deck's vc, which the sampled loop takes (gorset_pkg's pump_lock_a).
    """
    columns = read(record, ["time"] + CHARGE_COLUMNS)
    r1_up, r1_dn = slices_resistance(params, "up", ratio), slices_resistance(params, "dn", ratio)
    charges, models = cycle_charges(columns["time"], columns["v(ref)"], columns["v(fb)"], columns["v(vc)"],
                                    columns["i(vmeter)"], vdd / 2, r1_up, r1_dn, params["pfd_reset_s"], vdd)
    leads = np.asarray(CHARGE_LEADS, float)
    name = charge_name(ratio, share)
    found = {}
    for index, lead in enumerate(CHARGE_GRID):
        found[f"pump_extra_{name}_{index}_c"] = float(np.mean((charges - models)[leads == lead]))

    # The first cycle starts the run and repeats a lead, so the slope is taken over the others.
    slope, crossing = local_slope(leads[1:], charges[1:])
    vc = float(np.mean(columns["v(vc)"]))
    figure(f"pump_vc_{name}_v", vc)
    figure(f"pump_lock_lead_{name}_ps", crossing * 1e12)
    figure(f"pump_lock_slope_{name}_fc_per_ns", slope * 1e15 / 1e9)
    figure(f"pump_lock_over_up_{name}", slope / ((vdd - vc) / r1_up))
    found[f"pump_lock_gain_{name}"] = slope / (vc / r1_dn)
    return found


def lock_current(params, ratio, vc, vdd):
    """The model's small-signal pump current at lock (gorset_pkg's pump_lock_a): the down current of the slices that
    the ratio turns on, times the gain at lock, linear in vc between the sweeps and held beyond them, and linear in
    the ratio between 10 and 20."""
    weight = min(max((ratio - 10) / 10, 0.0), 1.0)

    def gain(table_ratio):
        gains = [params[f"pump_lock_gain_{charge_name(table_ratio, share)}"] for share in CHARGE_SHARES]
        return float(np.interp(vc / vdd, CHARGE_SHARES, gains))

    return vc / slices_resistance(params, "dn", ratio) * (gain(10) + weight * (gain(RATIO) - gain(10)))


def fit_resistance(drive, current):
    """R of current = drive / R by least squares through the origin."""
    drive, current = np.asarray(drive, float), np.asarray(current, float)
    if len(drive) < 2 or len(drive) != len(current):
        raise measure.MeasureError("a resistance fit needs at least two matching points")
    weight = float(np.dot(drive, current))
    if weight <= 0:
        raise measure.MeasureError("the current does not follow the drive")
    return float(np.dot(drive, drive)) / weight


def pump_resistances(vdd, sweep, ratio=RATIO):
    """R1 up and down of each pump slice, and of the whole pump at the ratio as one unit's (times the ratio).

    With vc forced the slices only meet at vc, so their conductances add: the slices that the ratio turns on must
    give the whole pump's within SLICE_AGREEMENT, which catches a sweep taken on the wrong icp bits.
    """
    missing = [name for name in PUMP_COLUMNS if name not in sweep]
    if missing:
        raise measure.MeasureError(f"the pump sweep has no {', '.join(missing)}")
    vc = np.asarray(sweep["v(vforce)"], float)
    params = {}
    for side, drive, sign in (("up", vdd - vc, -1.0), ("dn", vc, 1.0)):
        whole = fit_resistance(drive, sign * np.asarray(sweep[f"i_{side}"], float))
        params[f"r1_{side}_ohm"] = ratio * whole
        conductance = 0.0
        for k in range(PUMP_SLICES):
            resistance = fit_resistance(drive, sign * np.asarray(sweep[f"i_{side}{k}"], float))
            params[f"r1_{side}_slice{k}_ohm"] = resistance
            if ratio >> k & 1:
                conductance += 1 / resistance
        if abs(conductance * whole - 1) > SLICE_AGREEMENT:
            raise measure.MeasureError(f"the {side} slices of N = {ratio} give {conductance * whole:.4f} of the whole "
                                       "pump's conductance")
    return params


def falling_edges(time, voltage, level):
    return measure.rising_edges(time, -np.asarray(voltage), -level)


def reset_overlap(time, up, dn, level, start):
    """Mean time that up and dn are both high over the pulses after start, from the later rise to the earlier fall."""
    edges = {}
    for name, wave in (("up", up), ("dn", dn)):
        rises = measure.rising_edges(time, wave, level)
        falls = falling_edges(time, wave, level)
        rises = rises[rises >= start]
        falls = np.array([falls[falls > rise][0] for rise in rises if np.any(falls > rise)])
        edges[name] = (rises[:len(falls)], falls)
    count = min(len(edges["up"][0]), len(edges["dn"][0]))
    if count < 1:
        raise measure.MeasureError("no up and dn pulse pair after the start")
    (up_rise, up_fall), (dn_rise, dn_fall) = [(rise[:count], fall[:count]) for rise, fall in edges.values()]
    if np.any(np.abs(up_rise - dn_rise) > REF_PERIOD / 4):
        raise measure.MeasureError("up and dn pulses do not pair within a quarter of a reference period")
    return float(np.mean(np.minimum(up_fall, dn_fall) - np.maximum(up_rise, dn_rise)))


def fundamental(time, voltage, frequency, start, stop, harmonics=8):
    """Amplitude of the sinusoid at frequency in the voltage between start and stop.

    The window should hold whole cycles. A least-squares fit of a straight line and the first harmonics keeps the
    slow drift of vc, from the pump's small mismatch, out of the fundamental.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 4 * harmonics:
        raise measure.MeasureError(f"fewer than {4 * harmonics} samples in the ripple window")
    grid = np.linspace(start, stop, 4096)
    samples = np.interp(grid, time, voltage)
    phase = 2 * np.pi * frequency * (grid - start)
    basis = [np.ones_like(grid), (grid - start) / (stop - start)]
    for order in range(1, harmonics + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    weights, *_ = np.linalg.lstsq(np.stack(basis, axis=1), samples, rcond=None)
    return float(math.hypot(weights[2], weights[3]))


# Filter and parked units

PARK_STEP = 0.17
PARK_RATIO = 10
PARK_STOP = 5e-6
BIAS_RESISTANCE = 1e9


def filter_deck(corner, record):
    vdd = corner.vdd
    low, high = 0.45 * vdd, 0.45 * vdd + PARK_STEP
    units = " ".join(f"v(xpark.cb{unit})" for unit in range(10))
    return deck_head(corner, f"filter impedance at N = {RATIO}, parked units at N = {PARK_RATIO}") + f"""
* impedance at vc, with vc held at mid-window through a high resistance
xlpf vc vcap {icp_nodes(RATIO)} {cth_nodes(RATIO)} vdd 0 lpf
vmid mid 0 {0.5 * vdd:.5f}
rmid mid vc {BIAS_RESISTANCE:g}
iac 0 vc dc 0 ac 1

* vc stepped by {PARK_STEP} V with every thermometer unit parked
vstep step_source 0 pwl(0 {low:.5f} 20n {low:.5f} 20.1n {high:.5f})
rstep step_source vc_park 10
xpark vc_park vcap_park {icp_nodes(PARK_RATIO)} {cth_nodes(PARK_RATIO)} vdd 0 lpf

.control
set num_threads=1
ac dec 10 10k 200meg
{record_lines(str(record) + ".ac", ["real(v(vc))", "imag(v(vc))"])}tran 1n {PARK_STOP:g} 0 10n
{record_lines(record, ["v(vcap_park)", units])}.endc
.end
"""


def filter_impedance(frequency, r2, c1, c2, series=0.0):
    s = 2j * np.pi * np.asarray(frequency, float)
    return series + 1 / (s * c2 + 1 / (r2 + 1 / (s * c1)))


def fit_filter(frequency, impedance, tolerance=0.02):
    """R2, C1 and C2 of C2 in parallel with R2 + C1, and a small series resistance, fitted to the impedance.

    The start comes from the lowest frequency, where the filter is C1 + C2 with R2 (C1 / (C1 + C2))^2 in series,
    and from the highest, where it is mostly C2. A Gauss-Newton fit on the logarithm of the impedance then refines
    all four, and the fit must match every point within tolerance. The series part (switches and plates) is kept
    out of R2, since it only shows near the top of the sweep.
    """
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if len(frequency) < 5 or len(frequency) != len(impedance) or not np.all(np.isfinite(impedance)):
        raise measure.MeasureError("the filter fit needs at least five finite impedance points")
    order = np.argsort(frequency)
    frequency, impedance = frequency[order], impedance[order]
    omega = 2 * np.pi * frequency
    total = (1 / impedance[0]).imag / omega[0]
    c2 = (1 / impedance[-1]).imag / omega[-1]
    c1 = total - c2
    if min(total, c2, c1, impedance[0].real) <= 0:
        raise measure.MeasureError("the impedance does not look like C2 beside R2 and C1")
    guess = np.array([math.log(impedance[0].real * (total / c1) ** 2), math.log(c1), math.log(c2), 0.0])
    scale = np.array([1.0, 1.0, 1.0, impedance[0].real])

    def model(values):
        return filter_impedance(frequency, *np.exp(values[:3]), values[3] * scale[3])

    def residual(values):
        error = np.log(model(values) / impedance)
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        base = residual(guess)
        jacobian = np.stack([(residual(guess + 1e-7 * np.eye(4)[k]) - base) / 1e-7 for k in range(4)], axis=1)
        step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        guess = guess + np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-10:
            break
    misfit = float(np.max(np.abs(model(guess) / impedance - 1)))
    if misfit > tolerance:
        raise measure.MeasureError(f"the filter model misses the impedance by {100 * misfit:.1f} %")
    r2, c1, c2 = np.exp(guess[:3])
    return float(r2), float(c1), float(c2), float(guess[3] * scale[3])


# Filter legs

FILTER_LEGS = 5
LEG_AGREEMENT = 0.01
LEG_BAND = (4e6, 10e6)
# icp of each leg sweep: every leg off, each leg alone, then the legs of the ratio together
LEG_CODES = [("off", 0)] + [(f"leg{k}", 1 << k) for k in range(FILTER_LEGS)] + [("whole", RATIO)]
LEG_COLUMNS = ["frequency"] + [f"y{part}_{name}" for name, _ in LEG_CODES for part in ("re", "im")]


def legs_deck(corner, record):
    """One filter with vcap held at mid-window and vc driven from a source, with every leg off and each leg alone.

    With vcap held, each leg is a branch of its own from vc to ground, so the admittance at vc is that of every leg
    off plus, for each leg on, its change from off to on. The sweeps share one filter instance and change its icp
    inputs between them, as the pump's gain deck does. Each analysis writes its own record as soon as it has run,
    so that no record depends on how ngspice numbers its plots.
    """
    vdd = corner.vdd
    middle = 0.5 * vdd
    steps = []
    for name, icp in LEG_CODES:
        steps += [f"alter vicp{bit} dc = {vdd if icp >> bit & 1 else 0}" for bit in range(FILTER_LEGS)]
        steps.append(f"ac dec 20 {LEG_BAND[0]:g} {LEG_BAND[1]:g}")
        steps.append(record_lines(f"{record}.{name}", ["real(i(vleg))", "imag(i(vleg))"]).rstrip())
    inputs = "".join(f"vicp{bit} icp{bit} 0 0\n" for bit in range(FILTER_LEGS))
    icp = " ".join(f"icp{bit}" for bit in range(FILTER_LEGS - 1, -1, -1))
    return deck_head(corner, "filter legs, each alone, with vcap held") + f"""
vleg vc 0 dc {middle:.5f} ac 1
vhold vcap 0 {middle:.5f}
{inputs}xlpf vc vcap {icp} {cth_nodes(RATIO)} vdd 0 lpf

.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def read_legs(record):
    """The records of legs_deck as one admittance table with a column for each leg code.

    The source's current flows out of vc, so the admittance is its negative.
    """
    admittance = {}
    for name, _ in LEG_CODES:
        columns = read(f"{record}.{name}", ["frequency", "real(i(vleg))", "imag(i(vleg))"])
        if "frequency" in admittance and not np.array_equal(admittance["frequency"], columns["frequency"]):
            raise measure.MeasureError(f"the {name} record has frequencies of its own")
        admittance["frequency"] = columns["frequency"]
        admittance[f"yre_{name}"] = -np.asarray(columns["real(i(vleg))"], float)
        admittance[f"yim_{name}"] = -np.asarray(columns["imag(i(vleg))"], float)
    return admittance


def sweep_parts(admittance, name):
    """Mean conductance and capacitance at vc across the band of one sweep of the leg deck."""
    missing = [column for column in LEG_COLUMNS if column not in admittance]
    if missing:
        raise measure.MeasureError(f"the leg sweeps have no {', '.join(missing)}")
    omega = 2 * np.pi * np.asarray(admittance["frequency"], float)
    if len(omega) < 3 or np.any(omega <= 0):
        raise measure.MeasureError("the leg sweeps hold too few frequencies")
    conductance = np.asarray(admittance[f"yre_{name}"], float)
    susceptance = np.asarray(admittance[f"yim_{name}"], float)
    if len(conductance) != len(omega) or len(susceptance) != len(omega):
        raise measure.MeasureError(f"the {name} sweep does not match the frequencies")
    return float(np.mean(conductance)), float(np.mean(susceptance / omega))


def whole_filter(admittance):
    """R2 and C2 of the whole filter at the ratio, every leg that it turns on together, from the same deck."""
    conductance, capacitance = sweep_parts(admittance, "whole")
    if not (conductance > 0 and capacitance > 0):
        raise measure.MeasureError(f"the whole filter shows {conductance:.3g} S and {capacitance:.3g} F")
    return 1 / conductance, capacitance


def leg_values(admittance):
    """R2 and C2 of each leg, and of the filter with every leg off, from the admittance at vc across the band.

    A leg's R2 is the inverse of its mean added conductance and its C2 its mean added capacitance, each against the
    filter with every leg off. The model sums the legs that N turns on with the values of every leg off, and so
    gives the filter's own admittance at vc across the band at every N. In that band the off legs' parked C2
    plates still conduct (about 4 uS at tt), and an impedance fit counts that in R2, which is why R2 is not taken
    from a DC sweep.
    """
    def mean_parts(name):
        return sweep_parts(admittance, name)

    idle_conductance, idle_capacitance = mean_parts("off")
    if not (idle_conductance > 0 and idle_capacitance > 0):
        raise measure.MeasureError(f"the filter with every leg off shows {idle_conductance:.3g} S and "
                                   f"{idle_capacitance:.3g} F")
    params = {"r2_legs_off_ohm": 1 / idle_conductance, "c2_legs_off_f": idle_capacitance}
    for k in range(FILTER_LEGS):
        conductance, capacitance = (value - idle for value, idle in
                                    zip(mean_parts(f"leg{k}"), (idle_conductance, idle_capacitance)))
        if not (conductance > 0 and capacitance > 0):
            raise measure.MeasureError(f"filter leg {k} adds {conductance:.3g} S and {capacitance:.3g} F, not a "
                                       "resistor and a capacitor")
        params[f"r2_leg{k}_ohm"] = 1 / conductance
        params[f"c2_leg{k}_f"] = capacitance
    if not all(np.isfinite(list(params.values()))):
        raise measure.MeasureError("a filter leg value is not a number")
    return params


def legs_filter(params, ratio):
    """R2 and C2 of the legs that icp = ratio turns on, as the model sums them."""
    if not 0 < ratio < 1 << FILTER_LEGS:
        raise measure.MeasureError(f"no filter leg is on at icp = {ratio}")
    conductance = 1 / params["r2_legs_off_ohm"] + sum(1 / params[f"r2_leg{k}_ohm"] for k in range(FILTER_LEGS)
                                                      if ratio >> k & 1)
    capacitance = params["c2_legs_off_f"] + sum(params[f"c2_leg{k}_f"] for k in range(FILTER_LEGS)
                                                if ratio >> k & 1)
    return 1 / conductance, capacitance


def check_legs(params, r2, c2, ratio=RATIO, agreement=LEG_AGREEMENT):
    """The legs of the ratio must give the whole filter's R2 and C2 at that ratio within agreement."""
    legs_r2, legs_c2 = legs_filter(params, ratio)
    for name, summed, whole in (("R2", legs_r2, r2), ("C2", legs_c2, c2)):
        if not abs(summed / whole - 1) <= agreement:
            raise measure.MeasureError(f"the legs of N = {ratio} give {name} = {summed:.4g}, "
                                       f"{100 * (summed / whole - 1):+.2f} % from the whole filter's {whole:.4g}")
    return legs_r2, legs_c2


def park_time_constant(time, vcap, bottom):
    """Time constant of a parked unit, whose stored voltage vcap - bottom moves at bottom / tau.

    The unit's bottom plate goes to vss through its resistor, so the current through the resistor is the current
    that charges the unit, and tau is the integral of the bottom-plate voltage over the change of stored voltage.
    """
    time, vcap, bottom = (np.asarray(array, float) for array in (time, vcap, bottom))
    stored = vcap - bottom
    change = stored[-1] - stored[0]
    if abs(change) < 1e-3:
        raise measure.MeasureError("the parked unit's stored voltage hardly changed")
    tau = float(np.trapezoid(bottom, time)) / change
    if tau <= 0:
        raise measure.MeasureError("the parked unit charged away from vcap")
    return tau


# Hold path, ladder taps and comparators

HOLD_SPAN = 0.05
CMP_SPAN = 6e-3
CMP_CYCLES = 60
CMP_START = 2


# The comparator's input RC lags the ramp by about 1 mV, so decisions are judged on its gate nodes.
GATES = ["v(xhigh.gp)", "v(xhigh.gn)", "v(xlow.gp)", "v(xlow.gn)"]
TAPS = ["v(vh)", "v(vl)", "v(vmid)", "v(vsh)", "v(vsl)"]
HOLD_COLUMNS = ["v(vforce)", "i(vmeter)"] + TAPS
DECISION_COLUMNS = ["v(ref)", "v(qhigh)", "v(qlow)"] + GATES


def window_deck(corner, record):
    """The ladder with hold on and vc forced around vmid, and two comparators whose input ramps through a tap."""
    vdd = corner.vdd
    first = CMP_START * REF_PERIOD
    end = first + CMP_CYCLES * REF_PERIOD
    stop = end + REF_PERIOD
    return deck_head(corner, "hold path, ladder taps and comparator offset") + f"""
vhold hold 0 {vdd}
vforce vforce 0 {0.5 * vdd:.5f}
vmeter vforce vc 0
xwin vh vl vmid vsh vsl hold vc vdd 0 vwin

* ref behind a kit inverter, falling at 10 ns + k * 20 ns
vrefb refb 0 pulse(0 {vdd} 10n 80p 80p {REF_PERIOD / 2 - 80e-12:.6g} {REF_PERIOD:.6g})
xrp ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcap rises through vh on the high comparator and falls through vl on the low one,
* {2 * CMP_SPAN * 1e3:g} mV in {CMP_CYCLES} cycles
bup up_source 0 v = v(vh) + {-CMP_SPAN:g} + {2 * CMP_SPAN:g} * max(0, min(1, (time - {first:g}) / {end - first:g}))
rup up_source vcap_high 1k
bdown down_source 0 v = v(vl) + {CMP_SPAN:g} - {2 * CMP_SPAN:g} * max(0, min(1, (time - {first:g}) / {end - first:g}))
rdown down_source vcap_low 1k
xhigh ref vcap_high vh qhigh qhighb vdd 0 cmp
xlow ref vl vcap_low qlow qlowb vdd 0 cmp
xl1p l1 qhigh vdd vdd {INVERTER_P}
xl1n l1 qhigh 0 0 {INVERTER_N}
xl2p l2 qlow vdd vdd {INVERTER_P}
xl2n l2 qlow 0 0 {INVERTER_N}

{kept(*HOLD_COLUMNS, *DECISION_COLUMNS)}.control
set num_threads=1
dc vforce {(0.5 - HOLD_SPAN) * vdd:.5f} {(0.5 + HOLD_SPAN) * vdd:.5f} {HOLD_SPAN * vdd / 2:.5f}
{record_lines(str(record) + ".dc", HOLD_COLUMNS)}tran 20p {stop:.6g} 0 0.2n
{record_lines(record, DECISION_COLUMNS)}.endc
.end
"""


def decision_offset(time, clock, difference, q, level, period=REF_PERIOD):
    """Input difference at which a comparator's decisions turn from low to high, and the decisions that disagree.

    Decisions are taken at each falling clock edge, from the difference just before the edge, and read from q 0.4
    of a period later. The trip point is the threshold that the fewest decisions contradict (in the middle of the
    best run of thresholds), so an isolated wrong decision far from the trip point does not move it.
    """
    falls = falling_edges(time, clock, level)
    falls = falls[(falls - 0.3e-9 >= time[0]) & (falls + 0.4 * period <= time[-1])]
    if len(falls) < 3:
        raise measure.MeasureError("fewer than three comparator decisions")
    values = np.interp(falls - 0.3e-9, time, difference)
    high = np.interp(falls + 0.4 * period, time, q) > level
    if np.all(high) or not np.any(high):
        raise measure.MeasureError("the comparator's decisions never changed over the ramp")
    order = np.argsort(values)
    values, high = values[order], high[order]
    # a threshold below sorted value k: highs among the first k and lows from k on are wrong
    wrong = np.array([np.sum(high[:k]) + np.sum(~high[k:]) for k in range(len(values) + 1)])
    best = np.nonzero(wrong == wrong.min())[0]
    if best[0] == 0 or best[-1] == len(values):
        raise measure.MeasureError("the comparator's best threshold lies at the end of the ramp")
    thresholds = (values[best - 1] + values[best]) / 2
    return float(np.mean(thresholds[[0, -1]])), int(wrong.min())


def larger(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


# Lock window

SLIP_WIDTHS = tuple(2.5e-9 + 50e-12 * k for k in range(37))
SLIP_LOCKED = 12
SLIP_SAMPLE = 9.9e-9
SLIP_OVERLAP = 0.2e-9


def instance(corner, cell, nodes):
    """An instance line of cell with its ports, in the netlist's order, wired to nodes by port name."""
    text = pathlib.Path(corner.netlist).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not found:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    ports = [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SimulationError(f"{cell} has ports {', '.join(missing)} that the deck does not drive")
    return f"x{cell} {' '.join(nodes[port] for port in ports)} {cell}"


def lockwin_deck(corner, polarity, record, widths=SLIP_WIDTHS):
    """Pulses of growing width on up or dn, timed against ref as the PFD makes them, after locked cycles.

    An up pulse from a late fb starts at ref's rising edge, and a dn pulse from an early fb ends SLIP_OVERLAP
    after it, where the reset-width pulse on the other line ends too. clr rises 0.3 ns after ref falls, where
    the logic has sampled slip, and falls 0.3 ns after the next rising edge.
    """
    vdd = corner.vdd
    pulsed, quiet = ("up", "dn") if polarity == "up" else ("dn", "up")
    main, other = [f"0 {vdd}"], [f"0 {vdd}"]
    for index, width in enumerate([SLIP_OVERLAP] * SLIP_LOCKED + list(widths)):
        edge = (index + 1) * REF_PERIOD
        if polarity == "up":
            spans = (edge, edge + width), (edge + width - SLIP_OVERLAP, edge + width)
        else:
            spans = (edge + SLIP_OVERLAP - width, edge + SLIP_OVERLAP), (edge, edge + SLIP_OVERLAP)
        for points, (begin, finish) in zip((main, other), spans):
            points.append(f"{begin:.6g} {vdd} {begin + 50e-12:.6g} 0 {finish:.6g} 0 {finish + 50e-12:.6g} {vdd}")
    stop = (SLIP_LOCKED + len(widths) + 1) * REF_PERIOD + SLIP_SAMPLE + 1e-9
    # the ramp's hold is read from the up deck alone
    vectors = [f"v({pulsed})", "v(slip)"] + (["v(xlockwin.rst)"] if polarity == "up" else [])
    ports = {"ref": "ref", "up": "up", "dn": "dn", "clr": "clr", "slip": "slip", "ibias": "ibn", "vdd": "vdd",
             "vss": "0"}
    return deck_head(corner, f"lock window threshold on {pulsed}") + f"""
ven en 0 {vdd}
xbias en ibn ibp vdd 0 bias
xvtoiload ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref behind two kit inverters, rising every {REF_PERIOD * 1e9:g} ns
vrefb refb0 0 pulse(0 {vdd} {REF_PERIOD:.6g} 100p 100p {REF_PERIOD / 2 - 100e-12:.6g} {REF_PERIOD:.6g})
xr1p refb refb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr1n refb refb0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2p ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr2n ref refb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PFD-like pulses behind kit inverters, {SLIP_LOCKED} locked cycles first for the lock window's own settling
v{pulsed}b {pulsed}b 0 pwl({" ".join(main)})
v{quiet}b {quiet}b 0 pwl({" ".join(other)})
xup_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_n up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clr from the logic
vclrb clrb 0 pulse({vdd} 0 {1.5 * REF_PERIOD + 0.3e-9:.6g} 80p 80p {REF_PERIOD / 2 - 0.1e-9:.6g} {REF_PERIOD:.6g})
xcp clr clrb vdd vdd {INVERTER_P}
xcn clr clrb 0 0 {INVERTER_N}

{instance(corner, "lockwin", ports)}
xsp slip_load slip vdd vdd {INVERTER_P}
xsn slip_load slip 0 0 {INVERTER_N}

{kept(*vectors)}.control
set num_threads=1
tran 5p {stop:.6g} 0 0.1n
{record_lines(record, vectors)}.endc
.end
"""


def pulse_threshold(time, pulse, slip, level, start, period=REF_PERIOD, sample=SLIP_SAMPLE):
    """Shortest pulse that sets slip, from the pulses after start in a record whose widths grow cycle by cycle.

    Each pulse is judged by slip sampled at sample after the start of the reference cycle in which it ends. Every
    wider pulse must set slip and every narrower one must not. The threshold lies between the widest pulse that
    left slip clear and the narrowest that set it, and the middle of the two is returned. The latch powers up in
    either state, so start should follow the first clear.
    """
    rises = measure.rising_edges(time, pulse, level)
    rises = rises[rises >= start]
    falls = falling_edges(time, pulse, level)
    widths, flags = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        # A dn pulse from an early fb starts in the cycle before, so the cycle is the one in which it ends.
        moment = math.floor(later[0] / period) * period + sample
        if moment > time[-1]:
            continue
        widths.append(later[0] - rise)
        flags.append(np.interp(moment, time, slip) > level)
    widths, flags = np.array(widths), np.array(flags)
    if not np.any(flags):
        raise measure.MeasureError(f"no pulse up to {widths.max() if len(widths) else 0:.3g} s set slip")
    order = np.argsort(widths, kind="stable")
    widths, flags = widths[order], flags[order]
    first = int(np.argmax(flags))
    if not np.all(flags[first:]):
        raise measure.MeasureError("a pulse wider than the threshold left slip clear")
    if first == 0:
        raise measure.MeasureError("the narrowest pulse already set slip")
    return float(widths[first - 1] + widths[first]) / 2


def ramp_hold(time, pulse, reset, level, start):
    """Mean delay from the end of each pulse after start to the rise of the lock window's ramp reset.

    Every pulse must be followed by a reset before the next pulse starts, or the ramp would carry over and the
    delay means nothing.
    """
    rises = measure.rising_edges(time, pulse, level)
    falls = falling_edges(time, pulse, level)
    resets = measure.rising_edges(time, reset, level)
    falls = falls[falls >= start]
    delays = []
    for fall in falls:
        following = resets[resets > fall]
        if len(following) == 0:
            continue
        next_rise = rises[rises > fall]
        if len(next_rise) and next_rise[0] < following[0]:
            raise measure.MeasureError(f"the pulse after {fall:.4g} s started before the ramp was reset")
        delays.append(following[0] - fall)
    if len(delays) < 3:
        raise measure.MeasureError(f"only {len(delays)} pulses were followed by a ramp reset")
    return float(np.mean(delays))


# Divider

DIVIDER_PERIODS = (1.0e-9, 1.25e-9)
DIVIDER_CYCLES = (45, 44)


def divider_edges():
    """Rising input edges, DIVIDER_CYCLES of each of DIVIDER_PERIODS in turn, and the time at which each run begins.

    Each run is long enough for one divide cycle to load the counters and two more to follow.
    """
    edges, starts = [], []
    time = 1e-9
    for period, cycles in zip(DIVIDER_PERIODS, DIVIDER_CYCLES):
        starts.append(time)
        edges += list(time + period * np.arange(cycles))
        time += period * cycles
    return edges, starts, time


def divider_deck(corner, record):
    vdd = corner.vdd
    edges, _, stop = divider_edges()
    points = []
    periods = [period for period, cycles in zip(DIVIDER_PERIODS, DIVIDER_CYCLES) for _ in range(cycles)]
    for start, period in zip(edges, periods):
        points += [(start, 0.0), (start + 60e-12, vdd), (start + period / 2, vdd), (start + period / 2 + 60e-12, 0.0)]
    wave = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in [(0.0, 0.0)] + points)
    return deck_head(corner, f"divider delay at N = {RATIO}") + f"""
* the oscillator's edges through a kit inverter into the buffer, then prescaler and counters
vclk clk_source 0 pwl({wave})
xd1 ring_outb clk_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ring_outb clk_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 ring_out ring_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 ring_out ring_outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf ring_out clk_out tap vdd 0 clkbuf
cload clk_out 0 100f
xpresc tap mc presc_out vdd 0 presc
xcount presc_out {ratio_nodes(RATIO)} mc fb vdd 0 counters
xfp fb_load fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfn fb_load fb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cfb fb 0 4f

{kept("v(clk_out)", "v(fb)")}.control
set num_threads=1
tran 25p {stop:.6g} 0 25p
{record_lines(record, ["v(clk_out)", "v(fb)"])}.endc
.end
"""


def divider_delay(runs, ratio=RATIO, limit=4e-9, agreement=30e-12):
    """Delay to the rise of fb from the output edge that launches it, and whether that edge rises or falls.

    runs holds (period, rising output edges, falling output edges, fb edges) for runs at different output periods.
    Within one run the delay is known only modulo the period, so the delay is the one candidate under limit that
    every run agrees on, taken from rising or from falling edges, whichever agrees.
    """
    results = []
    for kind in (1, 2):
        candidates = []
        for run in runs:
            period, out_edges, fb_edges = run[0], np.asarray(run[kind]), np.asarray(run[3])
            if len(fb_edges) < 1 or len(out_edges) < ratio:
                raise measure.MeasureError(f"the run at {period:.4g} s has too few output or fb edges")
            residues = []
            for edge in fb_edges:
                before = out_edges[out_edges <= edge]
                if len(before) == 0:
                    raise measure.MeasureError("an fb edge comes before any output edge")
                residues.append(edge - before[-1])
            options = float(np.median(residues)) + period * np.arange(int(limit / period) + 1)
            candidates.append(options[options < limit])
        for value in candidates[0]:
            picks = [options[np.argmin(np.abs(options - value))] for options in candidates[1:] if len(options)]
            if len(picks) < len(candidates) - 1:
                continue
            gap = max([abs(pick - value) for pick in picks], default=0.0)
            results.append((gap, float(np.mean([value] + picks)), "rising" if kind == 1 else "falling"))
    if not results or min(results)[0] > agreement:
        raise measure.MeasureError(f"the runs agree on no divider delay under {limit:g} s")
    _, delay, kind = min(results)
    return delay, kind


# Oscillator table, gain and spur

def node_slopes(points, values):
    """Slopes at the nodes of the model's monotone cubic through the values (gorset_pkg's node_slope).

    An inner node takes the three-point slope, limited to three times the smaller of its two chords, which keeps
    the cubic monotone, and zero where the chords change sign. An end node takes its own chord.
    """
    points, values = np.asarray(points, float), np.asarray(values, float)
    if len(points) < 2 or len(points) != len(values) or np.any(np.diff(points) <= 0):
        raise measure.MeasureError("a cubic needs two or more rising points with a value each")
    chords = np.diff(values) / np.diff(points)
    slopes = np.empty(len(points))
    slopes[0], slopes[-1] = chords[0], chords[-1]
    for index in range(1, len(points) - 1):
        below, above = chords[index - 1], chords[index]
        if below * above <= 0.0:
            slopes[index] = 0.0
            continue
        slope = ((points[index + 1] - points[index]) * below + (points[index] - points[index - 1]) * above) \
            / (points[index + 1] - points[index - 1])
        limit = 3.0 * min(abs(below), abs(above))
        slopes[index] = slope if abs(slope) <= limit else math.copysign(limit, slope)
    return slopes


def cubic(points, values, at):
    """Value and slope at a point of the model's cubic through the values (gorset_pkg's cubic).

    Outside the points the value is held at the end one, with zero slope, as the model holds vc at its table's ends.
    """
    points, values = np.asarray(points, float), np.asarray(values, float)
    slopes = node_slopes(points, values)
    if at < points[0]:
        return float(values[0]), 0.0
    if at > points[-1]:
        return float(values[-1]), 0.0
    # the segment below a point that lies on a node, as the model brackets
    index = int(np.clip(np.searchsorted(points, at, side="left") - 1, 0, len(points) - 2))
    return segment(points[index], points[index + 1], values[index], values[index + 1], slopes[index],
                   slopes[index + 1], at)


def segment(low, high, value_low, value_high, slope_low, slope_high, at):
    width = high - low
    chord = (value_high - value_low) / width
    fraction = (at - low) / width
    square = 3.0 * chord - 2.0 * slope_low - slope_high
    third = slope_low + slope_high - 2.0 * chord
    value = value_low + width * fraction * (slope_low + fraction * (square + fraction * third))
    slope = slope_low + fraction * (2.0 * square + 3.0 * fraction * third)
    return float(value), float(slope)


def table_column(codes, grid, code):
    """The table's frequencies at every vc point for a code, linear in the code between table codes."""
    index = int(np.clip(np.searchsorted(codes, code, side="left") - 1, 0, len(codes) - 2))
    share = (code - codes[index]) / (codes[index + 1] - codes[index])
    return grid[index] + share * (grid[index + 1] - grid[index])


def table_point(codes, shares, grid, code, share):
    """The table's frequency and its slope per unit of vc share at a code, as the model reads its table."""
    codes, grid = np.asarray(codes, float), np.asarray(grid, float)
    return cubic(shares, table_column(codes, grid, code), share)


def table_gain(codes, shares, grid, vdd, target=TARGET, share=0.5):
    """Oscillator gain in Hz/V at the target frequency with vc at share of vdd, from the table.

    grid[i, j] is the frequency at codes[i] and shares[j]. The code is the fractional one that gives the target at
    share, and the gain is the model's slope there.
    """
    codes, shares, grid = np.asarray(codes, float), np.asarray(shares, float), np.asarray(grid, float)
    column = np.array([table_point(codes, shares, grid, code, share)[0] for code in codes])
    if not column.min() <= target <= column.max():
        raise measure.MeasureError(f"the table does not reach {target:g} Hz at {share:g} vdd")
    if np.any(np.diff(column) >= 0):
        raise measure.MeasureError("the table's frequency does not fall with the code")
    code = float(np.interp(target, column[::-1], codes[::-1]))
    return table_point(codes, shares, grid, code, share)[1] / vdd


# Kv against the ring at the deciding cases

SLOPE_SPAN = 0.02
# A point settles within 25 ns of the step in vc at ss, to 2e-5 of its frequency, so the second half of this
# dwell gives the slope over 0.04 VDD to about 0.2 %.
SLOPE_DWELL = 60e-9
SLOPE_KINDS = ("crossover", "bandwidth")


def slope_schedule(cases, vdd, span=SLOPE_SPAN):
    """The points of the slope deck, each case's code at its vc less and plus span of vdd, and the schedule indices
    of each case's pair as {kind: (low, high)}.

    cases are {kind: (ratio, code, vc)}. A case runs down from its upper point where the one before ran up, so vc
    moves by the shorter way.
    """
    if not cases:
        raise measure.MeasureError("no case to take the ring's slope at")
    points, pairs = [], {}
    for kind, (_, code, vc) in cases.items():
        if not (math.isfinite(vc) and span < vc / vdd < 1 - span):
            raise measure.MeasureError(f"the {kind} case's vc of {vc} V leaves no room for points either side")
        low, high = (vc / vdd - span, code), (vc / vdd + span, code)
        order = [low, high] if len(pairs) % 2 == 0 else [high, low]
        pairs[kind] = (len(points) + order.index(low), len(points) + order.index(high))
        points += order
    schedule, stop = point_schedule(points, dwell=lambda code: SLOPE_DWELL)
    return schedule, stop, pairs


def slope_deck(corner, temperature, record, schedule, stop):
    return schedule_deck(corner, f"oscillator slope at the deciding cases at {temperature:g} C", temperature, record,
                         schedule, stop)


def ring_slopes(time, voltage, vdd, schedule, pairs):
    """Kv in Hz/V of the ring at each case, from the frequencies of its two points; a ring that stalls at a point
    or does not speed up from the lower point to the upper fails."""
    frequencies = point_frequencies(time, voltage, vdd / 2, [(start, end) for _, _, start, end in schedule])
    slopes = {}
    for kind, (low, high) in pairs.items():
        (share_low, code_low, _, _), (share_high, code_high, _, _) = schedule[low], schedule[high]
        if code_low != code_high or not share_high > share_low:
            raise measure.MeasureError(f"the {kind} case's points are not one code at two rising vc")
        slope = (frequencies[high] - frequencies[low]) / ((share_high - share_low) * vdd)
        if not slope > 0:
            raise measure.MeasureError(f"the ring does not speed up with vc at the {kind} case: {frequencies[low]:.6g} "
                                       f"Hz at {share_low:.4f} vdd, {frequencies[high]:.6g} Hz at {share_high:.4f} vdd")
        slopes[kind] = float(slope)
    return slopes


def kv_errors(model, ring):
    """|model - ring| / ring in % at each case, and the case of the largest; a case missing from the model, or a
    slope that is not a number or not positive on the ring, fails."""
    if not ring:
        raise measure.MeasureError("no ring slope to compare")
    errors = {}
    for kind, kv_ring in ring.items():
        if kind not in model:
            raise measure.MeasureError(f"the model gave no Kv at the {kind} case")
        if not (math.isfinite(kv_ring) and kv_ring > 0 and math.isfinite(model[kind])):
            raise measure.MeasureError(f"the {kind} case's Kv is {model[kind]} Hz/V in the model and {kv_ring} Hz/V "
                                       "on the ring")
        errors[kind] = 100 * abs(model[kind] - kv_ring) / kv_ring
    worst = max(errors, key=lambda kind: errors[kind])
    return errors, worst


def kv_agreement(corner, temperature, cases, model_slope, kinds=SLOPE_KINDS):
    """The model's Kv against the ring's slope from points SLOPE_SPAN of vdd either side, at each deciding case of
    the bandwidth rows, printed case by case and as kv_error_pct, the largest difference.

    model_slope(code, vc) is the model's own Kv. The ring runs at the corner's temperature in the table's deck.
    """
    missing = [kind for kind in kinds if kind not in cases]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} case to check Kv at")
    chosen = {kind: cases[kind] for kind in kinds}
    record = corner.folder / "fit_slope.txt"
    schedule, stop, pairs = slope_schedule(chosen, corner.vdd)
    seconds = spice.run_together(corner, {"fit_slope": slope_deck(corner, temperature, record, schedule, stop)})
    figure("cpu_fit_slope_s", seconds["fit_slope"])
    columns = read(record, ["time", "v(clk_out)"])
    ring = ring_slopes(columns["time"], columns["v(clk_out)"], corner.vdd, schedule, pairs)
    model = {kind: model_slope(code, vc) for kind, (_, code, vc) in chosen.items()}
    errors, worst = kv_errors(model, ring)
    for kind, (ratio, code, vc) in chosen.items():
        figure(f"kv_{kind}_ratio", ratio)
        figure(f"kv_{kind}_code", code)
        figure(f"kv_{kind}_vc_share", vc / corner.vdd)
        figure(f"kv_ring_{kind}_mhz_per_v", ring[kind] / 1e6)
        figure(f"kv_model_{kind}_mhz_per_v", model[kind] / 1e6)
        figure(f"kv_error_{kind}_pct", errors[kind])
    figure("kv_error_pct", errors[worst])
    return errors[worst], worst


def spur_dbc(kv, ripple, fref=1 / REF_PERIOD):
    """Reference sideband against the carrier for a sinusoidal vc ripple of amplitude ripple at fref.

    The ripple frequency-modulates the oscillator with a peak deviation kv * ripple, so the index is
    kv * ripple / fref, and in the narrow-band limit each first sideband is half the index.
    """
    if kv <= 0 or ripple <= 0:
        raise measure.MeasureError(f"the spur needs a positive gain and ripple, not {kv:g} Hz/V and {ripple:g} V")
    return 20 * math.log10(kv * ripple / (2 * fref))


# Parameter file

def write_params(path, scalars, table, title):
    """Scalars as 'name value' and the oscillator table as 'osc temp code vc freq', one item a line."""
    lines = [f"# {title}"]
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not a finite number")
        lines.append(f"{name} {value:.9g}")
    if not table:
        raise SimulationError("the oscillator table is empty")
    lines.append("# osc temp_c code vc_v freq_hz")
    for temperature, code, vc, frequency in table:
        if not (math.isfinite(frequency) and frequency > 0):
            raise SimulationError(f"the oscillator frequency at {temperature:g} C, code {code}, vc {vc:g} V "
                                  f"is {frequency}")
        lines.append(f"osc {temperature:g} {code:d} {vc:.6g} {frequency:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def check(name, value, low, high):
    """A fitted value outside the range that the design allows means a failed block or a broken fit."""
    if not (math.isfinite(value) and low <= value <= high):
        raise SimulationError(f"{name} = {value:.4g} is outside the plausible range {low:.4g} to {high:.4g}")
    return value


# The whole characterisation

def run_decks(corner, decks, then=None):
    """Run decks at most PARALLEL at a time, longest first as given, and fail if any fails. then, if given, is
    called once the decks have run and returns further decks, which run the same way.

    Prints the CPU that the decks spent, and returns the CPU seconds of each.
    """
    seconds = {}

    def run_batch(batch):
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {name: pool.submit(spice.run_together, corner, {name: text}) for name, text in batch.items()}
            seconds.update({name: future.result()[name] for name, future in futures.items()})

    run_batch(decks)
    if then is not None:
        run_batch(then())
    figure("fit_cpu_s", sum(seconds.values()))
    for name, value in seconds.items():
        figure(f"cpu_{name}_s", value)
    return seconds


def characterise(corner, every_temperature=True):
    """Fit the model at the corner. The oscillator table takes the other temperatures too only when asked, since
    only the temperature ramp reads them and they are half the characterisation's CPU."""
    vdd = corner.vdd
    folder = corner.folder
    temperature = float(os.environ["SIGNOFF_TEMP"])
    others = [other for other in TABLE_TEMPERATURES if other != temperature] if every_temperature else []
    temperatures = [temperature] + others
    names = ("gain", "ripple", "filter", "legs", "window", "slip_up", "slip_dn", "divider")
    records = {name: folder / f"fit_{name}.txt" for name in names}
    decks = {f"fit_osc{index}": oscillator_deck(corner, other, folder / f"fit_osc{index}.txt")
             for index, other in enumerate(temperatures)}
    decks.update({
        "fit_slip_up": lockwin_deck(corner, "up", records["slip_up"]),
        "fit_slip_dn": lockwin_deck(corner, "dn", records["slip_dn"]),
        "fit_divider": divider_deck(corner, records["divider"]),
        "fit_gain": gain_deck(corner, records["gain"]),
        "fit_window": window_deck(corner, records["window"]),
        "fit_filter": filter_deck(corner, records["filter"]),
        "fit_legs": legs_deck(corner, records["legs"]),
    })
    charges = {(ratio, share): folder / f"fit_charge_{charge_name(ratio, share)}.txt"
               for ratio in CHARGE_RATIOS for share in CHARGE_SHARES}
    decks.update({path.stem: charge_deck(corner, path, ratio, share) for (ratio, share), path in charges.items()})
    # The ripple and the deposits are taken at the phase lead where the pump locks, which the charge sweep gives.
    def ripple():
        sweep = read(charges[(RATIO, 0.5)], ["time"] + CHARGE_COLUMNS)
        lead = lock_lead(sweep["time"], sweep["v(ref)"], sweep["v(fb)"], sweep["i(vmeter)"], vdd)
        figure("ripple_lead_ps", lead * 1e12)
        return {"fit_ripple": ripple_deck(corner, records["ripple"], lead)}

    run_decks(corner, decks, then=ripple)
    half = vdd / 2
    params = {"vdd": vdd, "temp": temperature}

    # pump gains at N = 20 and of each slice
    params.update(pump_resistances(vdd, read(records["gain"], PUMP_COLUMNS)))

    # PFD overlap and ripple in lock, and the charge that the deposits put on vc
    locked = read(records["ripple"], ["time", "v(up)", "v(dn)", "v(vc)", "i(vdeposit)"])
    first, last = (2e-9 + cycles * REF_PERIOD for cycles in RIPPLE_CYCLES)
    params["pfd_reset_s"] = reset_overlap(locked["time"], locked["v(up)"], locked["v(dn)"], half, first)
    params["ripple_v"] = fundamental(locked["time"], locked["v(vc)"], 1 / REF_PERIOD, first, last)
    params["set_charge_c"], params["set200_charge_c"] = deposit_charges(locked["time"], locked["i(vdeposit)"])

    # charge per cycle with the PFD driving the pump, against what R1 and the reset overlap give
    for (ratio, share), path in charges.items():
        params.update(pump_charge_params(path, ratio, share, params, vdd))

    # filter impedance at N = 20
    ac = read(str(records["filter"]) + ".ac", ["frequency", "real(v(vc))", "imag(v(vc))"])
    impedance = ac["real(v(vc))"] + 1j * ac["imag(v(vc))"]
    impedance = 1 / (1 / impedance - 1 / BIAS_RESISTANCE)
    r2, c1, c2, series = fit_filter(ac["frequency"], impedance)
    figure("filter_series_ohm", series)
    figure("filter_r2_n20_ohm", r2)
    figure("filter_c2_n20_f", c2)
    params["c1_unit_f"] = c1 / RATIO

    # Each R2 and C2 leg alone, which must add up to the whole filter at N = 20 measured the same way. Against the
    # impedance fit of the whole filter, whose R2 also takes in the off legs' parked plates, the difference is only
    # printed: it reached 2.65 % in R2 at ss.
    sweeps = read_legs(records["legs"])
    params.update(leg_values(sweeps))
    legs_r2, legs_c2 = check_legs(params, *whole_filter(sweeps))
    figure("filter_legs_r2_error_pct", 100 * (legs_r2 / r2 - 1))
    figure("filter_legs_c2_error_pct", 100 * (legs_c2 / c2 - 1))

    # parked units at N = 10
    units = [f"v(xpark.cb{unit})" for unit in range(10)]
    parked = read(records["filter"], ["time", "v(vcap_park)"] + units)
    taus = [park_time_constant(parked["time"], parked["v(vcap_park)"], parked[unit]) for unit in units]
    params["park_tau_s"] = float(np.mean(taus))
    stored = [np.diff((parked["v(vcap_park)"] - parked[unit])[[0, -1]])[0] for unit in units]
    figure("park_charge_pc", params["c1_unit_f"] * float(np.sum(stored)) * 1e12)

    # hold path and ladder taps
    hold = read(str(records["window"]) + ".dc", ["v(vforce)", "i(vmeter)"] + TAPS)
    # The ammeter's current flows into the hold path, so the slope of vc against it is the source resistance.
    params["hold_r_ohm"] = float(np.polyfit(hold["i(vmeter)"], hold["v(vforce)"], 1)[0])
    middle = len(hold["v(vforce)"]) // 2
    for tap in ("vh", "vl", "vmid", "vsh", "vsl"):
        params[f"{tap}_v"] = float(hold[f"v({tap})"][middle])

    # comparator offset, the larger of the two orientations
    window = read(records["window"], ["time", "v(ref)", "v(qhigh)", "v(qlow)"] + GATES)
    offsets = {}
    for side in ("high", "low"):
        gates = window[f"v(x{side}.gp)"] - window[f"v(x{side}.gn)"]
        offsets[side], wrong = decision_offset(window["time"], window["v(ref)"], gates, window[f"v(q{side})"], half)
        figure(f"cmp_offset_{side}_mv", offsets[side] * 1e3)
        figure(f"cmp_wrong_{side}", wrong)
    high, low = offsets["high"], offsets["low"]
    params["cmp_offset_v"] = larger(high, low)

    # lock window thresholds
    for polarity in ("up", "dn"):
        reset = ["v(xlockwin.rst)"] if polarity == "up" else []
        slip = read(records[f"slip_{polarity}"], ["time", f"v({polarity})", "v(slip)"] + reset)
        params[f"slip_{polarity}_s"] = pulse_threshold(slip["time"], slip[f"v({polarity})"], slip["v(slip)"], half,
                                                       2 * REF_PERIOD)
        if reset:
            params["slip_hold_s"] = ramp_hold(slip["time"], slip["v(up)"], slip["v(xlockwin.rst)"], half,
                                              2 * REF_PERIOD)

    # divider delay from the two output periods
    divided = read(records["divider"], ["time", "v(clk_out)", "v(fb)"])
    rising = measure.rising_edges(divided["time"], divided["v(clk_out)"], half)
    falling = falling_edges(divided["time"], divided["v(clk_out)"], half)
    fb_edges = measure.rising_edges(divided["time"], divided["v(fb)"], half)
    _, starts, stop = divider_edges()
    runs = []
    for period, start, end in zip(DIVIDER_PERIODS, starts, starts[1:] + [stop]):
        # The counters need one divide cycle to load, and the first cycle of a run mixes two periods.
        settled = start + RATIO * period
        runs.append((period, rising[(rising >= start) & (rising < end)], falling[(falling >= start) & (falling < end)],
                     fb_edges[(fb_edges >= settled) & (fb_edges < end)]))
    delay, kind = divider_delay(runs)
    # The model counts rising output edges, so a delay from a falling edge gets the high time at 1.0 GHz added.
    if kind == "falling":
        rises, falls = runs[0][1], runs[0][2]
        falls = falls[falls > rises[0]]
        high_time = float(np.median(falls - rises[np.searchsorted(rises, falls) - 1]))
        figure("div_delay_from_fall_s", delay)
        delay += high_time
    params["div_delay_s"] = delay

    # oscillator table at every temperature
    schedule, _ = oscillator_schedule(TABLE_CODES, TABLE_VC)
    windows = [(start, end) for _, _, start, end in schedule]
    table = []
    grids = {}
    for index, other in enumerate(temperatures):
        columns = read(folder / f"fit_osc{index}.txt", ["time", "v(clk_out)"])
        # At ss and -40 C the extracted ring stops above the window (signoff/pending, ring-stall-cold), so the
        # other temperatures' tables take the window edge's frequency where it stalled, and count those points.
        frequencies = point_frequencies(columns["time"], columns["v(clk_out)"], half, windows, stalls=index > 0)
        grid = np.zeros((len(TABLE_CODES), len(TABLE_VC)))
        for (share, code, _, _), frequency in zip(schedule, frequencies):
            grid[TABLE_CODES.index(code), TABLE_VC.index(share)] = frequency
        if index > 0:
            side = "cold" if other < temperature else "hot"
            figure(f"osc_stalled_points_{side}", fill_stalls(grid, TABLE_VC))
        table += [(other, code, share * vdd, grid[TABLE_CODES.index(code), TABLE_VC.index(share)])
                  for share in TABLE_VC for code in TABLE_CODES]
        grids[other] = grid
    grid = grids[temperature]
    inside = [TABLE_VC.index(share) for share in (0.40, 0.60)]
    if np.any(np.diff(grid[:, inside[0]:inside[1] + 1], axis=1) <= 0):
        raise SimulationError("the oscillator does not speed up with vc between every two points of the window at "
                              "every code")
    params["kv_hz_per_v"] = table_gain(TABLE_CODES, TABLE_VC, grid, vdd)
    figure("fmax_window_ghz", grid[0, inside[1]] / 1e9)
    figure("fmin_window_ghz", grid[-1, inside[0]] / 1e9)

    # plausible ranges around the design values
    check("r1_up_ohm", params["r1_up_ohm"], 130e3, 520e3)
    check("r1_dn_ohm", params["r1_dn_ohm"], 130e3, 520e3)
    # A slice drawn at a neighbouring weight is a design error that the loop rows judge, so each slice only has to
    # lie within a factor of four of its weight's share of 260 kOhm.
    for side in ("up", "dn"):
        for k in range(PUMP_SLICES):
            check(f"r1_{side}_slice{k}_weighted_ohm", params[f"r1_{side}_slice{k}_ohm"] * 2 ** k, 65e3, 1.04e6)
    check("pfd_reset_s", params["pfd_reset_s"], 50e-12, 500e-12)
    # As for the pump slices, a leg drawn at a neighbouring weight must reach the loop rows, so each leg only has to
    # lie within a factor of four of its weight's share of 151.1 kOhm and 43 fF.
    for k in range(FILTER_LEGS):
        check(f"r2_leg{k}_weighted_ohm", params[f"r2_leg{k}_ohm"] * 2 ** k, 37.8e3, 604e3)
        check(f"c2_leg{k}_per_weight_f", params[f"c2_leg{k}_f"] / 2 ** k, 10.8e-15, 172e-15)
    check("c2_legs_off_f", params["c2_legs_off_f"], 0, 0.5e-12)
    check("r2_legs_off_ohm", params["r2_legs_off_ohm"], 10e3, 1e9)
    check("c1_unit_f", params["c1_unit_f"], 1.8e-12, 7.2e-12)
    for ratio, share in charges:
        check(f"pump_lock_gain_{charge_name(ratio, share)}", params[f"pump_lock_gain_{charge_name(ratio, share)}"],
              0.5, 4.0)
    check("set_charge_c", params["set_charge_c"], 1e-15, DEPOSIT_CHARGES[0])
    check("set200_charge_c", params["set200_charge_c"], 1e-15, DEPOSIT_CHARGES[1])
    check("park_tau_s", params["park_tau_s"], 0.8e-6, 7e-6)
    check("hold_r_ohm", params["hold_r_ohm"], 10, 1e6)
    for tap, share in (("vh", 0.60), ("vl", 0.40), ("vmid", 0.50), ("vsh", 0.51), ("vsl", 0.49)):
        check(f"{tap}_v", params[f"{tap}_v"] / vdd, share - 0.02, share + 0.02)
    check("cmp_offset_v", params["cmp_offset_v"], -CMP_SPAN, CMP_SPAN)
    check("slip_up_s", params["slip_up_s"], 1e-9, 8e-9)
    check("slip_dn_s", params["slip_dn_s"], 1e-9, 8e-9)
    check("slip_hold_s", params["slip_hold_s"], 0.5e-9, 8e-9)
    check("div_delay_s", params["div_delay_s"], 0, 5e-9)
    check("ripple_v", params["ripple_v"], 1e-7, 0.05)
    check("kv_hz_per_v", params["kv_hz_per_v"], 1e8, 3e9)

    for name, value in params.items():
        figure(name, value)
    figure("ref_spur_dbc", spur_dbc(params["kv_hz_per_v"], params["ripple_v"]))
    return write_params(folder / "model.params", params, table,
                        f"Gorset model parameters at {vdd:g} V and {temperature:g} C, fitted from block simulations")
