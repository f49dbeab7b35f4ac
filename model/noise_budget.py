"""Integrated jitter at 1.0 GHz from the ring's impulse sensitivity, .noise of each block and the model's loop.

The jitter is an estimate from simulated sensitivities and device noise. ngspice's devices are silent in a
transient, so no figure here is the random jitter of a noiseless run.
"""

import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

import fit
import measure
from spice import (OSC_SETTLE, RATIO, REF_PERIOD, TARGET, SimulationError, code_nodes, cth_nodes, figure, icp_nodes,
                   oscillator_deck, printed, run_together)

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)
PLOT_SPAN = (1e3, 100e6)
NOISE_SWEEP = "dec 4 1k 1g"

# ring nodes: stage outputs, as the oscillator deck names them
NODES = {"out": "ring_out", "outb": "ring_outb", "mid": "xring.mid"}

# kicks: one charge at each of PHASES phases of the cycle on every node, then the linearity pairs
PHASES = 15
KICK_CHARGE = 1e-15
KICK_SPACING = 3
KICK_SETTLE = 1.5
QUIET_CYCLES = 6
LINEARITY = (("out", 2), ("outb", 6), ("mid", 10), ("out", 12))
LINEARITY_LIMIT = 0.2
STEP = 5e-12
BIAS_POINTS = 16
BIAS_PHASES = np.arange(BIAS_POINTS) / BIAS_POINTS
GRID = (np.arange(720) + 0.5) / 720

# pump, filter and the edges of the PFD, divider and buffer
HOLD_RESISTANCE = 1e9
NODE_CAPACITANCE = 5e-15
PFD_GATES = 6
DIVIDER_GATES = 6
BUFFER_GATES = 2
REFERENCE_FLOOR_DBC = -150.0
CROSSOVER_TOLERANCE = 0.03

NOTE = ("noise budget: the jitter is an estimate from simulated sensitivities (impulse sensitivity, oscillator "
        "gain, loop) and .noise of the devices, not random jitter of a noiseless transient")


# Model parameters

def read_params(path):
    """Scalars and the oscillator table ('osc temp code vc freq') of a model.params file."""
    scalars, table = {}, []
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no model parameters: {error}") from None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "osc" and len(words) == 5:
                table.append(tuple(float(word) for word in words[1:]))
            elif len(words) == 2:
                scalars[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise SimulationError(f"garbled line in {path}: {line!r}") from None
    if not table:
        raise SimulationError(f"{path} holds no oscillator table")
    return scalars, np.array(table)


def column(table, temperature, code):
    """Frequency against vc at a code, linear in the code between table codes, as the model reads its table."""
    rows = table[table[:, 0] == temperature]
    if len(rows) == 0:
        raise SimulationError(f"the oscillator table has no rows at {temperature:g} C")
    codes, vcs = np.unique(rows[:, 1]), np.unique(rows[:, 2])
    grid = np.full((len(codes), len(vcs)), np.nan)
    for _, c, v, f in rows:
        grid[np.searchsorted(codes, c), np.searchsorted(vcs, v)] = f
    if np.any(np.isnan(grid)):
        raise SimulationError("the oscillator table has holes")
    return vcs, fit.table_column(codes, grid, code)


def table_frequency(table, temperature, code, vc):
    return fit.cubic(*column(table, temperature, code), vc)[0]


def table_slope(table, temperature, code, vc):
    return fit.cubic(*column(table, temperature, code), vc)[1]


def loop_code(table, temperature, vc, target=TARGET):
    """The code that runs nearest the target at vc, with 1/f linear in the code between table codes."""
    codes = np.unique(table[table[:, 0] == temperature][:, 1])
    periods = [1 / table_frequency(table, temperature, code, vc) for code in codes]
    # where no code reaches the target at vc, the code at the end of the bank is taken, as the loop bench does
    return int(round(np.interp(1 / target, periods, codes)))


# Loop

def filter_impedance(frequency, r2, c1, c2, c_park=0.0, tau_park=1.0):
    """C2 beside R2 in series with C1, and the parked units on C1 through their conductance c_park / tau_park."""
    s = 2j * np.pi * np.asarray(frequency, float)
    bottom = s * c1
    if c_park > 0:
        bottom = bottom + 1 / (tau_park / c_park + 1 / (s * c_park))
    return 1 / (s * c2 + 1 / (r2 + 1 / bottom))


def open_loop(frequency, icp, impedance, kv, ratio):
    """G = Kpd Z Kv / (s N), with Kpd = Icp / 2 pi in A/rad and Kv = 2 pi kv in rad/s/V."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return icp / (2 * np.pi) * impedance * 2 * np.pi * kv / (s * ratio)


def crossover(frequency, gain):
    """Frequency at which |G| falls through 1, interpolated in log-log."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the open loop does not cross unity inside the sweep")
    k = below[0]
    slope = math.log(magnitude[k] / magnitude[k - 1]) / math.log(frequency[k] / frequency[k - 1])
    return float(frequency[k - 1] * math.exp(-math.log(magnitude[k - 1]) / slope))


def model_loop(params, table, temperature, ratio, code, vc, icp):
    """The model's loop at a ratio, code and vc: R2 and C2 from the legs that the ratio turns on, C1 from its units
    and the idle C1 units parked."""
    try:
        r2, c2 = fit.legs_filter(params, ratio)
    except KeyError as error:
        raise SimulationError(f"the model parameters have no {error}") from None
    return {"r2": r2, "c1": ratio * params["c1_unit_f"], "c2": c2,
            "c_park": (20 - ratio) * params["c1_unit_f"], "tau_park": params["park_tau_s"],
            "kv": table_slope(table, temperature, code, vc), "icp": icp, "ratio": ratio}


def loop_gain(frequency, loop):
    impedance = filter_impedance(frequency, loop["r2"], loop["c1"], loop["c2"], loop["c_park"], loop["tau_park"])
    return open_loop(frequency, loop["icp"], impedance, loop["kv"], loop["ratio"]), impedance


def worst_crossover_case(log_text):
    """The case of the model's least continuous crossover, and that crossover in Hz, from the model's loop run."""
    found = re.search(r"worst crossover at ratio (\d+) code (\d+) vc (\S+) pump (\S+) A", log_text)
    if not found:
        raise SimulationError("the model's loop run names no worst crossover case")
    ratio, code, vc, icp = int(found.group(1)), int(found.group(2)), float(found.group(3)), float(found.group(4))
    return ratio, code, vc, icp, printed(log_text, "bw_min_cont_mhz") * 1e6


# Phase noise and jitter

def jitter_seconds(frequency, ssb_dbc, carrier=TARGET, band=BAND):
    """rms jitter from single-sideband L(f) in dBc/Hz: the phase variance is twice the integral of L."""
    frequency, level_db = np.asarray(frequency, float), np.asarray(ssb_dbc, float)
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(level_db)):
        raise measure.MeasureError("L(f) must be finite on a rising frequency grid")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise measure.MeasureError("L(f) does not cover the integration band")
    grid = np.geomspace(band[0], band[1], 2000)
    level = 10 ** (np.interp(np.log(grid), np.log(frequency), level_db) / 10)
    variance = 2 * np.trapezoid(level * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def ssb(phase_psd):
    """L(f) in dBc/Hz from a single-sided phase spectral density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd) / 2)


# Kicks and the impulse sensitivity

def kick_schedule(period, start=OSC_SETTLE):
    """(node, phase index, charge, time) of every kick: PHASES phases on each node, each linearity kick twice as
    large three cycles after its twin."""
    kicks = []
    slot = QUIET_CYCLES
    for index in range(PHASES):
        for node in NODES:
            kicks.append((node, index, KICK_CHARGE, start + (slot + index / PHASES) * period))
            slot += KICK_SPACING
            if (node, index) in LINEARITY:
                kicks.append((node, index, 2 * KICK_CHARGE, start + (slot + index / PHASES) * period))
                slot += KICK_SPACING
    return kicks, start + (slot + 2) * period


def kick_line(number, node, charge, time, width=2e-12, edge=1e-12):
    # the charge centre lies at time, so the pulse starts one edge and half its width before
    peak = charge / (width + edge)
    begin = time - edge - width / 2
    return f"ikick{number} 0 {NODES[node]} pulse(0 {peak:.6g} {begin:.6g} {edge:g} {edge:g} {width:g} 1)"


def isf_deck(corner, code, vc, kicks, stop, record):
    netlist = oscillator_deck(corner, code, vc).split("\n.control")[0]
    lines = "\n".join(kick_line(number, node, charge, time) for number, (node, _, charge, time) in enumerate(kicks))
    vectors = [f"v({node})" for node in NODES.values()] + ["v(vbp)", "v(vbn)"]
    return f"""{netlist}
* charge kicks on the stage nodes
{lines}
.control
set num_threads=1
tran {STEP:g} {stop:.6g} 0 {STEP:g}
{fit.record_lines(record, vectors)}.endc
.end
"""


def kick_shifts(edges, kick_times, period, settle=KICK_SETTLE, quiet=QUIET_CYCLES - 1):
    """Time shift of the edges caused by each kick, and the phase of each kick in cycles after a rising edge.

    Every edge from quiet periods before the first kick on is numbered in turn, and the edges follow a + n T + o_j,
    where o_j is the offset after kick j (o_0 = 0 before the first). Edges within settle periods after a kick are
    left out. A shift is o_j - o_j-1, so an edge that comes earlier after the kick gives a negative shift, which is
    a phase advance.
    """
    edges, kick_times = np.asarray(edges, float), np.asarray(kick_times, float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise measure.MeasureError("the kick times must rise")
    edges = edges[(edges > kick_times[0] - quiet * period) & (edges < kick_times[-1] + 10 * period)]
    segment = np.searchsorted(kick_times, edges)
    since = edges - np.concatenate([[-np.inf], kick_times])[segment]
    keep = since > settle * period
    counts = np.bincount(segment[keep], minlength=len(kick_times) + 1)
    if counts[0] < 3 or np.any(counts[1:] < 1):
        raise measure.MeasureError("a kick has no settled edge before the next, or the record starts too late")
    columns = np.zeros((np.sum(keep), len(kick_times) + 2))
    columns[:, 0] = 1
    columns[:, 1] = np.arange(len(edges))[keep]
    for row, seg in enumerate(segment[keep]):
        if seg > 0:
            columns[row, 1 + seg] = 1
    solution, *_ = np.linalg.lstsq(columns, edges[keep], rcond=None)
    residual = edges[keep] - columns @ solution
    fitted_period = solution[1]
    if abs(fitted_period / period - 1) > 0.01 or np.max(np.abs(residual)) > 1e-3 * period:
        raise measure.MeasureError(f"the edges do not follow one period between kicks (largest residual "
                                   f"{np.max(np.abs(residual)):.3g} s, period {fitted_period:.4g} s)")
    offsets = np.concatenate([[0.0], solution[2:]])
    shifts = np.diff(offsets)
    if np.any(np.abs(shifts) > 0.25 * period):
        raise measure.MeasureError("a kick moved the edges by over a quarter period, so an edge was lost or gained")
    phases = ((kick_times - solution[0] - offsets[:-1]) / fitted_period) % 1.0
    return shifts, phases, fitted_period


def phase_sensitivity(shifts, period, charges):
    """Phase change per unit charge in rad/C; an earlier edge is a phase advance, so it reads positive."""
    return -2 * np.pi * np.asarray(shifts) / period / np.asarray(charges)


def periodic(points, phases, values):
    order = np.argsort(phases)
    return np.interp(points, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def node_capacitance(time, voltage, kick_time, charge, period, span=6e-12):
    """Charge over the voltage jump at a kick, with the unkicked waveform taken from one period before."""
    before, after = kick_time - span, kick_time + span
    jump = (np.interp(after, time, voltage) - np.interp(before, time, voltage)
            - np.interp(after - period, time, voltage) + np.interp(before - period, time, voltage))
    return charge / jump if jump > 0 else np.nan


# Noise records

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"no noise record: {error}") from None
    try:
        head, values = text.split("Values:\n")
        count = int(re.search(r"No. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No. Points:\s*(\d+)", head).group(1))
        names = [line.split()[1] for line in head.split("Variables:\n")[1].strip().splitlines()]
        words = values.split()
        if len(names) != count or len(words) != points * (count + 1) or points < 2:
            raise ValueError("sizes do not match")
        data = np.array([float(word) for word in words]).reshape(points, count + 1)
        if np.any(data[:, 0] != np.arange(points)):
            raise ValueError("point numbers out of order")
    except (ValueError, AttributeError, IndexError) as error:
        raise measure.MeasureError(f"{path} is not a readable noise record: {error}") from None
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index + 1] for index, name in enumerate(names)}


def device_noise(record):
    """Frequency, and each device's flicker and other output noise power density, from a .noise summary."""
    if "frequency" not in record:
        raise measure.MeasureError("the noise record has no frequency")
    devices = {}
    for name in record:
        if name.startswith("onoise.") and name + ".1overf" in record:
            flicker = record[name + ".1overf"] ** 2
            devices[name[len("onoise."):]] = (flicker, np.maximum(record[name] ** 2 - flicker, 0.0))
    if not devices:
        raise measure.MeasureError("the noise record holds no device contributions")
    return record["frequency"], devices


def gated(points, frequency, devices, duty):
    """Mean density of noise switched on for a share duty of every cycle: white noise scales with the duty, and
    flicker noise, slow against the cycle, with its square."""
    flicker = sum(pair[0] for pair in devices.values())
    other = sum(pair[1] for pair in devices.values())
    return log_interp(points, frequency, duty ** 2 * flicker + duty * other)


def log_interp(points, frequency, values):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(values, 1e-300))))


# Decks

def bias_source_lines(vbp, vbn):
    return f"vbpx vbp 0 dc {vbp:.6g} ac 0\nvbnx vbn 0 dc {vbn:.6g} ac 0\n"


def ring_forced(code, voltages):
    forced = "\n".join(f"vforce_{name} {node} 0 dc {voltages[name]:.6g}" for name, node in NODES.items())
    sense = "\n".join(f"hsense_{name} sense_{name} 0 vforce_{name} 1" for name in NODES)
    return (f"xring vbp vbn {code_nodes(code)} ring_out ring_outb vdd 0 ring\n{forced}\n{sense}\n"
            "vin nin 0 dc 0 ac 1\nrin nin 0 1k noisy=0\n")


def ring_noise_deck(corner, code, points, vbp, vbn, folder):
    """The ring alone with its stage nodes held at each bias point: .noise of the current into each node, and the
    small-signal current into each node from vbp and from vbn."""
    steps = []
    for index, voltages in enumerate(points):
        steps += [f"alter vforce_{name} dc = {voltages[name]:.6g}" for name in NODES]
        for name in NODES:
            steps += [f"noise v(sense_{name}) vin {NOISE_SWEEP} 1", "setplot noise1",
                      f"write {folder}/ring_noise_{index}_{name}.raw", "destroy all"]
        for source in ("vbpx", "vbnx"):
            steps += [f"alter {source} ac = 1", "ac lin 1 1k 1k",
                      *[f"let g_{source}_{name}_{index} = real(i(vforce_{name}))" for name in NODES],
                      *[f"print g_{source}_{name}_{index}" for name in NODES], f"alter {source} ac = 0", "destroy all"]
    control = "\n".join(steps)
    return fit.deck_head(corner, "ring device noise at bias points of the cycle") + f"""
{bias_source_lines(vbp, vbn)}{ring_forced(code, points[0])}
.control
set num_threads=1
option sparse
set filetype=ascii
{control}
.endc
.end
"""


def vtoi_noise_deck(corner, code, vc, point, weights, folder):
    """Bias and vtoi with the ring held at a bias point, the ring frequency as weights on vbp and vbn, and the
    noise at that output referred to vc."""
    netlist = oscillator_deck(corner, code, vc).split("\n.control")[0]
    edits = ((r"(?m)^ven en_source 0 .*$", f"ven en_source 0 {corner.vdd}"),
             (r"(?m)^vctl vcs 0 (\S+)$", r"vctl vcs 0 dc \1 ac 1"),
             (r"(?m)^rctl vcs vc (\S+)$", r"rctl vcs vc \1 noisy=0"),
             (r"(?m)^\.ic .*$", ""),
             (r"(?m)^xring .*$", ""))
    for pattern, replacement in edits:
        netlist, count = re.subn(pattern, replacement, netlist)
        if count != 1:
            raise SimulationError(f"the oscillator deck has no single line matching {pattern}")
    return f"""{netlist}
{ring_forced(code, point)}
* ring frequency in Hz from vbp and vbn
eweight_p weighted 0 vbp 0 {weights[0]:.6g}
eweight_n fout weighted vbn 0 {weights[1]:.6g}
.control
set num_threads=1
option sparse
set filetype=ascii
noise v(fout) vctl {NOISE_SWEEP}
setplot noise1
write {folder}/vtoi_noise.raw
.endc
.end
"""


def pump_noise_deck(corner, folder):
    """The pump with up and dn both on, as in the PFD's reset overlap, and the filter behind an idle pump."""
    vdd = corner.vdd
    slices = icp_nodes(RATIO)
    return fit.deck_head(corner, f"pump and filter noise at N = {RATIO}") + f"""
* pump in the reset overlap, vc held at mid-supply
xon vdd 0 vdd 0 vdd {slices} vc_on sw_on vdd 0 vcp
vforce_vc vc_on 0 {vdd / 2:.5f}
hsense sense 0 vforce_vc 1

* idle pump and filter, vc held at mid-supply through a noiseless resistance
xidle 0 vdd 0 vdd vdd {slices} vc sw_idle vdd 0 vcp
xlpf vc vcap {slices} {cth_nodes(RATIO)} vdd 0 lpf
vmid mid 0 {vdd / 2:.5f}
rmid mid vc {HOLD_RESISTANCE:g} noisy=0
vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0

.control
set num_threads=1
option sparse
set filetype=ascii
noise v(sense) vin {NOISE_SWEEP} 1
setplot noise1
write {folder}/pump_noise.raw
destroy all
noise v(vc) vin {NOISE_SWEEP}
setplot noise1
write {folder}/filter_noise.raw
.endc
.end
"""


# Edges of the PFD, divider and buffer

def slew_rate(time, voltage, level):
    """Median slope of the rising edges through level."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    if len(index) < 2:
        raise measure.MeasureError("fewer than two rising edges to take a slew rate from")
    return float(np.median((voltage[index + 1] - voltage[index]) / (time[index + 1] - time[index])))


def edge_jitter(slew, gates, temperature_k, capacitance=NODE_CAPACITANCE):
    """Thermal timing noise of an edge through gates, each adding its node's kT/C over the slew rate squared."""
    return math.sqrt(gates * BOLTZMANN * temperature_k / capacitance) / slew


# The budget

def check_loop(scalars, table, log_text):
    """The budget's continuous loop at the model's least-crossover case must cross where the model's does."""
    ratio, code, vc, icp, expected = worst_crossover_case(log_text)
    sweep = np.geomspace(1e3, 1e9, 4000)
    found = crossover(sweep, loop_gain(sweep, model_loop(scalars, table, scalars["temp"], ratio, code, vc, icp))[0])
    figure("noise_crossover_check_mhz", found / 1e6)
    if abs(found / expected - 1) > CROSSOVER_TOLERANCE:
        raise SimulationError(f"the budget's loop crosses at {found / 1e6:.4g} MHz where the model's crosses at "
                              f"{expected / 1e6:.4g} MHz (ratio {ratio}, code {code})")


def impulse_sensitivity(columns, kicks, period, vdd):
    """Sensitivity in rad/C of each node on GRID, from the kicks; the normalised ISF's rms and the kicks' linearity
    are printed."""
    edges = measure.rising_edges(columns["time"], columns["v(ring_out)"], vdd / 2)
    shifts, phases, period = kick_shifts(edges, [kick[3] for kick in kicks], period)
    sensitivity = phase_sensitivity(shifts, period, [kick[2] for kick in kicks])
    single = [k for k, kick in enumerate(kicks) if kick[2] == KICK_CHARGE]
    isf, peaks, rms = {}, {}, []
    for name, node in NODES.items():
        chosen = [k for k in single if kicks[k][0] == name]
        isf[name] = periodic(GRID, phases[chosen], sensitivity[chosen])
        peaks[name] = np.max(np.abs(sensitivity[chosen]))
        capacitance = np.nanmedian([node_capacitance(columns["time"], columns[f"v({node})"], kicks[k][3],
                                                     kicks[k][2], period) for k in chosen])
        if not capacitance > 0:
            raise measure.MeasureError(f"the kicks on {name} give no node capacitance")
        rms.append(math.sqrt(np.mean(isf[name] ** 2)) * capacitance * vdd)
        figure(f"isf_rms_{name}", rms[-1])
        figure(f"node_cap_{name}_ff", capacitance * 1e15)
    figure("isf_rms", np.mean(rms))

    # a kick twice as large must move the phase twice as far
    worst = 0.0
    for k, (name, index, charge, _) in enumerate(kicks):
        if charge != KICK_CHARGE:
            twin = next(j for j in single if kicks[j][:2] == (name, index))
            worst = max(worst, abs(sensitivity[k] - sensitivity[twin]) / peaks[name])
    figure("isf_linearity_pct", 100 * worst)
    if worst > LINEARITY_LIMIT:
        raise SimulationError(f"kicks of {KICK_CHARGE:g} and {2 * KICK_CHARGE:g} C differ by {100 * worst:.1f} % "
                              "of the peak sensitivity, so the kicks are not small")
    return isf, edges, period


def bias_points(columns, edges, first_kick, period):
    """Stage node voltages at BIAS_POINTS phases of the last quiet cycle, and vbp and vbn over it."""
    quiet = edges[edges < first_kick]
    if len(quiet) < 2:
        raise measure.MeasureError("no whole quiet cycle before the first kick")
    start, time = quiet[-2], columns["time"]
    points = [{name: float(np.interp(start + phase * period, time, columns[f"v({node})"]))
               for name, node in NODES.items()} for phase in BIAS_PHASES]
    inside = (time >= start) & (time < start + period)
    return points, float(np.mean(columns["v(vbp)"][inside])), float(np.mean(columns["v(vbn)"][inside]))


def ring_noise(folder, isf, offsets):
    """Open-loop phase noise of the ring's own devices in rad^2/Hz, with the usual impulse sensitivity sums.

    Each device's noise at node k and phase x is its density from .noise at that bias point. White noise adds as
    mean(gamma^2 S_w) over the cycle, and each device's flicker as mean(gamma sqrt(S_f))^2, so the noise's
    modulation over the cycle goes into an effective sensitivity. The flicker corner of the device noise and the
    1/f^3 corner of the ring's phase noise are printed.
    """
    # periodic interpolation from the bias points onto the grid, as a matrix
    spread = np.array([periodic(GRID, BIAS_PHASES, unit) for unit in np.eye(BIAS_POINTS)]).T / len(GRID)
    white_rate, flicker_rate = 0.0, np.zeros_like(offsets)
    white_total, flicker_total = 0.0, 0.0
    for name in NODES:
        spectra = [device_noise(read_raw(folder / f"ring_noise_{index}_{name}.raw")) for index in range(BIAS_POINTS)]
        sweep = spectra[0][0]
        for device in spectra[0][1]:
            flicker = np.array([devices[device][0] for _, devices in spectra])
            white = np.array([devices[device][1][-1] for _, devices in spectra])
            white_rate += (isf[name] ** 2 @ spread) @ white
            amplitude = np.sqrt([log_interp(offsets, sweep, row) for row in flicker])
            flicker_rate += ((isf[name] @ spread) @ amplitude) ** 2
            white_total += np.mean(white)
            flicker_total = flicker_total + np.mean(flicker, axis=0)
    figure("noise_flicker_corner_hz", crossing(sweep, flicker_total, white_total))
    figure("ring_1f3_corner_hz", crossing(offsets, flicker_rate, white_rate))
    return (white_rate + flicker_rate) / (2 * np.pi * offsets) ** 2


def ring_gains(log_text, isf):
    """Ring frequency against vbp and vbn in Hz/V, from the small-signal current into each node at the bias
    points through the impulse sensitivity."""
    gains = []
    for source in ("vbpx", "vbnx"):
        rate = sum(np.mean(isf[name] * periodic(GRID, BIAS_PHASES, [printed(log_text, f"g_{source}_{name}_{index}")
                                                                     for index in range(BIAS_POINTS)]))
                   for name in NODES)
        gains.append(rate / (2 * np.pi))
    figure("ring_gain_vbp_ghz_per_v", gains[0] / 1e9)
    figure("ring_gain_vbn_ghz_per_v", gains[1] / 1e9)
    return gains


def edge_sources(folder, vdd, kelvin):
    """Phase noise density of the PFD and divider at the reference, and of the buffer at the output, from the
    edge rates of the model's own PFD and divider runs and kT/C on each node."""
    ripple = fit.read(folder / "fit_ripple.txt", ["time", "v(up)"])
    divided = fit.read(folder / "fit_divider.txt", ["time", "v(clk_out)", "v(fb)"])
    pfd = edge_jitter(slew_rate(ripple["time"], ripple["v(up)"], vdd / 2), PFD_GATES, kelvin)
    divider = edge_jitter(slew_rate(divided["time"], divided["v(fb)"], vdd / 2), DIVIDER_GATES, kelvin)
    buffer = edge_jitter(slew_rate(divided["time"], divided["v(clk_out)"], vdd / 2), BUFFER_GATES, kelvin)
    figure("edge_jitter_pfd_divider_fs", math.hypot(pfd, divider) * 1e15)

    # a timing error sampled once a cycle is white up to half the sampling rate
    fref = 1 / REF_PERIOD
    return (2 * np.pi * fref) ** 2 * 2 * (pfd ** 2 + divider ** 2) / fref, (2 * np.pi) ** 2 * 2 * buffer ** 2 * TARGET


def ring_transients(corner, params_path):
    """The ring's period at the loop's code, then the kicks in one transient beside the pump and filter noise."""
    scalars, table = read_params(params_path)
    vc = 0.5 * scalars["vdd"]
    code = loop_code(table, scalars["temp"], vc)
    name = f"noise_osc_{code}"
    seconds = run_together(corner, {name: oscillator_deck(corner, code, vc)})
    period = 1 / printed((corner.folder / f"{name}.log").read_text(errors="replace"), "freq")
    kicks, stop = kick_schedule(period)
    record = corner.folder / "noise_kicks.txt"
    seconds.update(run_together(corner, {"noise_kicks": isf_deck(corner, code, vc, kicks, stop, record),
                                         "noise_pump": pump_noise_deck(corner, corner.folder)}))
    return code, period, kicks, record, seconds


def start(corner, params_path):
    """Start the ring's transients in the background, so that they run beside the model's own runs."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    future = pool.submit(ring_transients, corner, params_path)
    pool.shutdown(wait=False)
    return future


def budget(corner, params_path, transients=None):
    print(NOTE, file=sys.stderr)
    scalars, table = read_params(params_path)
    vdd, folder = scalars["vdd"], corner.folder
    vc = 0.5 * vdd
    check_loop(scalars, table, (folder / "model_loop.log").read_text(errors="replace"))

    # impulse sensitivity from the kicks, and the bias points of a quiet cycle
    code, period, kicks, record, seconds = (transients.result() if transients
                                            else ring_transients(corner, params_path))
    figure("noise_code", code)
    figure("noise_ring_ghz", 1e-9 / period)
    columns = fit.read(record, ["time"] + [f"v({node})" for node in NODES.values()] + ["v(vbp)", "v(vbn)"])
    isf, edges, period = impulse_sensitivity(columns, kicks, period, vdd)
    points, vbp, vbn = bias_points(columns, edges, kicks[0][3], period)

    # the ring's devices at the bias points, then vtoi and the bias weighted as the ring hears vbp and vbn
    seconds.update(run_together(corner, {"noise_ring": ring_noise_deck(corner, code, points, vbp, vbn, folder)}))
    weights = ring_gains((folder / "noise_ring.log").read_text(errors="replace"), isf)
    seconds.update(run_together(corner, {"noise_vtoi": vtoi_noise_deck(corner, code, vc, points[0], weights, folder)}))
    offsets = np.geomspace(*PLOT_SPAN, 400)
    ring = ring_noise(folder, isf, offsets)
    vtoi = read_raw(folder / "vtoi_noise.raw")
    figure("vtoi_kv_from_isf_mhz_per_v", float(np.median(vtoi["onoise_spectrum"] / vtoi["inoise_spectrum"])) / 1e6)

    # the loop at the lock point: the pump's small-signal gain there, as the model's sweep takes it, and the
    # measured oscillator gain
    kv = scalars["kv_hz_per_v"]
    loop = model_loop(scalars, table, scalars["temp"], RATIO, code, vc, 0.0)
    loop.update(kv=kv, icp=fit.lock_current(scalars, RATIO, vc, vdd))
    gain, impedance = loop_gain(offsets, loop)
    figure("noise_crossover_mhz", crossover(offsets, gain) / 1e6)

    # sources at vc: vtoi referred to vc, the pump's overlap current gated by its share of the cycle, the filter
    pump, lpf = read_raw(folder / "pump_noise.raw"), read_raw(folder / "filter_noise.raw")
    duty = scalars["pfd_reset_s"] / REF_PERIOD
    at_vc = {"vtoi": log_interp(offsets, vtoi["frequency"], vtoi["inoise_spectrum"] ** 2),
             "pump": gated(offsets, *device_noise(pump), duty) * abs(impedance) ** 2,
             "filter": log_interp(offsets, lpf["frequency"], lpf["onoise_spectrum"] ** 2)}
    edges_in, buffer_out = edge_sources(folder, vdd, scalars["temp"] + 273.15)

    # shaping: the oscillator's sources high-pass, those at the reference low-pass times N
    high = abs(1 / (1 + gain)) ** 2
    low = abs(RATIO * gain / (1 + gain)) ** 2
    sources = {"ring": ring * high}
    sources.update({key: psd * kv ** 2 / offsets ** 2 * high for key, psd in at_vc.items()})
    sources.update({"pfd_divider": edges_in * low, "reference": 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * low,
                    "buffer": np.full_like(offsets, buffer_out)})
    levels = {key: ssb(psd) for key, psd in sources.items()}
    levels["total"] = ssb(sum(sources.values()))
    write_table(folder / "noise_budget.csv", offsets, levels)
    for key, level in levels.items():
        if key != "total":
            figure(f"jitter_{key}_ps", jitter_seconds(offsets, level) * 1e12)
    # the ring's own level before the loop shapes it, and after
    figure("ring_open_loop_1mhz_dbc", float(np.interp(0, np.log(offsets / 1e6), ssb(ring))))
    figure("ring_in_loop_1mhz_dbc", float(np.interp(0, np.log(offsets / 1e6), levels["ring"])))
    figure("noise_cpu_s", sum(seconds.values()))
    jitter = jitter_seconds(offsets, levels["total"]) * 1e12
    figure("jitter_rms_ps", jitter)
    return jitter


def crossing(frequency, falling, level):
    """Frequency at which a falling density meets a level, in log-log; nan-free or it fails."""
    ratio = np.asarray(falling) / level
    index = np.nonzero(ratio < 1)[0]
    if len(index) == 0 or index[0] == 0:
        raise measure.MeasureError("the flicker noise does not cross the white level inside the sweep")
    k = index[0]
    fraction = math.log(ratio[k - 1]) / math.log(ratio[k - 1] / ratio[k])
    return float(math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1])))


def write_table(path, frequency, levels):
    names = list(levels)
    lines = ["frequency_hz," + ",".join(f"{name}_dbc_hz" for name in names)]
    for index, value in enumerate(frequency):
        lines.append(f"{value:.6g}," + ",".join(f"{levels[name][index]:.4f}" for name in names))
    path.write_text("\n".join(lines) + "\n")
