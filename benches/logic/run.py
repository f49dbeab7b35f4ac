#!/usr/bin/env python3
"""Logic bench: the reset test and the self-checking bench around the model, in Icarus."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = ["rtl/gorset_fbcount.sv", "rtl/gorset_ratio.sv", "rtl/gorset_lockdet.sv", "rtl/gorset_drift.sv",
       "rtl/gorset_seq.sv", "rtl/gorset_ctrl.sv"]
MODEL = ["model/gorset_pkg.sv", "model/gorset_model.sv"]

VDD = 1.8
CODES = list(range(0, 256, 17))
VCS = [round(0.1 * k, 1) for k in range(19)]


class BenchError(Exception):
    pass


def ring_hz(code, vc, top_hz, span, temp_c, tempco):
    """Plan's ring: Kv/f = 1/(vc + 0.51 VDD), bank of top/(1 + span), clamped 30% over the window top."""
    v0 = 0.51 * VDD
    base = top_hz / (1.0 + span * code / 255.0) * (1.0 - tempco * (temp_c - 27.0))
    window_top = base * (0.60 * VDD + v0) / (0.50 * VDD + v0)
    return min(base * (max(vc, 0.0) + v0) / (0.50 * VDD + v0), 1.3 * window_top)


def oscillator_table(top_hz, span, temps, tempco):
    lines = []
    for temp_c in temps:
        for code in CODES:
            for vc in VCS:
                lines.append(f"osc {temp_c:g} {code} {vc:g} {ring_hz(code, vc, top_hz, span, temp_c, tempco):.6e}")
    return lines


def write_params(path, title, lines):
    with open(path, "w") as out:
        out.write(f"# {title}\n")
        # The hold divider's source resistance into vcap as the window bench measures it at tt, which
        # settles vcap from 0 V to within 5 mV of vmid in about 2.1 us at N = 20
        out.write("hold_r_ohm 8.1e3\n")
        out.write("\n".join(lines) + "\n")


# The main suite's bank covers 0.5 to 1.0 GHz at every temperature, and the ring slows by 0.1 % per
# degree, so a ramp from -40 to 125 C moves it by about 16 %. The narrow bank spans 0.9 to 0.6 GHz at
# mid-window, so 1.0 GHz and 0.5 GHz are both out of the window's reach.
SUITES = {
    "main": ("bank of 4.8:1 with a temperature slope", 1.55e9, 3.8, [-40, 27, 125], 1e-3),
    "narrow": ("bank of 1.5:1 that reaches neither 0.5 nor 1.0 GHz inside the window", 0.9e9, 0.5, [27], 0.0),
}

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(-?\d+)\s*$")


def read_figure(text, name):
    """The last integer printed as 'name = N'; BenchError when it is missing."""
    value = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            value = int(match.group(2))
    if value is None:
        raise BenchError(f"no '{name} = N' in the bench output")
    return value


def judge(text, returncode, name):
    """A figure from one bench run. A failing figure must come with a non-zero exit and a clean one with
    a zero exit, so a crash after a good line is never taken for a pass."""
    value = read_figure(text, name)
    if value < 0:
        raise BenchError(f"{name} is negative")
    if (value == 0) != (returncode == 0):
        raise BenchError(f"{name} = {value} but the simulator exited with {returncode}")
    return value


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def compile_bench(folder, top, sources, name):
    image = os.path.join(folder, name + ".vvp")
    result = run(["iverilog", "-g2012", "-o", image, "-s", top] + sources, folder, name + ".compile.log")
    if result.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{result.stdout}{result.stderr}")
    return image


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="gorset-logic-")
    os.makedirs(folder, exist_ok=True)

    try:
        # Reset test
        image = compile_bench(folder, "reset_tb", RTL + ["benches/logic/reset_tb.sv"], "reset")
        result = run(["vvp", "-n", image], folder, "reset.log")
        unknown = judge(result.stdout, result.returncode, "reset_unknown_outputs")

        # Self-checking bench, one run per bank
        image = compile_bench(folder, "logic_tb", MODEL + RTL + ["benches/logic/logic_tb.sv"], "logic")
        failures = 0
        checks = 0
        for suite, (title, top_hz, span, temps, tempco) in SUITES.items():
            params = os.path.join(folder, suite + ".params")
            write_params(params, title, oscillator_table(top_hz, span, temps, tempco))
            # The suites give the model their own oscillator tables and leave every other parameter at its
            # design value, which a parameter file alone no longer allows.
            result = run(["vvp", "-n", image, f"+suite={suite}", f"+params={params}", "+design_defaults"], folder,
                         suite + ".log")
            for line in result.stdout.splitlines():
                if line.startswith("FAIL"):
                    print(f"{suite}: {line}")
            failures += judge(result.stdout, result.returncode, "failures")
            checks += read_figure(result.stdout, "checks")
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
