#!/usr/bin/env python3
"""Block characterisation at one corner, the model's figures, and the closed transistor loop at 1.0 GHz.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, prints
figures as 'name = value' on stdout and exits non-zero when a simulation fails.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import Corner, SimulationError  # noqa: E402


def model(corner):
    import fit
    import noise_budget
    import sv_model
    params = fit.characterise(corner)
    # The noise budget takes about 3 CPU minutes and its rows are judged at tt alone, so it runs there only.
    # Its ring transients run beside the model's own runs.
    noise = os.environ.get("SIGNOFF_CORNER", "tt") == "tt"
    transients = noise_budget.start(corner, params) if noise else None
    sv_model.model_figures(corner, params)
    if noise:
        noise_budget.budget(corner, params, transients)


def loop(corner):
    import loop_bench
    loop_bench.loop(corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["model", "loop"])
    arguments = parser.parse_args()
    corner = Corner()
    try:
        {"model": model, "loop": loop}[arguments.bench](corner)
    except (SimulationError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
