#!/usr/bin/env python3
"""Draw the noise budget's phase noise by source into doc/phase-noise.png."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import noise_budget  # noqa: E402

TITLE = ("Phase noise at 1.0 GHz by source, model bench at tt (extracted ring, other blocks schematic)\n"
         "an estimate from simulated sensitivities and device noise")


def read_table(path):
    """Frequency and L(f) in dBc/Hz of each source and the total, from the budget's noise_budget.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such noise budget table")
    with open(path) as handle:
        names = handle.readline().strip().split(",")
        try:
            data = np.loadtxt(handle, delimiter=",", ndmin=2)
        except ValueError as error:
            raise measure.MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if names[0] != "frequency_hz" or "total_dbc_hz" not in names or data.shape[1] != len(names) or len(data) < 2:
        raise measure.MeasureError(f"{path} is not a noise budget table")
    return data[:, 0], {name[:-len("_dbc_hz")]: data[:, k] for k, name in enumerate(names) if k > 0}


def draw(frequency, levels, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.axvspan(*noise_budget.BAND, color="grey", alpha=0.12, label="integration band, 10 kHz to 25 MHz")
    for name, level in levels.items():
        if name == "total":
            jitter = noise_budget.jitter_seconds(frequency, level) * 1e12
            axes.semilogx(frequency, level, color="black", linewidth=2, label=f"total, {jitter:.2f} ps rms")
        else:
            axes.semilogx(frequency, level, linewidth=1.2, label=name.replace("_", " and "))
    axes.set_xlabel("offset frequency, Hz")
    axes.set_ylabel("L(f), dBc/Hz")
    axes.set_ylim(max(-180, np.min(levels["total"]) - 40), np.max(levels["total"]) + 10)
    axes.set_title(TITLE, fontsize=10)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="noise_budget.csv written by the noise bench")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase-noise.png"))
    arguments = parser.parse_args()
    if not arguments.table:
        sys.exit("phase_noise: no noise budget table; run the model bench at tt or give one as PHASE_NOISE_CSV")
    try:
        frequency, levels = read_table(arguments.table)
    except measure.MeasureError as error:
        sys.exit(f"phase_noise: {error}")
    draw(frequency, levels, arguments.out)


if __name__ == "__main__":
    main()
