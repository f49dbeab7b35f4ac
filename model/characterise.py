#!/usr/bin/env python3
"""Block characterisation at one corner, and the closed transistor loop at 1.0 GHz.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, prints
figures as 'name = value' on stdout and exits non-zero when a simulation fails.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REF_PERIOD = 20e-9
TARGET = 1.0e9
RATIO = 20

# loop run, in reference cycles after the pump is enabled
STRIKE_CYCLE = 40
STRIKE200_CYCLE = 70
END_CYCLE = 100
PHASE_LEAD = 2e-9
STRIKE_RISE = 10e-12
STRIKE_FALL = 100e-12


class SimulationError(Exception):
    pass


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def ngspice(corner, name, text):
    """Run one deck in the corner's folder and return its log."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|singular matrix).*$", output)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{name}: ngspice returned {done.returncode}; {trouble[:2]}; see {log}")
    return output


def printed(output, name):
    """The value that a deck printed as 'name = value'; a missing or garbled one fails."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"the deck printed {name} = {found[-1]}, which is not a number") from None


def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(7, -1, -1))


def ratio_nodes(ratio):
    program, swallow = ratio >> 1, ratio & 1
    return " ".join("vdd" if program >> bit & 1 else "0" for bit in range(3, -1, -1)) + (" vdd" if swallow else " 0")


def icp_nodes(ratio):
    return " ".join("vdd" if ratio >> bit & 1 else "0" for bit in range(4, -1, -1))


def cth_nodes(ratio):
    return " ".join("vdd" if unit < ratio - 10 else "0" for unit in range(9, -1, -1))


def oscillator_deck(corner, code, vc):
    """The ring with vtoi, its output buffer and the prescaler's load, at a fixed control voltage."""
    return f"""* oscillator at code {code}, vc {vc:.4f} V
.include {corner.header}
.include {corner.netlist}
.options method=trap
vdd vdd 0 {corner.vdd}
vctl vcs 0 {vc}
rctl vcs vc 1k
xvtoi vc vdd vbp vbn vdd 0 vtoi
xring vbp vbn {code_nodes(code)} ring_out ring_outb vdd 0 ring
xbuf ring_out clk_out tap vdd 0 clkbuf
xdummyp dummy_out ring_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn dummy_out ring_outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresc tap 0 presc_out vdd 0 presc
cload clk_out 0 100f
.control
set num_threads=1
tran 5p 36n 0 5p
meas tran first when v(clk_out)={corner.vdd / 2} rise=3
meas tran last when v(clk_out)={corner.vdd / 2} rise=13
let freq = 10 / (last - first)
print freq
.endc
.end
"""


def frequency(corner, code, vc):
    output = ngspice(corner, f"osc_{code}_{vc:.3f}", oscillator_deck(corner, code, vc))
    return printed(output, "freq")


def band_search(corner):
    """The code whose frequency at mid-window lies nearest the target, by a binary search from the MSB."""
    middle = 0.5 * corner.vdd
    code = 0
    for bit in range(7, -1, -1):
        trial = code | 1 << bit
        if frequency(corner, trial, middle) >= TARGET:
            code = trial
    if code < 255 and abs(frequency(corner, code + 1, middle) - TARGET) < abs(frequency(corner, code, middle) - TARGET):
        code += 1
    return code


def lock_voltage(corner, code):
    """The control voltage at which the code runs at the target, from three points of its tuning curve."""
    low, high = 0.45 * corner.vdd, 0.55 * corner.vdd
    f_low, f_high = frequency(corner, code, low), frequency(corner, code, high)
    if f_high <= f_low:
        raise SimulationError(f"code {code} does not speed up with vc: {f_low:.4g} Hz at {low:.3f} V, {f_high:.4g} Hz at {high:.3f} V")
    vc = low + (TARGET - f_low) * (high - low) / (f_high - f_low)
    f_vc = frequency(corner, code, vc)
    gain = (f_high - f_low) / (high - low)
    return vc + (TARGET - f_vc) / gain, gain


def loop_deck(corner, code, vc, stop, ref_wave, pen_on, strikes, sign, record):
    """The whole loop on transistors at N = 20, started with vc and vcap preset."""
    ratio = RATIO
    strike_lines = []
    for index, (time, charge) in enumerate(strikes):
        amplitude = charge / (STRIKE_FALL - STRIKE_RISE)
        nodes = "0 sw4" if sign > 0 else "sw4 0"
        strike_lines.append(f"istrike{index} {nodes} exp(0 {amplitude:.6g} {time:.6g} {STRIKE_RISE:g} {time:.6g} {STRIKE_FALL:g})")
    strike_text = "\n".join(strike_lines) or "* no strike"
    points = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in ref_wave)
    pen_line = f"vpen pen 0 pwl(0 0 {pen_on:.6g} 0 {pen_on + 100e-12:.6g} {corner.vdd})" if pen_on < stop else "vpen pen 0 0"
    return f"""* loop at N = {ratio}, code {code}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/cells/gorset_analog.sp
.options method=trap
vdd vdd 0 {corner.vdd}
vref ref_source 0 pwl({points})
rref ref_source ref 200
{pen_line}
vclr clr 0 0
xtop ref clk_out fb vc vcap sw4 slip vhigh vlow pen vdd 0 0 {icp_nodes(ratio)} {cth_nodes(ratio)}
+ {code_nodes(code)} {ratio_nodes(ratio)} vdd 0 gorset_analog
cload clk_out 0 100f
{strike_text}
.ic v(vc)={vc:.5f} v(vcap)={vc:.5f} v(xtop.up)=0 v(xtop.dn)=0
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


def pulse_wave(vdd, edges, stop, width=10e-9, edge=50e-12):
    """Piecewise-linear points of a clock with real edges, rising at each given time."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time, 0.0), (time + edge, vdd), (time + width, vdd), (time + width + edge, 0.0)]
    points.append((stop, 0.0))
    return points


def plan_start(corner, code, vc):
    """Reference edges that lead the free-running feedback by PHASE_LEAD, with the PFD neutral when the pump starts.

    A first run with the pump off and no reference gives the feedback edges. The reference then starts just ahead
    of a feedback edge, and if the PFD was left holding dn by earlier feedback edges, one more reference edge
    clears it first.
    """
    record = corner.folder / "start.txt"
    ngspice(corner, "start", loop_deck(corner, code, vc, 60e-9, [(0, 0), (60e-9, 0)], 60e-9, [], 1, record))
    columns = measure.read_columns(record, ["time", "v(fb)", "v(xtop.dn)"])
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], corner.vdd / 2)
    later = fb[fb >= 12e-9]
    if len(later) < 2:
        raise SimulationError(f"the free-running divider gave {len(fb)} feedback edges in 60 ns")
    first = later[0] - PHASE_LEAD
    held = np.interp(first - 6e-9, columns["time"], columns["v(xtop.dn)"]) > corner.vdd / 2
    period = later[1] - later[0]
    return first, held, period


def loop(corner):
    code = band_search(corner)
    vc, gain = lock_voltage(corner, code)
    figure("code", code)
    figure("vc_preset_v", vc)
    figure("kv_mhz_per_v", gain / 1e6)

    first, held, period = plan_start(corner, code, vc)
    figure("preset_error_ppm", (period / RATIO * TARGET - 1) * 1e6)
    edges = [first - 5e-9] * int(held) + list(first + REF_PERIOD * np.arange(END_CYCLE + 2))
    stop = first + REF_PERIOD * (END_CYCLE + 1)
    start = first + PHASE_LEAD + 1e-9
    strike = first + REF_PERIOD * STRIKE_CYCLE + 5e-9
    strike200 = first + REF_PERIOD * STRIKE200_CYCLE + 5e-9
    record = corner.folder / "loop.txt"
    deck = loop_deck(corner, code, vc, stop, pulse_wave(corner.vdd, edges, stop), start,
                     [(strike, 100e-15), (strike200, 200e-15)], 1, record)
    ngspice(corner, "loop", deck)

    columns = measure.read_columns(record, ["time", "v(ref)", "v(fb)", "v(clk_out)", "i(vdd)"])
    time, half = columns["time"], corner.vdd / 2
    ref = measure.rising_edges(time, columns["v(ref)"], half)
    fb = measure.rising_edges(time, columns["v(fb)"], half)
    out = measure.rising_edges(time, columns["v(clk_out)"], half)
    ref = ref[ref > start]

    def held():
        count, static = measure.hold_cycles(ref, fb, out, RATIO)
        figure("hold_cycles", count)
        figure("static_phase_ps", static * 1e12)
        figure("power_mw", measure.mean_power(time, columns["i(vdd)"], corner.vdd, ref[-21], ref[-1]) * 1e3)

    edges_out, phase = measure.output_phase(out, ref, RATIO, start)

    def first_strike():
        before = (edges_out > strike - 10 * REF_PERIOD) & (edges_out < strike)
        figure("strike_drift_ps", (np.max(phase[before]) - np.min(phase[before])) * 1e12)
        part = edges_out < strike200
        peak, cycles = measure.deposit_response(edges_out[part], phase[part], ref[ref < strike200], strike)
        figure("set_peak_ps", peak * 1e12)
        figure("set_recovery_cycles", cycles)

    def second_strike():
        peak, cycles = measure.deposit_response(edges_out, phase, ref, strike200)
        figure("set200_peak_ps", peak * 1e12)
        figure("set200_recovery_cycles", cycles)

    # A figure that can't be measured is left out, so its row fails, and the others are still given.
    for part in (held, first_strike, second_strike):
        try:
            part()
        except measure.MeasureError as error:
            print(f"characterise: {part.__name__}: {error}", file=sys.stderr)

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["loop"])
    arguments = parser.parse_args()
    corner = Corner()
    try:
        loop(corner)
    except (SimulationError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
