#!/usr/bin/env python3
"""Simulate the ring's tuning curves over the control window at each corner and draw doc/ring-tuning.png."""
import argparse
import os
import pathlib
import sys
import time
import tomllib
import types
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

LIMITS = "signoff/ring.limits.toml"
GDS = ROOT / "build/layout/ring.gds"
EXTRACTED = ROOT / "build/layout/ring.spice"
SCHEMATIC = ROOT / "cells/ring.sp"
LOOP_CELLS = ["bias", "vtoi", "clkbuf", "presc"]
CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
WINDOW = (0.4, 0.6)
OUTPUT_BAND = (0.5, 1.0)
MOST_JOBS = 3

KIT_MODELS = "sky130A/libs.tech/combined"
PASSIVES = {None: "nom", "typical": "nom", "high": "high", "low": "low"}

# The oscillator deck of model/spice.py counts ten cycles after the settling time, which the slowest codes of an
# extracted ring at ss do not reach, so its circuit is kept and its measurement replaced by one that counts the
# whole cycles in a fixed window.
WINDOW_TIME = 40e-9
STEP = 10e-12


def corners():
    with open(ROOT / LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner, kit):
    """Model header of one corner, written as signoff writes its own."""
    models = pathlib.Path(kit) / KIT_MODELS
    process = corner["process"]
    res, cap = PASSIVES[corner.get("res")], PASSIVES[corner.get("cap")]
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    title = f"* {corner['name']}, {process}, {corner['vdd']} V, {corner['temp']} C"
    if corner.get("res"):
        title += f", res {corner['res']}, cap {corner['cap']}"
    lines = [title]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    continuous = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
                  "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines += [f".include {models}/continuous/{name}.spice" for name in continuous]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              ".option seed=1 method=trap",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def ring_netlist(schematic):
    if schematic:
        return SCHEMATIC
    if not EXTRACTED.exists() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
        sys.exit(f"tuning: {EXTRACTED.relative_to(ROOT)} is missing or older than the layout; run make layout first, "
                 "or use --schematic")
    return EXTRACTED


def prepare(corner, netlist, folder, kit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, kit))
    cells = [ROOT / "cells" / f"{name}.sp" for name in LOOP_CELLS] + [netlist]
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in cells))
    return types.SimpleNamespace(name=corner["name"], vdd=float(corner["vdd"]), folder=folder,
                                 header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"))


def tuning_deck(corner, code, vc):
    circuit, found, _ = spice.oscillator_deck(corner, code, vc).partition(".control")
    if not found:
        raise spice.SimulationError("the oscillator deck of model/spice.py has no control section")
    settle, stop, half = spice.OSC_SETTLE, spice.OSC_SETTLE + WINDOW_TIME, corner.vdd / 2
    return circuit + f""".control
set num_threads=1
tran {STEP:g} {stop:g} 0 {STEP:g}
meas tran first when v(clk_out)={half} rise=1 td={settle:g}
meas tran second when v(clk_out)={half} rise=2 td={settle:g}
let cycles = floor(({stop:g} - first)/(second - first) - 0.5)
let rises = cycles + 1
meas tran last when v(clk_out)={half} rise=$&rises td={settle:g}
let freq = cycles/(last - first)
print freq
.endc
.end
"""


def frequency(corner, code, vc):
    name = f"tune_{code}_{vc:.4f}"
    output = spice.ngspice(corner, name, tuning_deck(corner, code, vc))
    return spice.printed(output, "freq")


def simulate(setups, shares, jobs):
    """Frequency at every corner, code and control voltage, one ngspice process a job."""
    points = [(corner, code, share) for corner in setups for code in CODES for share in shares]
    found, failures = {}, []
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(frequency, corner, code, share * corner.vdd): (corner.name, code, share)
                   for corner, code, share in points}
        for count, future in enumerate(as_completed(futures), 1):
            point = futures[future]
            try:
                found[point] = future.result()
            except spice.SimulationError as error:
                failures.append(f"{point[0]} code {point[1]} at {point[2]:.3f} vdd: {error}")
            if count % 10 == 0 or count == len(points):
                print(f"tuning: {count} of {len(points)} runs, {time.monotonic() - started:.0f} s",
                      file=sys.stderr, flush=True)
    if failures:
        sys.exit("tuning: " + "\n  ".join([f"{len(failures)} runs failed:"] + failures))
    return found


def label(corner):
    text = f"{corner['name']}: {corner['vdd']:.2f} V, {corner['temp']} C"
    if corner.get("res"):
        text += f", {corner['res']} R and C"
    return text


def table(specs, found, shares, source):
    low, high = shares[0], shares[-1]
    lines = [f"Ring frequency at the window edges, GHz, code 255 to code 0 ({source})",
             f"{'corner':<8}{'supply':>8}{'temp':>8}   {f'vc = {low:.2f} vdd':<18}{f'vc = {high:.2f} vdd':<18}"]
    for corner in specs:
        name = corner["name"]
        edges = [f"{found[name, 255, share] / 1e9:.3f} to {found[name, 0, share] / 1e9:.3f}" for share in (low, high)]
        lines.append(f"{name:<8}{corner['vdd']:>6.2f} V{corner['temp']:>6} C   {edges[0]:<18}{edges[1]:<18}")
    return "\n".join(lines)


def draw(specs, found, shares, caption, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, NullLocator

    figure, axes = plt.subplots(1, len(specs), figsize=(13, 4.8), sharey=True)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    ticks = [0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0]
    for axis, corner in zip(np.atleast_1d(axes), specs):
        for code, colour in zip(CODES, colours):
            curve = [found[corner["name"], code, share] / 1e9 for share in shares]
            axis.plot(shares, curve, marker="o", markersize=3, color=colour, label=f"code {code}")
        axis.axhspan(*OUTPUT_BAND, color="0.9", zorder=0)
        axis.set_yscale("log")
        axis.yaxis.set_major_locator(FixedLocator(ticks))
        axis.yaxis.set_minor_locator(NullLocator())
        axis.yaxis.set_major_formatter(lambda value, _: f"{value:g}")
        axis.set_title(label(corner), fontsize=10)
        axis.set_xlabel("control voltage vc / vdd")
        axis.set_xlim(shares[0], shares[-1])
        axis.grid(True, which="major", color="0.8", linewidth=0.5)
    first = np.atleast_1d(axes)[0]
    first.set_ylabel("ring frequency, GHz (output range shaded)")
    low = min(found.values()) / 1e9
    high = max(found.values()) / 1e9
    first.set_ylim(low / 1.1, high * 1.1)
    handles, names = first.get_legend_handles_labels()
    figure.legend(handles, names, loc="center right", fontsize=9, frameon=False)
    figure.text(0.01, 0.015, caption, fontsize=9, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 0.9, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true", help="simulate cells/ring.sp, not the extracted ring")
    parser.add_argument("--points", type=int, default=5, help="control voltages across the window")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"simulations at once, at most {MOST_JOBS}")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--out", default="doc/ring-tuning.png", help="picture to write (default %(default)s)")
    options = parser.parse_args()
    if not 1 <= options.jobs <= MOST_JOBS:
        sys.exit(f"tuning: --jobs must be 1 to {MOST_JOBS}")
    if options.points < 2:
        sys.exit("tuning: --points must be at least 2")
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (pathlib.Path(kit) / KIT_MODELS).is_dir():
        sys.exit(f"tuning: $PDK_ROOT must hold {KIT_MODELS}")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit("tuning: matplotlib is missing; install requirements-plots.txt (make plots)")

    specs = corners()
    if options.corner:
        unknown = set(options.corner) - {corner["name"] for corner in specs}
        if unknown:
            sys.exit(f"tuning: no corner {', '.join(sorted(unknown))} in {LIMITS}")
        specs = [corner for corner in specs if corner["name"] in options.corner]

    netlist = ring_netlist(options.schematic)
    kind = "schematic" if options.schematic else "extracted"
    source = f"{kind}, {netlist.relative_to(ROOT)}"
    folder = ROOT / "build" / "tuning" / kind
    setups = [prepare(corner, netlist, folder / corner["name"], kit) for corner in specs]
    shares = [round(share, 4) for share in np.linspace(*WINDOW, options.points)]

    found = simulate(setups, shares, options.jobs)
    print(table(specs, found, shares, source))

    caption = (f"Ring from {netlist.relative_to(ROOT)} ({kind}), biased by bias and vtoi and loaded by clkbuf and "
               f"presc as in the loop. Simulated by scripts/tuning.py.")
    out = pathlib.Path(options.out)
    draw(specs, found, shares, caption, out if out.is_absolute() else ROOT / out)
    print(f"tuning: wrote {options.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
