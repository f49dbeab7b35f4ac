#!/usr/bin/env python3
"""Block characterisation at one corner, the model's figures, and the closed transistor loop at 1.0 GHz.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, prints
figures as 'name = value' on stdout and exits non-zero when a simulation fails.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_bench  # noqa: E402
import measure  # noqa: E402
from spice import Corner, SimulationError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["loop"])
    arguments = parser.parse_args()
    corner = Corner()
    try:
        if arguments.bench == "loop":
            loop_bench.loop(corner)
    except (SimulationError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
