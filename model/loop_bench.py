"""The loop at 1.0 GHz with the logic in it: a settling run on a behavioural oscillator and divider, and transistor
runs started in lock."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fit
import measure
import noise_budget
import sv_model
from spice import (RATIO, REF_PERIOD, ROOT, TARGET, SimulationError, cth_nodes, figure, finish_decks,
                   icp_nodes, oscillator_deck, printed, pulse_wave, run_together, start_decks)

# ngspice processes of the bench at once, the characterisation's included
BATCH = 4

# run lengths in reference cycles from the first reference edge
# The settling run's phase settles with the filter zero's time, R2 C1 or about 21 reference cycles at tt and
# longer at ss, from a 2 ns start; at ss it still moved by 10 ps over cycles 80 to 100 and lies within 3 ps from
# cycle 130 (doc/notes/loop-settle-step.md)
SETTLE_CYCLES = 150
HOLD_WINDOW = 20
TWIN_CYCLES = 24
STRIKE_CYCLES = 2
RECOVERY_CYCLES = 21
STRUCK_CYCLES = STRIKE_CYCLES + RECOVERY_CYCLES
# the node table's runs (scripts/strikes.py) strike one cycle into the twin's length
QUIET_CYCLES = 1
FIRST_CYCLES = 10
CORRECTION_CYCLES = 5
POWER_CYCLES = 10
# vcap is read this share of a reference period after each reference edge, as the model's step response reads it
VCAP_SAMPLE = 0.9

SETTLE_LEAD = 2e-9
LOCKED_LEAD = 500e-12
STRIKE_DELAY = 5e-9
RESET_EDGE = 10e-12
FREE_STOP = 80e-9
FREE_START = 10e-9
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12
DEPOSITS = {"struck": ("set", 100e-15), "struck200": ("set200", 200e-15)}
# The 200 fC run feeds a stretch row alone, so it runs at the typical corner only, to keep the sign-off's CPU down.
STRETCH_CORNERS = {"struck200": ("tt",)}

# The behavioural oscillator's table spans vc well past where a 2 ns step takes it.
TABLE_SHARES = (0.35, 0.45, 0.50, 0.55, 0.65)
# Its first feedback edge comes on its Nth rising edge (d_fdiv with i_count = 1), and d_osc, started at zero
# phase with a 50 % duty cycle, rises half a period after time zero.
OSC_FIRST_RISE = 0.5
BRIDGE_EDGE = 100e-12
# Settling-run step. At 400 ps the time points around the feedback edge and the pump pulse fell differently in each
# cycle, and the phase in lock jumped by up to 4 ps from one cycle to the next; at 200 ps it moves by 1 ps at most
# at tt, for about 14 % more iterations (the note on the settling run's wobble).
SETTLE_STEP = 200e-12
LOOP_STEP = 25e-12

# logic outputs in the order of the wrapper's ports, and the inputs it reads
LOGIC_INPUTS = ["ref", "fb", "slip", "vhigh", "vlow", "vmid_high", "vmid_low"]
LOGIC_OUTPUTS = (["clr"] + [f"code{bit}" for bit in range(7, -1, -1)] + [f"icp{bit}" for bit in range(4, -1, -1)]
                 + [f"cth{bit}" for bit in range(9, -1, -1)] + [f"p{bit}" for bit in range(3, -1, -1)]
                 + ["s", "pen", "hold", "en", "lock", "lol"])
MONITORS = ["lock", "lol"]
# the ring's code and the counters' ratio, which the settling run has no transistors for
OSCILLATOR_CONTROLS = [f"code{bit}" for bit in range(8)] + [f"p{bit}" for bit in range(4)] + ["s"]
RECORD = ["v(ref)", "v(fb)", "v(clk_out)", "v(vc)", "v(vcap)", "v(lock)", "v(lol)", "i(vdd)"]
SETTLE_RECORD = RECORD[:-1]
# The comparators' input RC nodes on vcap's side. Each input pair's gate charge moves between the evaluation and
# the precharge, so in lock these nodes sit about 3 mV below vcap at the end of an evaluation and relax towards it
# over about 100 ns. Left at vcap by the operating point, they handed vcap about 25 fC over the first ten cycles.
COMPARATOR_INPUTS = ["xcmph.gp", "xcmpl.gn", "xcmpsh.gp", "xcmpsl.gn"]
INPUTS_CYCLES = 30
INPUTS_HOLD = (10e-9, 60e-9)
INPUTS_STEP = 10e-12

# The logic's bridges sit low in the operating point and give the wrapper's preset only after d_cosim's delay and
# one edge, so the lines the preset holds high are driven at their level until this time, well before any reference
# edge, and by the logic from then on.
PRESET_HANDOVER = 1e-9
# ngspice lowers the truncation tolerance trtol from 7 to 1 in any deck with an XSPICE instance, which cuts the
# step at every edge; the loop runs keep the default of every other run here (doc/notes/loop-runtime.md)
TRTOL = 7
# The settling run takes 2: at 7 the charge of the transistor PFD and pump moved with where the time points fell,
# and the phase stuck and slipped by 25 to 35 ps near lock (doc/notes/loop-settle-step.md)
SETTLE_TRTOL = 2


def strike_line(name, sign, charge, time, node="sw4"):
    """A double-exponential current deposit into a node, the largest pump slice's switch node unless named, or out
    of it for sign -1."""
    nodes = f"0 {node}" if sign > 0 else f"{node} 0"
    amplitude = charge / (STRIKE_FALL - STRIKE_RISE)
    return f"{name} {nodes} exp(0 {amplitude:.6g} {time:.6g} {STRIKE_RISE:g} {time:.6g} {STRIKE_FALL:g})"


def oscillator_name(point):
    return f"osc_{point[0]}_{point[1]:.3f}"


def frequencies(corner, points, beside=None):
    """Frequencies at (code, vc) points, at most BATCH decks at a time, with any decks given beside in the first
    batch."""
    beside = dict(beside or {})
    points = list(dict.fromkeys(points))
    found = {}
    while points or beside:
        batch = points[:max(BATCH - len(beside), 0)]
        points = points[len(batch):]
        run_together(corner, {**beside, **{oscillator_name(point): oscillator_deck(corner, *point)
                                          for point in batch}})
        beside = {}
        for point in batch:
            log = (corner.folder / f"{oscillator_name(point)}.log").read_text(errors="replace")
            found[point] = printed(log, "freq")
    return found


def band_code(corner, known, vc=None, beside=None, target=TARGET):
    """The code whose frequency at vc (mid-window unless given) lies nearest the target, with every frequency it
    simulated in known.

    The bank adds equal units of capacitance, so 1/f is close to a straight line in the code. Two codes give the
    line, and neighbouring codes are then tried until the target lies between a code and the next. beside(code)
    names further points to simulate in the same round as the line's code and its neighbours, the table points of
    that code unless given.
    """
    vc = 0.5 * corner.vdd if vc is None else vc
    beside = beside or (lambda code: table_points(corner, code))

    def fetch(*points):
        missing = [point for point in points if point not in known]
        if missing:
            known.update(frequencies(corner, missing))

    def at(code):
        fetch((code, vc))
        return known[(code, vc)]

    fetch((0, vc), (128, vc))
    slope = (1 / at(128) - 1 / at(0)) / 128
    if slope <= 0:
        raise SimulationError(f"the bank does not slow the ring at {vc:.3f} V: {at(0):.4g} Hz at code 0, "
                              f"{at(128):.4g} Hz at code 128")
    code = int(np.clip(round((1 / target - 1 / at(0)) / slope), 0, 254))

    # The line's code is nearly always within one of the answer, so its neighbours and the points beside go in
    # one round; the search below then mostly reads known values.
    nearby = [(near, vc) for near in range(max(code - 1, 0), min(code + 2, 255) + 1)]
    fetch(*nearby, *beside(code))
    for _ in range(8):
        if at(code) < target and code > 0:
            code -= 1
        elif at(code + 1) >= target and code < 254:
            code += 1
        else:
            break
    else:
        raise SimulationError(f"no pair of neighbouring codes brackets {target:g} Hz near code {code} at {vc:.3f} V")
    return code + 1 if abs(at(code + 1) - target) < abs(at(code) - target) else code


def tuning_points(corner, code):
    return [(code, 0.45 * corner.vdd), (code, 0.55 * corner.vdd)]


def table_points(corner, code):
    return [(code, share * corner.vdd) for share in TABLE_SHARES]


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


def oscillator_table(corner, code, known):
    """Control voltages and frequencies of the extracted ring at the code, rising in both."""
    points = table_points(corner, code)
    missing = [point for point in points if point not in known]
    if missing:
        known.update(frequencies(corner, missing))
    volts = np.array([vc for _, vc in points])
    hertz = np.array([known[point] for point in points])
    if np.any(np.diff(hertz) <= 0):
        raise SimulationError(f"code {code} does not speed up with vc across its table: {hertz}")
    return volts, hertz


def polarity_deck(corner, sign):
    return f"""* deposit polarity at the pump's switch node
.include {corner.header}
.include {corner.netlist}
.options method=trap
vdd vdd 0 {corner.vdd}
xvcp 0 vdd 0 vdd vdd {icp_nodes(RATIO)} vc_pump sw4 vdd 0 vcp
vmeter vc_pump vc 0
xlpf vc vcap {icp_nodes(RATIO)} {cth_nodes(RATIO)} vdd 0 lpf
{strike_line("istrike", sign, 100e-15, 2e-9)}
.ic v(vc)={0.5 * corner.vdd} v(vcap)={0.5 * corner.vdd}
.control
set num_threads=1
tran 2p 12n 0 2p
meas tran quiet find v(vc) at=1.9n
meas tran high max v(vc) from=2n to=12n
meas tran low min v(vc) from=2n to=12n
meas tran idle avg i(vmeter) from=1n to=1.9n
meas tran passed integ i(vmeter) from=1.9n to=12n
let swing = max(abs(high - quiet), abs(low - quiet))
let charge = passed - idle * 10.1n
print swing
print charge
.endc
.end
"""


POLARITY = {1: "polarity+1", -1: "polarity-1"}


def polarity_decks(corner):
    return {name: polarity_deck(corner, sign) for sign, name in POLARITY.items()}


def read_polarity(corner):
    """The deposit sign that moves vc most, the swing of each sign and the charge each sent into vc."""
    logs = {sign: (corner.folder / f"{name}.log").read_text(errors="replace") for sign, name in POLARITY.items()}
    swings = {sign: printed(log, "swing") for sign, log in logs.items()}
    charges = {sign: printed(log, "charge") for sign, log in logs.items()}
    return (1 if swings[1] >= swings[-1] else -1), swings, charges


def strike_polarity(corner):
    """The sign of the deposit at the largest slice's switch node that moves vc the most, pump idle at N = 20."""
    run_together(corner, polarity_decks(corner))
    sign, swings, _ = read_polarity(corner)
    return sign, swings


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


def preset_levels(code, vdd, ratio=RATIO):
    """The levels at which the wrapper's preset drives the logic's outputs at the ratio, by line."""
    levels = {"clr": 0.0, "hold": 0.0, "pen": vdd, "s": vdd * (ratio & 1)}
    levels.update({f"code{bit}": vdd * (code >> bit & 1) for bit in range(8)})
    levels.update({f"icp{bit}": vdd * (ratio >> bit & 1) for bit in range(5)})
    levels.update({f"cth{unit}": vdd * (unit + 10 < ratio) for unit in range(10)})
    levels.update({f"p{bit}": vdd * (ratio >> (bit + 1) & 1) for bit in range(4)})
    return levels


def logic_lines(corner, vvp, code, locked, pump, unused=(), held_start=False):
    """The logic through d_cosim, read through threshold bridges and driving the top through 1 kOhm.

    The analog enable comes from the bench, high from the operating point as in a loop that has been running, so
    the bias and the ring start in their running state; the logic's own en is recorded as a monitor. Without pump,
    pen is held low by the bench as well, for the free-running run. Outputs named in unused stay digital. With
    held_start, the lines that the preset drives high are at their level from the operating point as well.
    """
    vdd = corner.vdd
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    held = {"en": vdd} if pump else {"en": vdd, "pen": 0}
    monitors = MONITORS + list(held)
    driven = [name for name in LOGIC_OUTPUTS if name not in monitors and name not in unused]
    levels = preset_levels(code, vdd)
    sources = "\n".join(f"vbench_{name} bench_{name} 0 {level:.4g}\nrbench_{name} bench_{name} {name} 1k"
                         for name, level in held.items())
    resistors = []
    for name in driven:
        if held_start and levels[name] > 0:
            resistors.append(f"bpreset_{name} preset_{name} 0 v = time < {PRESET_HANDOVER:g} ? {levels[name]:.4g} : "
                             f"v(drive_{name})\nrdrive_{name} preset_{name} {name} 1k")
        else:
            resistors.append(f"rdrive_{name} drive_{name} {name} 1k")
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
{chr(10).join(resistors)}
{sources}
"""


def control_lines(corner, stop, step, record, outputs, trtol=TRTOL):
    return f""".control
set num_threads=1
set xtrtol={trtol}
save {" ".join(outputs)}
tran {step:g} {stop:.6g} 0 {step:g}
rusage totiter traniter tranpoints tranaccept tranrej trantime
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {record} {" ".join(outputs)}
.endc
.end
"""


def loop_deck(corner, vvp, code, vc, stop, ref_wave, strikes, sign, locked, record, pump=True, inputs=None):
    """The whole loop on transistors at N = 20 with the logic, started with vc and vcap preset.

    Every strike source is placed in every run, with zero charge where there is no deposit, so all the runs share
    their breakpoints and stay identical up to the strike. inputs (comparator_start) presets the comparators'
    input nodes to their locked state as well.
    """
    strike_text = "\n".join(strike_line(f"istrike{index}", sign, charge, time)
                            for index, (time, charge) in enumerate(strikes)) or "* no strike"
    points = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in ref_wave)
    rises = [time for (time, level), (_, following) in zip(ref_wave, ref_wave[1:]) if level <= 0 < following]
    start, inputs_line = vc, ""
    if inputs and rises:
        start, presets = input_presets(inputs, vc, rises[0])
        inputs_line = f"\n+ {presets}"
    return f"""* loop at N = {RATIO}, code {code}, logic in the loop
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/cells/gorset_analog.sp
* KLU solves this circuit's matrix in 14 % less time than the default solver, with the same waveforms
.options method=trap klu
vdd vdd 0 {corner.vdd}
vref ref_source 0 pwl({points})
rref ref_source ref 200
xtop ref clk_out fb vc vcap sw4 slip vhigh vlow vmid_high vmid_low pen en hold clr
+ icp4 icp3 icp2 icp1 icp0 cth9 cth8 cth7 cth6 cth5 cth4 cth3 cth2 cth1 cth0
+ code7 code6 code5 code4 code3 code2 code1 code0 p3 p2 p1 p0 s vdd 0 gorset_analog
cload clk_out 0 100f
* Lines that the preset drives high take their level from the operating point, as in a loop that has been running.
{logic_lines(corner, vvp, code, locked, pump, held_start=True)}
{strike_text}
* Presets: the filter at the lock voltage, the PFD idle, one ring node low to start the ring, and the divider at
* count 15 with the prescaler's flip-flops low. Left to the operating point, the divider's power-up state changed
* with the length of the run, and the first feedback edge of the free run then missed the others' by 2 ns.
* The PFD's flip-flops are preset to their reset state, masters and slaves. With up and dn alone preset, they sat
* halfway in the operating point and both outputs rose at time zero, and up was still high when pen rose, which
* lifted vc by about 20 mV.
.ic v(vc)={start:.6f} v(vcap)={start:.6f} v(xtop.up)=0 v(xtop.dn)=0 v(xtop.ring_out)=0
+ v(xtop.xpfd.uq)=0 v(xtop.xpfd.dq)=0 v(xtop.xpfd.um2)=0 v(xtop.xpfd.dm2)=0
+ v(xtop.xcount.c3_n)=0 v(xtop.xcount.c2_n)=0 v(xtop.xcount.c1_n)=0 v(xtop.xcount.c0_n)=0
+ v(xtop.xpresc.qa_n)={corner.vdd} v(xtop.xpresc.qb)=0{inputs_line}
{control_lines(corner, stop, LOOP_STEP, record, RECORD)}"""


def settle_logic(corner, vvp, code, ratio):
    """The logic's lines for the settling run, preset to the ratio, so that icp and cth follow it."""
    lines = logic_lines(corner, vvp, code, False, True, unused=OSCILLATOR_CONTROLS)
    plusargs = f'"+code={code}" "+locked=0"]'
    if lines.count(plusargs) != 1:
        raise SimulationError(f"the logic's lines hold no single {plusargs} to add the ratio to")
    return lines.replace(plusargs, f'"+code={code}" "+locked=0" "+ratio={ratio}"]')


def settle_deck(corner, vvp, code, vc, table, delay, stop, ref_wave, record, ratio=RATIO, step=SETTLE_STEP):
    """The loop at N = ratio with d_osc and d_fdiv in place of vtoi, ring, clkbuf, prescaler and counters.

    The rest is wired as in gorset_analog, on transistors, and the logic runs through d_cosim, preset to the
    ratio. code and table are the ring's at that ratio's output frequency. The oscillator's output is bridged to
    clk_out only so that the output edges of each cycle are counted.
    """
    if not 10 <= ratio <= 20:
        raise SimulationError(f"the settling run takes N = 10 to 20, not {ratio}")
    vdd = corner.vdd
    volts, hertz = table
    points = " ".join(f"{time:.6g} {level:.4g}" for time, level in ref_wave)
    return f"""* settling loop at N = {ratio}, code {code}: behavioural oscillator and divider, logic in the loop
.include {corner.header}
.include {corner.netlist}
* KLU takes 9 % less CPU on this deck than the default solver, with the final 20 cycles within 0.1 ps
.options method=trap klu
vdd vdd 0 {vdd}
vref ref_source 0 pwl({points})
rref ref_source ref 200

* phase detector, hardened pump and filter
xpfd ref fb up upb dn dnb vdd 0 pfd
xvcp up upb dn dnb pen icp4 icp3 icp2 icp1 icp0 vc sw4 vdd 0 vcp
xlpf vc vcap icp4 icp3 icp2 icp1 icp0 cth9 cth8 cth7 cth6 cth5 cth4 cth3 cth2 cth1 cth0 vdd 0 lpf

* bias, with vtoi's tail mirror on ibp and its input device on vc as their loads
xbias en ibn ibp vdd 0 bias
xtaild ibp ibp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 0 ibp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail2 0 ibp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvcload 0 vc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window, step comparators and lock window
xwin vh vl vmid vsh vsl hold vcap vdd 0 vwin
xcmph ref vcap vh vhigh vhighb vdd 0 cmp
xcmpl ref vl vcap vlow vlowb vdd 0 cmp
xcmpsh ref vcap vsh vmid_high vmid_highb vdd 0 cmp
xcmpsl ref vsl vcap vmid_low vmid_lowb vdd 0 cmp
xlock ref up dn clr slip ibn vdd 0 lockwin
cw_up up 0 4f
cw_dn dn 0 4f
cw_vc vc 0 10f
cw_fb fb 0 4f

* oscillator and divide-by-20 from the extracted ring's tuning points and the free run's divider delay
aosc %v(vc) osc_digital oscillator
.model oscillator d_osc(cntl_array=[{" ".join(f"{value:.6g}" for value in volts)}]
+ freq_array=[{" ".join(f"{value:.9g}" for value in hertz)}] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
adiv osc_digital fb_digital divider
.model divider d_fdiv(div_factor={ratio} high_cycles={ratio // 2} i_count=1 rise_delay={delay:.6g}
+ fall_delay={delay:.6g})
abridge [fb_digital osc_digital] [fb_drive clk_out] osc_bridge
.model osc_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={BRIDGE_EDGE:g}
+ t_fall={BRIDGE_EDGE:g})
rfb fb_drive fb 1k

{settle_logic(corner, vvp, code, ratio)}
* The PFD's flip-flops are preset to their reset state, masters and slaves: fb's bridge is high in the operating
* point, so a master left holding a one passes it to its slave at time zero and holds the pump on until the first
* edge, which drove vc out of the oscillator's table at ss and ff.
.ic v(vc)={vc:.5f} v(vcap)={vc:.5f} v(up)=0 v(dn)=0 v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.um2)=0 v(xpfd.dm2)=0
{control_lines(corner, stop, step, record, SETTLE_RECORD, SETTLE_TRTOL)}"""


def settle_first_feedback(table, vc, delay, ratio=RATIO):
    """Where the settling run's first feedback edge falls with vc held at its preset."""
    frequency = float(np.interp(vc, *table))
    return (OSC_FIRST_RISE + ratio - 1) / frequency + delay + BRIDGE_EDGE / 2


def inputs_deck(corner, vc, record):
    """The window and the four comparators on the filter at N = RATIO, started at vc, clocked by ref for
    INPUTS_CYCLES cycles and then left evaluating."""
    vdd = corner.vdd
    edges = 5e-9 + REF_PERIOD * np.arange(INPUTS_CYCLES)
    stop = edges[-1] + REF_PERIOD / 2 + INPUTS_HOLD[1] + 1e-9
    points = " ".join(f"{time:.6g} {level:.4g}" for time, level in pulse_wave(vdd, list(edges), stop))
    nodes = " ".join(f"v({node})" for node in COMPARATOR_INPUTS)
    return f"""* comparators' input nodes in lock, vcap held at {vc:.5f} V
.include {corner.header}
.include {corner.netlist}
.options method=trap
vdd vdd 0 {vdd}
vref ref_source 0 pwl({points})
rref ref_source ref 200
xlpf vc vcap {icp_nodes(RATIO)} {cth_nodes(RATIO)} vdd 0 lpf
cw_vc vc 0 10f
xwin vh vl vmid vsh vsl 0 vcap vdd 0 vwin
xcmph ref vcap vh vhigh vhighb vdd 0 cmp
xcmpl ref vl vcap vlow vlowb vdd 0 cmp
xcmpsh ref vcap vsh vmid_high vmid_highb vdd 0 cmp
xcmpsl ref vsl vcap vmid_low vmid_lowb vdd 0 cmp
.ic v(vc)={vc:.5f} v(vcap)={vc:.5f}
.control
set num_threads=1
tran {INPUTS_STEP:g} {stop:.6g} 0 {INPUTS_STEP:g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {record} v(ref) v(vcap) {nodes}
.endc
.end
"""


def read_inputs(record, vdd):
    """Each comparator input node's offset from vcap at the end of the last evaluation, the time constant with which
    it relaxes towards vcap once ref stays low, and the share of each volt of that relaxation that vcap gives up.

    The share is the whole filter's: vcap's fall over the hold against the four nodes' rise.
    """
    names = [f"v({node})" for node in COMPARATOR_INPUTS]
    columns = measure.read_columns(record, ["time", "v(ref)", "v(vcap)"] + names)
    time = columns["time"]
    rises = measure.rising_edges(time, columns["v(ref)"], vdd / 2)
    falls = measure.rising_edges(time, -columns["v(ref)"], -vdd / 2)
    if len(rises) != INPUTS_CYCLES or len(falls) != INPUTS_CYCLES or falls[-1] < rises[-1]:
        raise measure.MeasureError(f"the comparators' run has {len(rises)} rising and {len(falls)} falling "
                                   f"reference edges, not {INPUTS_CYCLES} of each")
    hold = falls[-1] + np.array(INPUTS_HOLD)
    fall = -np.diff(np.interp(hold, time, columns["v(vcap)"]))[0]
    rise = sum(np.diff(np.interp(hold, time, columns[name]))[0] for name in names)
    if not (fall * rise > 0 and abs(fall) < abs(rise)):
        raise measure.MeasureError(f"vcap moved by {-fall * 1e6:.2f} uV over the hold while the comparators' inputs "
                                   f"moved by {rise * 1e6:.2f} uV, so the filter's share can't be read")
    share = float(fall / rise)
    found = {}
    for node, name in zip(COMPARATOR_INPUTS, names):
        offset = columns[name] - columns["v(vcap)"]
        end = float(np.interp(rises[-1] - 0.3e-9, time, offset))
        early, late = np.interp(hold, time, offset)
        if not (early * late > 0 and abs(late) < abs(early)):
            raise measure.MeasureError(f"{node} does not relax towards vcap once ref stays low "
                                       f"({early * 1e3:.3f} then {late * 1e3:.3f} mV)")
        found[node] = (end, float((INPUTS_HOLD[1] - INPUTS_HOLD[0]) / np.log(early / late)), share)
    return found


def comparator_start(corner):
    """The comparators' input offsets, time constants and the filter's share from the run beside the free run."""
    return read_inputs(corner.folder / "inputs.txt", corner.vdd)


def input_presets(inputs, vc, first):
    """The filter's start and the initial conditions of the comparators' input nodes for a run whose first
    reference edge is at first.

    ref is low from time zero to that edge, so each node starts further from vcap by its relaxation over that time
    and reaches its locked offset at the edge. The charge the nodes draw meanwhile comes from the filter, which
    starts that much higher.
    """
    start = vc - sum(share * offset * (np.exp(first / tau) - 1) for offset, tau, share in inputs.values())
    text = " ".join(f"v(xtop.{node})={vc + offset * np.exp(first / tau):.5f}"
                    for node, (offset, tau, _) in inputs.items())
    return float(start), text


def free_run(corner, vvp, code, vc):
    """The loop with the logic, no reference and the pump held off, for the free frequency.

    The bias and the ring start in their running state, so every output edge from FREE_START on gives the
    free-running frequency, and the first feedback edge sets where the loop runs' reference begins. The
    comparators' run for their input presets (comparator_start) goes beside it.
    """
    record = corner.folder / "free.txt"
    wave = pulse_wave(corner.vdd, [], FREE_STOP)
    run_together(corner, {"free": loop_deck(corner, vvp, code, vc, FREE_STOP, wave, [], 1, False, record,
                                           pump=False),
                          "inputs": inputs_deck(corner, vc, corner.folder / "inputs.txt")})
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


def free_divider_delay(corner):
    """The free run's delay from an output edge to its feedback edge, within one output period."""
    columns = measure.read_columns(corner.folder / "free.txt", ["time", "v(fb)", "v(clk_out)"])
    half = corner.vdd / 2
    out = measure.rising_edges(columns["time"], columns["v(clk_out)"], half)
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], half)
    return measure.divider_delay(out[out >= FREE_START], fb[fb >= FREE_START])


def reference(corner, first, cycles, reset=False):
    """Reference edges from first, and a stop 6 ns after the last, before its pulse ends.

    The PFD starts idle in every run, so the reference simply waits for the loop. An edge at time zero (reset) is
    left out unless asked for.
    """
    edges = first + REF_PERIOD * np.arange(cycles + 1)
    stop = edges[-1] + 0.3 * REF_PERIOD
    return edges, stop, pulse_wave(corner.vdd, [RESET_EDGE] * reset + list(edges), edges[-1] + 0.6 * REF_PERIOD)


def read_run(corner, record, first, names=RECORD):
    """The waveforms of a run, with the rising edges of ref from first on, of fb and of the output."""
    columns = measure.read_columns(record, ["time"] + list(names))
    half = corner.vdd / 2
    edges = {name: measure.rising_edges(columns["time"], columns[f"v({name})"], half)
             for name in ("ref", "fb", "clk_out")}
    edges["ref"] = edges["ref"][edges["ref"] > first - 1e-9]
    return columns, edges


def level(columns, name, time, vdd):
    return measure.logic_level(columns["time"], columns[f"v({name})"], time, vdd)


def finish_each(corner, running):
    """Wait for every started deck. Returns the CPU seconds of each that ran and the failure of each that did not."""
    seconds, failures = {}, {}
    for child in running:
        try:
            seconds.update(finish_decks(corner, [child]))
        except SimulationError as error:
            failures[child.name] = str(error)
    return seconds, failures


def characterised(corner):
    """Fitted model parameters at the corner, or None when the fit fails, so that only the model's figures are
    lost."""
    try:
        return fit.characterise(corner, every_temperature=False)
    except (SimulationError, measure.MeasureError) as error:
        print(f"characterise: the model's characterisation failed: {error}", file=sys.stderr)
        return None


def model_lock_vc(params, code):
    """The vc at which the model's oscillator table runs the code at the target, as the model reads its table.

    The model's table and the transistor ring differ by a few tenths of a percent at the transistors' preset vc.
    """
    scalars, table = noise_budget.read_params(params)
    vcs, frequencies_at = noise_budget.column(table, scalars["temp"], code)
    if np.any(np.diff(frequencies_at) <= 0) or not frequencies_at[0] <= TARGET <= frequencies_at[-1]:
        raise SimulationError(f"the model's table does not reach {TARGET:g} Hz monotonically at code {code}")
    low, high = float(vcs[0]), float(vcs[-1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if noise_budget.table_frequency(table, scalars["temp"], code, middle) < TARGET:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def loop(corner):
    vdd = corner.vdd
    middle = 0.5 * vdd

    # The model's characterisation needs no code, so it runs from the start beside the preset search and the free
    # run, on whatever cores the bench is given.
    background = ThreadPoolExecutor(1)
    fitting = background.submit(characterised, corner)

    # Preset: the deposit's polarity runs beside the search's first two codes.
    known = {}
    known.update(frequencies(corner, [(0, middle), (128, middle)], beside=polarity_decks(corner)))
    sign, swings, charges = read_polarity(corner)
    code = band_code(corner, known)
    vc, gain = tuning_gain(corner, code, known)
    table = oscillator_table(corner, code, known)
    charge = charges[sign]
    figure("code", code)
    figure("kv_mhz_per_v", gain / 1e6)
    figure("strike_sign", sign)
    figure("strike_swing_mv", max(swings.values()) * 1e3)
    figure("deposit_charge_fc", abs(charge) * 1e15)

    # The free run corrects the preset, since any error left would settle only with the filter zero's time
    # constant, tens of cycles.
    vvp = compile_logic(corner)
    try:
        fb_first, ring_start, frequency_free = free_run(corner, vvp, code, vc)
        delay = free_divider_delay(corner)
        inputs = comparator_start(corner)
    finally:
        params = fitting.result()
        background.shutdown()
    figure("preset_error_ppm", (frequency_free / TARGET - 1) * 1e6)
    figure("div_delay_ps", delay * 1e12)

    # The behavioural oscillator takes the ring's tuning points scaled to the free run, so that it too runs at the
    # target at the corrected vc.
    scale = frequency_free / float(np.interp(vc, *table))
    table = (table[0], table[1] * scale)
    figure("osc_table_scale", scale)
    vc += (TARGET - frequency_free) / gain
    figure("vc_preset_v", vc)

    # At the corrected vc the ring runs at the target from its first edge, which moves the first feedback edge.
    fb_first = ring_start + (fb_first - ring_start) * frequency_free / TARGET

    settle_edges, settle_stop, settle_wave = reference(
        corner, settle_first_feedback(table, vc, delay) - SETTLE_LEAD, SETTLE_CYCLES, reset=False)
    locked_edges, twin_stop, twin_wave = reference(corner, fb_first - LOCKED_LEAD, TWIN_CYCLES)
    _, struck_stop, struck_wave = reference(corner, fb_first - LOCKED_LEAD, STRUCK_CYCLES)
    strike = locked_edges[STRIKE_CYCLES] + STRIKE_DELAY
    corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
    deposits = {name: value for name, value in DEPOSITS.items()
                if corner_name in STRETCH_CORNERS.get(name, (corner_name,))}
    names = ["settle", "twin", *deposits]
    records = {name: corner.folder / f"{name}.txt" for name in names}
    decks = {"settle": settle_deck(corner, vvp, code, vc, table, delay, settle_stop, settle_wave,
                                   records["settle"]),
             "twin": loop_deck(corner, vvp, code, vc, twin_stop, twin_wave, [(strike, 0.0)], sign, True,
                               records["twin"], inputs=inputs)}
    for name, (_, deposit) in deposits.items():
        decks[name] = loop_deck(corner, vvp, code, vc, struck_stop, struck_wave, [(strike, deposit)], sign, True,
                                records[name], inputs=inputs)

    started = start_decks(corner, decks)
    seconds, failures = finish_each(corner, started)
    for name, value in seconds.items():
        figure(f"cpu_{name}_s", value)

    # A failed run loses only the figures that read it; the bench still fails at the end.
    runs = {}
    for name in names:
        if name in failures:
            print(f"characterise: {failures[name]}", file=sys.stderr)
            continue
        first, record = (settle_edges[0], SETTLE_RECORD) if name == "settle" else (locked_edges[0], RECORD)
        try:
            runs[name] = read_run(corner, records[name], first, record)
        except (measure.MeasureError, OSError) as error:
            failures[name] = f"{name}: {error}"
            print(f"characterise: {failures[name]}", file=sys.stderr)
    flags = {}
    for name, (columns, _) in runs.items():
        flags[name] = len(measure.rising_edges(columns["time"], columns["v(lol)"], vdd / 2))
        figure(f"lol_flags_{name}", flags[name])
    if len(flags) == len(names):
        figure("lol_flags", sum(flags.values()))
    measured = {}

    def run(name):
        if name not in runs:
            raise measure.MeasureError(f"the {name} run gave no record")
        return runs[name]

    def settling():
        columns, edges = run("settle")
        ref = edges["ref"]
        if len(ref) != SETTLE_CYCLES + 1:
            raise measure.MeasureError(f"settle: {len(ref)} reference edges, not {SETTLE_CYCLES + 1}")
        errors = measure.cycle_errors(ref, edges["fb"])
        figure("step_first_error_ps", errors[0] * 1e12)
        figure("settle_div_delay_ps", measure.divider_delay(edges["clk_out"], edges["fb"]) * 1e12)
        low, high = float(np.min(columns["v(vc)"])), float(np.max(columns["v(vc)"]))
        figure("settle_vc_min_v", low)
        figure("settle_vc_max_v", high)
        if low < table[0][0] or high > table[0][-1]:
            raise measure.MeasureError(f"settle: vc ran from {low:.3f} to {high:.3f} V, outside the oscillator's "
                                       f"table of {table[0][0]:.3f} to {table[0][-1]:.3f} V")
        count, static = measure.hold_cycles(ref, edges["fb"], edges["clk_out"], RATIO, HOLD_WINDOW)
        figure("hold_cycles", count)
        figure("static_phase_ps", static * 1e12)
        figure("settle_spread_ps", measure.phase_spread(ref, edges["fb"], HOLD_WINDOW) * 1e12)
        rise = measure.rising_edges(columns["time"], columns["v(lock)"], vdd / 2)
        if len(rise) == 0:
            raise measure.MeasureError("settle: the logic's lock output never rose")
        figure("settle_lock_cycle", int(np.searchsorted(ref, rise[0])))

    def twin():
        columns, edges = run("twin")
        ref = edges["ref"]
        if len(ref) != TWIN_CYCLES + 1:
            raise measure.MeasureError(f"twin: {len(ref)} reference edges, not {TWIN_CYCLES + 1}")
        figure("count_errors", measure.count_errors(ref, edges["fb"], edges["clk_out"], RATIO, FIRST_CYCLES))
        errors = measure.cycle_errors(ref[:TWIN_CYCLES], edges["fb"])
        vcs = measure.samples_at(columns["time"], columns["v(vc)"], ref[:TWIN_CYCLES])
        figure("twin_first_error_ps", errors[0] * 1e12)
        figure("correction_sign", measure.correction_sign(errors, vcs, CORRECTION_CYCLES))
        power = measure.mean_power(columns["time"], columns["i(vdd)"], vdd, ref[-(POWER_CYCLES + 1)], ref[-1])
        figure("power_mw", power * 1e3)
        vcaps = measure.samples_at(columns["time"], columns["v(vcap)"], ref[:TWIN_CYCLES] + VCAP_SAMPLE * REF_PERIOD)
        measured["errors"], measured["vcaps"] = errors, vcaps

    def deposit(name, prefix):
        columns, edges = run(name)
        locked = level(columns, "lock", strike, vdd)
        figure(f"lock_at_strike_{name}", locked)
        if not locked:
            raise measure.MeasureError(f"{name}: the logic's lock output was low at the strike")
        ref = edges["ref"]
        start = locked_edges[0] + 1e-9
        edges_out, phase = measure.output_phase(edges["clk_out"], ref, RATIO, start)
        _, phase_twin = measure.output_phase(run("twin")[1]["clk_out"], ref, RATIO, start)
        count = min(len(phase), len(phase_twin))
        displacement = phase[:count] - phase_twin[:count]
        try:
            peak, cycles = measure.deposit_response(edges_out[:count], displacement, ref, strike,
                                                    before=STRIKE_CYCLES)
        except measure.MeasureError:
            # The peak stands without a recovery, whose row then fails; the last displacement says how far off.
            peak, last = measure.phase_excursion(edges_out[:count], displacement, ref, strike, before=STRIKE_CYCLES)
            figure(f"{prefix}_peak_ps", peak * 1e12)
            figure(f"{prefix}_last_ps", last * 1e12)
            measured[prefix] = peak
            raise
        figure(f"{prefix}_peak_ps", peak * 1e12)
        figure(f"{prefix}_recovery_cycles", cycles)
        measured[prefix] = peak

    def step_agreement():
        if params is None:
            raise measure.MeasureError("no fitted parameters, so the model was not run")
        if "errors" not in measured:
            raise measure.MeasureError("no twin record to compare")

        # The model starts at its own lock voltage with the twin's first error, so that the table's small frequency
        # error at the transistors' vc is left out. The phase records are taken from their own last cycles, which
        # stand for the two static leads, and vcap from the voltage each side was started at, its lock. The model
        # runs as long as the settling run, whose last cycles give the static leads.
        errors, vcaps = measured["errors"], measured["vcaps"]
        own = model_lock_vc(params, code)
        figure("model_lock_vc_v", own)
        phase_model, vcap_model = sv_model.step_response(corner, params, code, own, errors[0], SETTLE_CYCLES)
        phase_model, vcap_model = np.array(phase_model), np.array(vcap_model)
        figure("model_step_ps", (phase_model[0] - phase_model[TWIN_CYCLES - 1]) * 1e12)
        figure("twin_step_ps", (errors[0] - errors[-1]) * 1e12)
        figure("model_error_pct", measure.model_error(errors, phase_model[:TWIN_CYCLES]) * 100)
        figure("model_vc_error_pct", measure.model_vc_error(errors, vcaps - vc, phase_model[:TWIN_CYCLES],
                                                            vcap_model[:TWIN_CYCLES] - own) * 100)

        columns, edges = run("settle")
        _, static = measure.hold_cycles(edges["ref"], edges["fb"], edges["clk_out"], RATIO, HOLD_WINDOW)
        model_static, static_error = measure.static_lead_error(phase_model, static, HOLD_WINDOW)
        figure("model_static_lead_ps", model_static * 1e12)
        figure("model_static_lead_error_ps", static_error * 1e12)

    def deposit_agreement():
        if params is None:
            raise measure.MeasureError("no fitted parameters, so the model was not run")
        if "set" not in measured:
            raise measure.MeasureError("no 100 fC peak to compare")
        peak = abs(sv_model.deposit_peak(corner, params, code, vc, charge))
        figure("deposit_model_peak_ps", peak * 1e12)
        figure("deposit_model_error_pct", measure.share_error(peak, measured["set"]) * 100)

    # A figure that can't be measured is left out, so its row fails, and the others are still given.
    parts = [("settle", settling), ("twin", twin)]
    parts += [(name, lambda name=name: deposit(name, DEPOSITS[name][0])) for name in deposits]
    parts += [("agreement", step_agreement), ("deposit agreement", deposit_agreement)]
    for label, part in parts:
        try:
            part()
        except (measure.MeasureError, SimulationError, OSError, ValueError) as error:
            print(f"characterise: {label}: {error}", file=sys.stderr)
    if failures:
        raise SimulationError("; ".join(failures.values()))
