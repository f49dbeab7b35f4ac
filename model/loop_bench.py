"""The closed transistor loop at 1.0 GHz with the logic in it, as a settling run and struck runs side by side."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fit
import measure
import sv_model
from spice import (RATIO, REF_PERIOD, ROOT, TARGET, SimulationError, cth_nodes, figure, finish_decks, frequencies,
                   icp_nodes, printed, pulse_wave, run_together, start_decks)

# run lengths in reference cycles from the first reference edge
SETTLE_CYCLES = 56
QUIET_CYCLES = 1
JUDGE_GAP = 20
HOLD_WINDOW = 20
STRUCK_CYCLES = QUIET_CYCLES + JUDGE_GAP + HOLD_WINDOW + 1
TWIN_CYCLES = QUIET_CYCLES + JUDGE_GAP + 1
PHASE_LEAD = 2e-9
STRIKE_DELAY = 5e-9
RESET_EDGE = 10e-12
FREE_STOP = 80e-9
FREE_START = 10e-9
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12
DEPOSITS = {"struck": ("set", 100e-15), "struck200": ("set200", 200e-15)}
# runs whose final 20 cycles judge lock; the 200 fC run is a stretch row and stops with its recovery, as the twin
JUDGED = ("settle", "struck")

# logic outputs in the order of the wrapper's ports, and the inputs it reads
LOGIC_INPUTS = ["ref", "fb", "slip", "vhigh", "vlow", "vmid_high", "vmid_low"]
LOGIC_OUTPUTS = (["clr"] + [f"code{bit}" for bit in range(7, -1, -1)] + [f"icp{bit}" for bit in range(4, -1, -1)]
                 + [f"cth{bit}" for bit in range(9, -1, -1)] + [f"p{bit}" for bit in range(3, -1, -1)]
                 + ["s", "pen", "hold", "en", "lock", "lol"])
MONITORS = ["lock", "lol"]
RECORD = ["v(ref)", "v(fb)", "v(clk_out)", "v(vc)", "v(lock)", "v(lol)", "i(vdd)"]
# ngspice lowers the truncation tolerance trtol from 7 to 1 in any deck with an XSPICE instance, which cuts the
# step at every ring edge; the loop runs keep the default of every other run here (doc/notes/loop-runtime.md)
TRTOL = 7


def strike_line(name, sign, charge, time, node="sw4"):
    """A double-exponential current deposit into a node, the largest pump slice's switch node unless named, or out
    of it for sign -1."""
    nodes = f"0 {node}" if sign > 0 else f"{node} 0"
    amplitude = charge / (STRIKE_FALL - STRIKE_RISE)
    return f"{name} {nodes} exp(0 {amplitude:.6g} {time:.6g} {STRIKE_RISE:g} {time:.6g} {STRIKE_FALL:g})"


def band_code(corner, known):
    """The code whose frequency at mid-window lies nearest the target, with every frequency it simulated in known.

    The bank adds equal units of capacitance, so 1/f is close to a straight line in the code. Two codes give the
    line, and neighbouring codes are then tried until the target lies between a code and the next.
    """
    middle = 0.5 * corner.vdd

    def fetch(*points):
        missing = [point for point in points if point not in known]
        if missing:
            known.update(frequencies(corner, missing))

    def at(code):
        fetch((code, middle))
        return known[(code, middle)]

    fetch((0, middle), (128, middle))
    slope = (1 / at(128) - 1 / at(0)) / 128
    if slope <= 0:
        raise SimulationError(f"the bank does not slow the ring: {at(0):.4g} Hz at code 0, {at(128):.4g} Hz at code 128")
    code = int(np.clip(round((1 / TARGET - 1 / at(0)) / slope), 0, 254))

    # The line's code is nearly always within one of the answer, so its neighbours and its tuning points go in
    # one batch; the search below then mostly reads known values.
    nearby = [(near, middle) for near in range(max(code - 1, 0), min(code + 2, 255) + 1)]
    fetch(*nearby, *tuning_points(corner, code))
    for _ in range(8):
        if at(code) < TARGET and code > 0:
            code -= 1
        elif at(code + 1) >= TARGET and code < 254:
            code += 1
        else:
            break
    else:
        raise SimulationError(f"no pair of neighbouring codes brackets {TARGET:g} Hz near code {code}")
    return code + 1 if abs(at(code + 1) - TARGET) < abs(at(code) - TARGET) else code


def tuning_points(corner, code):
    return [(code, 0.45 * corner.vdd), (code, 0.55 * corner.vdd)]


def tuning_gain(corner, code, known):
    """Frequency and its slope against vc at mid-window, from points 0.05 vdd either side."""
    (_, low), (_, high) = points = tuning_points(corner, code)
    missing = [point for point in points if point not in known]
    if missing:
        known.update(frequencies(corner, missing))
    f_low, f_high = known[(code, low)], known[(code, high)]
    if f_high <= f_low:
        raise SimulationError(f"code {code} does not speed up with vc: {f_low:.4g} Hz at {low:.3f} V, {f_high:.4g} Hz at {high:.3f} V")
    gain = (f_high - f_low) / (high - low)
    return low + (TARGET - f_low) / gain, gain


def polarity_deck(corner, sign):
    return f"""* deposit polarity at the pump's switch node
.include {corner.header}
.include {corner.netlist}
.options method=trap
vdd vdd 0 {corner.vdd}
xvcp 0 vdd 0 vdd vdd {icp_nodes(RATIO)} vc sw4 vdd 0 vcp
xlpf vc vcap {icp_nodes(RATIO)} {cth_nodes(RATIO)} vdd 0 lpf
{strike_line("istrike", sign, 100e-15, 2e-9)}
.ic v(vc)={0.5 * corner.vdd} v(vcap)={0.5 * corner.vdd}
.control
set num_threads=1
tran 2p 12n 0 2p
meas tran quiet find v(vc) at=1.9n
meas tran high max v(vc) from=2n to=12n
meas tran low min v(vc) from=2n to=12n
let swing = max(abs(high - quiet), abs(low - quiet))
print swing
.endc
.end
"""


def strike_polarity(corner):
    """The sign of the deposit at the largest slice's switch node that moves vc the most, pump idle at N = 20."""
    names = {1: "polarity+1", -1: "polarity-1"}
    run_together(corner, {name: polarity_deck(corner, sign) for sign, name in names.items()})
    swings = {sign: printed((corner.folder / f"{name}.log").read_text(errors="replace"), "swing")
              for sign, name in names.items()}
    return (1 if swings[1] >= swings[-1] else -1), swings


def compile_logic(corner):
    """The preset wrapper and the RTL, compiled for vvp into the corner's folder."""
    wrapper = ROOT / "benches" / "loop_ctrl.sv"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not wrapper.exists() or not sources:
        raise SimulationError(f"the logic can't run in the loop: {wrapper} or the RTL in {ROOT / 'rtl'} is missing")
    target = corner.folder / "loop_ctrl.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_ctrl", "-o", str(target), str(wrapper)]
                            + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog could not compile the logic: {result.stderr.strip()[:400]}")
    return target.name


def logic_lines(corner, vvp, code, locked, pump):
    """The logic through d_cosim, read through threshold bridges and driving the top through 1 kOhm.

    The analog enable comes from the bench, high from the operating point as in a loop that has been running, so
    the bias and the ring start in their running state; the logic's own en is recorded as a monitor. Without pump,
    pen is held low by the bench as well, for the free-running run.
    """
    vdd = corner.vdd
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    held = {"en": vdd} if pump else {"en": vdd, "pen": 0}
    monitors = MONITORS + list(held)
    driven = [name for name in LOGIC_OUTPUTS if name not in monitors]
    sources = "\n".join(f"vbench_{name} bench_{name} 0 {level:.4g}\nrbench_{name} bench_{name} {name} 1k"
                         for name, level in held.items())
    resistors = "\n".join(f"rdrive_{name} drive_{name} {name} 1k" for name in driven)
    loads = "\n".join(f"cread_{name} {name} 0 2f" for name in LOGIC_INPUTS[1:])
    return f"""* logic: preset wrapper around the RTL, clocked by ref
aread [{" ".join(LOGIC_INPUTS)}] [{digital_in}] logic_in
.model logic_in adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=20p fall_delay=20p)
{loads}
actl [{digital_in}] [{digital_out}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}" "+code={code}" "+locked={int(locked)}"] delay=200p
* Outputs rise and fall in 100 ps and drive through 1 kOhm, like a small standard cell.
adrive [{" ".join(f"d_{name}" for name in driven)}] [{" ".join(f"drive_{name}" for name in driven)}] logic_out
amonitor [{" ".join(f"d_{name}" for name in monitors)}] [{" ".join(f"{name}" if name in MONITORS else f"logic_{name}" for name in monitors)}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
{resistors}
{sources}
"""


def loop_deck(corner, vvp, code, vc, stop, ref_wave, strikes, sign, locked, record, pump=True):
    """The whole loop on transistors at N = 20 with the logic, started with vc and vcap preset.

    Every strike source is placed in every run, with zero charge where there is no deposit, so all the runs share
    their breakpoints and stay identical up to the strike.
    """
    strike_text = "\n".join(strike_line(f"istrike{index}", sign, charge, time)
                            for index, (time, charge) in enumerate(strikes)) or "* no strike"
    points = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in ref_wave)
    outputs = " ".join(RECORD)
    return f"""* loop at N = {RATIO}, code {code}, logic in the loop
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
{logic_lines(corner, vvp, code, locked, pump)}
{strike_text}
* Presets: the filter at the lock voltage, the PFD idle, one ring node low to start the ring, and the divider at
* count 15 with the prescaler's flip-flops low. Left to the operating point, the divider's power-up state changed
* with the length of the run, and the first feedback edge of the free run then missed the others' by 2 ns.
.ic v(vc)={vc:.5f} v(vcap)={vc:.5f} v(xtop.up)=0 v(xtop.dn)=0 v(xtop.ring_out)=0
+ v(xtop.xcount.c3_n)=0 v(xtop.xcount.c2_n)=0 v(xtop.xcount.c1_n)=0 v(xtop.xcount.c0_n)=0
+ v(xtop.xpresc.qa_n)={corner.vdd} v(xtop.xpresc.qb)=0
.control
set num_threads=1
set xtrtol={TRTOL}
save {outputs}
tran 20p {stop:.6g} 0 20p
rusage totiter traniter tranpoints tranaccept tranrej trantime
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {record} {outputs}
.endc
.end
"""


def free_run(corner, vvp, code, vc):
    """The loop with the logic, no reference after the reset edge and the pump held off, for the free frequency.

    The bias and the ring start in their running state, so every output edge from FREE_START on gives the
    free-running frequency, and the first feedback edge sets where the loop runs' reference begins.
    """
    record = corner.folder / "free.txt"
    wave = pulse_wave(corner.vdd, [RESET_EDGE], FREE_STOP)
    run_together(corner, {"free": loop_deck(corner, vvp, code, vc, FREE_STOP, wave, [], 1, False, record,
                                            pump=False)})
    columns = measure.read_columns(record, ["time", "v(fb)", "v(clk_out)"])
    half = corner.vdd / 2
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], half)
    out = measure.rising_edges(columns["time"], columns["v(clk_out)"], half)
    if len(fb) < 1:
        raise SimulationError(f"the free-running loop gave no feedback edge in {FREE_STOP:g} s")
    steady = out[out >= FREE_START]
    if len(steady) < 20:
        raise SimulationError(f"the free-running loop gave {len(steady)} output edges after {FREE_START:g} s")
    return fb[0], out[0], (len(steady) - 1) / (steady[-1] - steady[0])


def reference(corner, first, cycles):
    """Reference edges from first, and a stop 6 ns after the last, before its pulse ends.

    The logic's outputs reach the top only after time zero, and the PFD can come out of the operating point with dn
    high, so a reference edge at RESET_EDGE clears it before pen rises. Then the reference waits for the loop.
    """
    edges = first + REF_PERIOD * np.arange(cycles + 1)
    stop = edges[-1] + 0.3 * REF_PERIOD
    return edges, stop, pulse_wave(corner.vdd, [RESET_EDGE] + list(edges), edges[-1] + 0.6 * REF_PERIOD)


def read_run(corner, record, first):
    """The waveforms of a run, with the rising edges of ref from first on, of fb and of the output."""
    columns = measure.read_columns(record, ["time"] + RECORD)
    half = corner.vdd / 2
    edges = {name: measure.rising_edges(columns["time"], columns[f"v({name})"], half)
             for name in ("ref", "fb", "clk_out")}
    edges["ref"] = edges["ref"][edges["ref"] > first - 1e-9]
    return columns, edges


def level(columns, name, time, vdd):
    return measure.logic_level(columns["time"], columns[f"v({name})"], time, vdd)


def model_parameters(corner):
    """Fitted model parameters at the corner, or None when the fit fails, so that only model_error_pct is lost."""
    try:
        return fit.characterise(corner)
    except (SimulationError, measure.MeasureError) as error:
        print(f"characterise: the model's characterisation failed: {error}", file=sys.stderr)
        return None


def loop(corner):
    # The strike's polarity needs nothing from the preset search, so it runs beside it.
    background = ThreadPoolExecutor(1)
    polarity = background.submit(strike_polarity, corner)
    known = {}
    code = band_code(corner, known)
    vc, gain = tuning_gain(corner, code, known)
    sign, swings = polarity.result()
    figure("code", code)
    figure("kv_mhz_per_v", gain / 1e6)
    figure("strike_sign", sign)
    figure("strike_swing_mv", max(swings.values()) * 1e3)

    # The free-running frequency in the loop corrects the preset, since any error left would settle only with
    # the filter zero's time constant, tens of cycles.
    vvp = compile_logic(corner)
    fb_first, ring_start, frequency_free = free_run(corner, vvp, code, vc)
    figure("preset_error_ppm", (frequency_free / TARGET - 1) * 1e6)
    vc += (TARGET - frequency_free) / gain
    figure("vc_preset_v", vc)

    # At the corrected vc the ring runs at the target from its first edge, which moves the first feedback edge.
    fb_first = ring_start + (fb_first - ring_start) * frequency_free / TARGET

    # The settling run starts with the reference PHASE_LEAD ahead of the first feedback edge and the lock count
    # at zero. The struck runs and their twin start in lock.
    settle_edges, settle_stop, settle_wave = reference(corner, fb_first - PHASE_LEAD, SETTLE_CYCLES)
    struck_edges, struck_stop, struck_wave = reference(corner, fb_first, STRUCK_CYCLES)
    _, twin_stop, twin_wave = reference(corner, fb_first, TWIN_CYCLES)
    strike = struck_edges[QUIET_CYCLES] + STRIKE_DELAY
    names = ["settle", *DEPOSITS, "twin"]
    records = {name: corner.folder / f"{name}.txt" for name in names}
    decks = {"settle": loop_deck(corner, vvp, code, vc, settle_stop, settle_wave, [], sign, False, records["settle"])}
    # The twin is needed only as far as the deposits' recovery is judged, so it stops JUDGE_GAP cycles after
    # the strike and holds no judged window of its own. The 200 fC run stops there too.
    for name in DEPOSITS:
        stop, wave = (struck_stop, struck_wave) if name in JUDGED else (twin_stop, twin_wave)
        decks[name] = loop_deck(corner, vvp, code, vc, stop, wave, [(strike, DEPOSITS[name][1])], sign, True,
                                records[name])
    decks["twin"] = loop_deck(corner, vvp, code, vc, twin_stop, twin_wave, [(strike, 0.0)], sign, True,
                              records["twin"])

    # The model is characterised while the transistor runs go. Its runs only feed model_error_pct, and the
    # settling run sets the bench's length, so they yield to the loop runs.
    running = start_decks(corner, decks)
    try:
        os.nice(10)
        params = model_parameters(corner)
    finally:
        seconds = finish_decks(corner, running)
        background.shutdown()
    for name, value in seconds.items():
        figure(f"cpu_{name}_s", value)

    runs = {name: read_run(corner, record, settle_edges[0] if name == "settle" else struck_edges[0])
            for name, record in records.items()}
    vdd = corner.vdd
    held = {}
    # loss-of-lock flags raised by the logic in any of the runs
    figure("lol_flags", sum(len(measure.rising_edges(columns["time"], columns["v(lol)"], vdd / 2))
                            for columns, _ in runs.values()))
    figure("lock_end_settle", level(runs["settle"][0], "lock", runs["settle"][0]["time"][-1], vdd))

    def judge(name, after):
        columns, edges = runs[name]
        ref = edges["ref"]
        if len(ref) < HOLD_WINDOW + 1 or ref[-(HOLD_WINDOW + 1)] < after:
            raise measure.MeasureError(f"{name}: the cycles that judge lock begin before {after:g} s")
        count, static = measure.hold_cycles(ref, edges["fb"], edges["clk_out"], RATIO, HOLD_WINDOW)
        figure(f"hold_cycles_{name}", count)
        held[name] = count
        return ref, static

    def settling():
        columns, edges = runs["settle"]
        ref, static = judge("settle", settle_edges[0])
        figure("static_phase_ps", static * 1e12)
        figure("power_mw", measure.mean_power(columns["time"], columns["i(vdd)"], vdd, ref[-21], ref[-1]) * 1e3)
        errors = measure.cycle_errors(ref, edges["fb"])
        figure("step_first_error_ps", errors[0] * 1e12)
        rise = measure.rising_edges(columns["time"], columns["v(lock)"], vdd / 2)
        if len(rise) == 0:
            raise measure.MeasureError("the logic's lock output never rose in the settling run")
        figure("settle_lock_cycle", int(np.searchsorted(ref, rise[0])))

    def deposit(name, prefix):
        columns, edges = runs[name]
        # the deposit must come while the logic's lock output is high (design review R18)
        locked = level(columns, "lock", strike, vdd)
        figure(f"lock_at_strike_{name}", locked)
        if not locked:
            raise measure.MeasureError(f"{name}: the logic's lock output was low at the strike")
        if name in JUDGED:
            judge(name, strike + JUDGE_GAP * REF_PERIOD)
        ref = edges["ref"]
        start = struck_edges[0] + 1e-9
        edges_out, phase = measure.output_phase(edges["clk_out"], ref, RATIO, start)
        _, phase_twin = measure.output_phase(runs["twin"][1]["clk_out"], ref, RATIO, start)
        count = min(len(phase), len(phase_twin))
        peak, cycles = measure.deposit_response(edges_out[:count], phase[:count] - phase_twin[:count], ref, strike,
                                                before=QUIET_CYCLES)
        figure(f"{prefix}_peak_ps", peak * 1e12)
        figure(f"{prefix}_recovery_cycles", cycles)

    def agreement():
        if params is None:
            return
        columns, edges = runs["settle"]
        errors = measure.cycle_errors(edges["ref"], edges["fb"])
        model = sv_model.phase_step(corner, params, code, vc, errors[0], SETTLE_CYCLES)
        figure("model_error_pct", measure.model_error(errors[:SETTLE_CYCLES], np.asarray(model)) * 100)

    # A figure that can't be measured is left out, so its row fails, and the others are still given.
    parts = [("settling", settling)]
    parts += [(name, lambda name=name: deposit(name, DEPOSITS[name][0])) for name in DEPOSITS]
    parts += [("agreement", agreement)]
    for label, part in parts:
        try:
            part()
        except (measure.MeasureError, SimulationError, OSError, ValueError) as error:
            print(f"characterise: {label}: {error}", file=sys.stderr)

    if set(held) == set(JUDGED):
        name, count = measure.fewest(held)
        figure("hold_cycles", count)
        print(f"characterise: hold_cycles from the {name} run", file=sys.stderr)
