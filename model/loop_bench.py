"""The closed transistor loop at 1.0 GHz, started from a preset with a phase error and struck at the pump."""

import sys

import numpy as np

import measure
from spice import (RATIO, REF_PERIOD, ROOT, TARGET, SimulationError, code_nodes, cth_nodes, figure, frequency,
                   icp_nodes, ngspice, printed, pulse_wave, ratio_nodes, run_together)

# loop run, in reference cycles after the pump is enabled
STRIKE_CYCLE = 30
STRIKE200_CYCLE = 55
END_CYCLE = 83
PHASE_LEAD = 2e-9
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12


def strike_line(name, sign, charge, time):
    """A double-exponential current deposit into the largest pump slice's switch node, or out of it for sign -1."""
    nodes = "0 sw4" if sign > 0 else "sw4 0"
    amplitude = charge / (STRIKE_FALL - STRIKE_RISE)
    return f"{name} {nodes} exp(0 {amplitude:.6g} {time:.6g} {STRIKE_RISE:g} {time:.6g} {STRIKE_FALL:g})"


def band_code(corner):
    """The code whose frequency at mid-window lies nearest the target.

    The bank adds equal units of capacitance, so 1/f is close to a straight line in the code. Two codes give the
    line, and neighbouring codes are then tried until the target lies between a code and the next.
    """
    middle = 0.5 * corner.vdd
    known = {}

    def at(code):
        if code not in known:
            known[code] = frequency(corner, code, middle)
        return known[code]

    slope = (1 / at(128) - 1 / at(0)) / 128
    if slope <= 0:
        raise SimulationError(f"the bank does not slow the ring: {at(0):.4g} Hz at code 0, {at(128):.4g} Hz at code 128")
    code = int(np.clip(round((1 / TARGET - 1 / at(0)) / slope), 0, 254))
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


def tuning_gain(corner, code):
    """Frequency and its slope against vc at mid-window, from points 0.05 vdd either side."""
    low, high = 0.45 * corner.vdd, 0.55 * corner.vdd
    f_low, f_high = frequency(corner, code, low), frequency(corner, code, high)
    if f_high <= f_low:
        raise SimulationError(f"code {code} does not speed up with vc: {f_low:.4g} Hz at {low:.3f} V, {f_high:.4g} Hz at {high:.3f} V")
    gain = (f_high - f_low) / (high - low)
    return low + (TARGET - f_low) / gain, gain


def strike_polarity(corner):
    """The sign of the deposit at the largest slice's switch node that moves vc the most, pump idle at N = 20."""
    swings = {}
    for sign in (1, -1):
        output = ngspice(corner, f"polarity{sign:+d}", f"""* deposit polarity at the pump's switch node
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
""")
        swings[sign] = printed(output, "swing")
    return (1 if swings[1] >= swings[-1] else -1), swings


def loop_deck(corner, code, vc, stop, ref_wave, pen_on, strikes, sign, record):
    """The whole loop on transistors at N = 20, started with vc and vcap preset."""
    strike_text = "\n".join(strike_line(f"istrike{index}", sign, charge, time)
                            for index, (time, charge) in enumerate(strikes)) or "* no strike"
    points = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in ref_wave)
    pen_line = f"vpen pen 0 pwl(0 0 {pen_on:.6g} 0 {pen_on + 100e-12:.6g} {corner.vdd})" if pen_on < stop else "vpen pen 0 0"
    return f"""* loop at N = {RATIO}, code {code}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/cells/gorset_analog.sp
.options method=trap
vdd vdd 0 {corner.vdd}
vref ref_source 0 pwl({points})
rref ref_source ref 200
{pen_line}
vclr clr 0 0
xtop ref clk_out fb vc vcap sw4 slip vhigh vlow vmid_high vmid_low pen vdd 0 0 {icp_nodes(RATIO)} {cth_nodes(RATIO)}
+ {code_nodes(code)} {ratio_nodes(RATIO)} vdd 0 gorset_analog
cload clk_out 0 100f
{strike_text}
* Presets: the filter at the lock voltage, the PFD idle and one ring node low to start the ring.
.ic v(vc)={vc:.5f} v(vcap)={vc:.5f} v(xtop.up)=0 v(xtop.dn)=0 v(xtop.ring_out)=0
.control
set num_threads=1
save v(ref) v(fb) v(clk_out) v(xtop.up) v(xtop.dn) v(vc) i(vdd)
tran 20p {stop:.6g} 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {record} v(ref) v(fb) v(clk_out) v(xtop.up) v(xtop.dn) v(vc) i(vdd)
.endc
.end
"""


def plan_start(corner, code, vc):
    """A free-running first run with the pump off and no reference, which gives the feedback edges and frequency.

    The reference then starts PHASE_LEAD ahead of a feedback edge. If the PFD was left holding dn by earlier
    feedback edges, one more reference edge clears it first.
    """
    record = corner.folder / "start.txt"
    ngspice(corner, "start", loop_deck(corner, code, vc, 60e-9, [(0, 0), (60e-9, 0)], 60e-9, [], 1, record))
    columns = measure.read_columns(record, ["time", "v(fb)", "v(clk_out)", "v(xtop.dn)"])
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], corner.vdd / 2)
    out = measure.rising_edges(columns["time"], columns["v(clk_out)"], corner.vdd / 2)
    later = fb[fb >= 12e-9]
    steady = out[out >= 20e-9]
    if len(later) < 2 or len(steady) < 10:
        raise SimulationError(f"the free-running loop gave {len(fb)} feedback and {len(out)} output edges in 60 ns")
    first = later[0] - PHASE_LEAD
    dn_held = np.interp(first - 6e-9, columns["time"], columns["v(xtop.dn)"]) > corner.vdd / 2
    frequency_free = (len(steady) - 1) / (steady[-1] - steady[0])
    return first, dn_held, frequency_free


def loop(corner):
    code = band_code(corner)
    vc, gain = tuning_gain(corner, code)
    sign, swings = strike_polarity(corner)
    figure("code", code)
    figure("kv_mhz_per_v", gain / 1e6)
    figure("strike_sign", sign)
    figure("strike_swing_mv", max(swings.values()) * 1e3)

    # The free-running frequency in the loop corrects the preset, since any error left would settle only with
    # the filter zero's time constant, tens of cycles.
    first, dn_held, frequency_free = plan_start(corner, code, vc)
    figure("preset_error_ppm", (frequency_free / TARGET - 1) * 1e6)
    vc += (TARGET - frequency_free) / gain
    figure("vc_preset_v", vc)

    edges = [first - 5e-9] * int(dn_held) + list(first + REF_PERIOD * np.arange(END_CYCLE + 2))
    stop = first + REF_PERIOD * (END_CYCLE + 1)
    start = first + PHASE_LEAD + 1e-9
    strike = first + REF_PERIOD * STRIKE_CYCLE + 5e-9
    strike200 = first + REF_PERIOD * STRIKE200_CYCLE + 5e-9
    wave = pulse_wave(corner.vdd, edges, stop)

    # The struck loop and an unstruck twin run side by side. They are the same circuit up to the first strike,
    # so the difference of their output phases is the displacement that the deposits cause.
    records = {name: corner.folder / f"{name}.txt" for name in ("loop", "twin")}
    run_together(corner, {
        "loop": loop_deck(corner, code, vc, stop, wave, start, [(strike, 100e-15), (strike200, 200e-15)], sign, records["loop"]),
        "twin": loop_deck(corner, code, vc, stop, wave, start, [], sign, records["twin"]),
    })

    runs = {}
    for name, record in records.items():
        columns = measure.read_columns(record, ["time", "v(ref)", "v(fb)", "v(clk_out)", "i(vdd)"])
        half = corner.vdd / 2
        runs[name] = {"time": columns["time"], "current": columns["i(vdd)"],
                      "ref": measure.rising_edges(columns["time"], columns["v(ref)"], half),
                      "fb": measure.rising_edges(columns["time"], columns["v(fb)"], half),
                      "out": measure.rising_edges(columns["time"], columns["v(clk_out)"], half)}
    struck = runs["loop"]
    ref = struck["ref"][struck["ref"] > start]

    def held():
        count, static = measure.hold_cycles(ref, struck["fb"], struck["out"], RATIO)
        figure("hold_cycles", count)
        figure("static_phase_ps", static * 1e12)
        figure("power_mw", measure.mean_power(struck["time"], struck["current"], corner.vdd, ref[-21], ref[-1]) * 1e3)

    def settling():
        errors = measure.cycle_errors(ref, struck["fb"])
        figure("step_first_error_ps", errors[0] * 1e12)
        figure("strike_residual_ps", errors[STRIKE_CYCLE - 1] * 1e12)

    edges_out, phase = measure.output_phase(struck["out"], ref, RATIO, start)
    _, phase_twin = measure.output_phase(runs["twin"]["out"], ref, RATIO, start)
    count = min(len(phase), len(phase_twin))
    edges_out, displacement = edges_out[:count], phase[:count] - phase_twin[:count]

    def first_strike():
        part = edges_out < strike200
        peak, cycles = measure.deposit_response(edges_out[part], displacement[part], ref[ref < strike200], strike)
        figure("set_peak_ps", peak * 1e12)
        figure("set_recovery_cycles", cycles)

    def second_strike():
        peak, cycles = measure.deposit_response(edges_out, displacement, ref, strike200)
        figure("set200_peak_ps", peak * 1e12)
        figure("set200_recovery_cycles", cycles)

    # A figure that can't be measured is left out, so its row fails, and the others are still given.
    for part in (held, settling, first_strike, second_strike):
        try:
            part()
        except measure.MeasureError as error:
            print(f"characterise: {part.__name__}: {error}", file=sys.stderr)
