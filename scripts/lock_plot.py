#!/usr/bin/env python3
"""Draw the phase error, vc and the lock outputs of a loop bench's settling run into doc/lock-transient.png."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

COLUMNS = ["time", "v(ref)", "v(fb)", "v(vc)", "v(lock)", "v(lol)"]
TITLE = "Settling run of the loop bench at tt: behavioural oscillator and divider, the rest transistors"

# Records of the transistor runs begin with one reference edge at 10 ps that clears the PFD before pen rises, so
# an edge in the first nanosecond is never a cycle of the run.
RESET_WINDOW = 1e-9


def read_record(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such record")
    return measure.read_columns(path, COLUMNS)


def cycle_phase(columns):
    """Reference edge times of the run and the feedback's phase error at each, positive when fb is late.

    Edges are taken at half the reference's swing, so the supply of the corner need not be known.
    """
    half = 0.5 * float(np.max(columns["v(ref)"]))
    if half <= 0:
        raise measure.MeasureError("the reference never rises")
    ref = measure.rising_edges(columns["time"], columns["v(ref)"], half)
    ref = ref[ref > RESET_WINDOW]
    fb = measure.rising_edges(columns["time"], columns["v(fb)"], half)
    return ref, measure.cycle_errors(ref, fb)


def draw(columns, ref, errors, path, title=TITLE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = columns["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True, height_ratios=[3, 2, 1.2])

    # phase error per reference cycle
    axes[0].plot(ref * 1e6, errors * 1e12, marker="o", markersize=3, linewidth=1, color="tab:blue")
    axes[0].axhline(0, color="grey", linewidth=0.6)
    axes[0].set_ylabel("fb − ref, ps")
    axes[0].set_title(title, fontsize=10)
    axes[0].grid(alpha=0.3)

    axes[1].plot(time_us, columns["v(vc)"], linewidth=0.6, color="tab:green")
    axes[1].set_ylabel("vc, V")
    axes[1].grid(alpha=0.3)

    # lock outputs of the logic
    axes[2].plot(time_us, columns["v(lock)"], linewidth=1, color="tab:red", label="lock")
    axes[2].plot(time_us, columns["v(lol)"], linewidth=1, color="black", linestyle="--", label="lol")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time, µs")
    axes[2].legend(loc="center left", fontsize=8)
    axes[2].grid(alpha=0.3)

    figure.align_ylabels(axes)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default="build/signoff/gorset/spec/loop/tt/settle.txt",
                        help="settle.txt of a loop bench run (default %(default)s)")
    parser.add_argument("--out", default="doc/lock-transient.png", help="picture to write (default %(default)s)")
    args = parser.parse_args()

    try:
        columns = read_record(args.record)
        ref, errors = cycle_phase(columns)
    except measure.MeasureError as error:
        sys.exit(f"lock_plot: {error}")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit("lock_plot: matplotlib is missing; install requirements-plots.txt (make plots)")

    draw(columns, ref, errors, args.out)
    print(f"lock_plot: {len(errors)} reference cycles, first error {errors[0] * 1e12:.1f} ps, "
          f"last {errors[-1] * 1e12:.1f} ps; wrote {args.out}")


if __name__ == "__main__":
    main()
