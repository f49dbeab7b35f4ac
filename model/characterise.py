#!/usr/bin/env python3
"""Block characterisation at one corner, the model's figures, the noise budget and the closed loop at 1.0 GHz.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, prints
figures as 'name = value' on stdout and exits non-zero when a simulation fails.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import Corner, SimulationError  # noqa: E402


def model(corner):
    """The model's figures, then its Kv against the extracted ring's slope at the loop run's deciding cases."""
    import os
    import fit
    import sv_model
    from spice import printed
    params = fit.characterise(corner)
    temperature = float(os.environ["SIGNOFF_TEMP"])
    loop_log = corner.folder / "model_loop.log"
    loop_log.unlink(missing_ok=True)
    failures = []
    try:
        sv_model.model_figures(corner, params)
    except SimulationError as error:
        failures.append(str(error))

    def model_slope(code, vc):
        output = sv_model.runs(corner, params, "lookup", [f"+code={code}", f"+vc={vc:.9g}", f"+temp={temperature:g}"])
        return printed(output, "slope")

    try:
        try:
            text = loop_log.read_text()
        except OSError as error:
            raise SimulationError(f"the model's loop run left no record: {error}") from None
        fit.kv_agreement(corner, temperature, sv_model.deciding_cases(text), model_slope)
    except (SimulationError, measure.MeasureError) as error:
        failures.append(f"Kv check: {error}")
    if failures:
        raise SimulationError("; ".join(failures))


def noise(corner):
    """The noise budget at the corner, from its own characterisation, with the ring's transients beside the
    model's loop run that the budget checks its crossover against."""
    import fit
    import noise_budget
    import sv_model
    params = fit.characterise(corner, every_temperature=False)
    transients = noise_budget.start(corner, params)
    sv_model.runs(corner, params, "loop")
    noise_budget.budget(corner, params, transients)


def loop(corner):
    import loop_bench
    loop_bench.loop(corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["model", "noise", "loop"])
    arguments = parser.parse_args()
    corner = Corner()
    try:
        {"model": model, "noise": noise, "loop": loop}[arguments.bench](corner)
    except (SimulationError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
