"""The real-number SystemVerilog model: compiled with Icarus, run at a corner, and its figures printed."""

import math
import pathlib
import re
import subprocess

from spice import REF_PERIOD, ROOT, SimulationError, figure, printed

MODEL = ROOT / "model"
PACKAGE = [MODEL / "gorset_pkg.sv", MODEL / "gorset_model.sv"]
SETTLE_BAND = 1e-3
SETTLED_SAMPLES = 10


def compile_top(folder, top, sources):
    """Compile one top into the folder once; a later call reuses the image."""
    image = (folder / f"{top}.vvp").resolve()
    if image.exists():
        return image
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        image.unlink(missing_ok=True)
        raise SimulationError(f"iverilog could not build {top}: {result.stderr.strip()[:2000]}")
    return image


def check_output(name, returncode, output):
    """A run fails on a non-zero exit, any error or fatal line, or a model assertion."""
    trouble = re.findall(r"(?m)^.*(?:ERROR|FATAL|Error|Fatal|VVP error).*$", output)
    if returncode != 0 or trouble:
        raise SimulationError(f"model run {name} failed (exit {returncode}): {trouble[:3]}")
    if printed(output, "assertion_failures") != 0:
        raise SimulationError(f"model run {name}: the model's assertions fired")


def simulate(corner, top, sources, params, arguments=(), name=None):
    image = compile_top(corner.folder, top, sources)
    name = name or top
    command = ["vvp", "-n", str(image), f"+params={pathlib.Path(params).resolve()}"] + list(arguments)
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(output)
    check_output(name, result.returncode, output)
    return output


def runs(corner, params, run, arguments=()):
    return simulate(corner, "gorset_runs", PACKAGE + [MODEL / "gorset_runs.sv"], params,
                    [f"+run={run}"] + list(arguments), name=f"model_{run}")


# Measurements

def settle_time(samples, target, step_time, band=SETTLE_BAND, settled=SETTLED_SAMPLES):
    """Time from the step until the frequency stays within band of the target.

    samples are (time, frequency) pairs, one for each feedback cycle after the step, each stamped at the end of its
    cycle. The settling time runs to the first sample of the final run inside the band, which must hold at least
    `settled` samples, so a record that ends before the loop has settled fails.
    """
    if not samples:
        raise SimulationError("no frequency samples after the step")
    if target <= 0 or not math.isfinite(target):
        raise SimulationError(f"the target frequency {target} is not a positive number")
    for time, frequency in samples:
        if not (math.isfinite(time) and math.isfinite(frequency)):
            raise SimulationError(f"a frequency sample is not a number: {time}, {frequency}")
    inside = [abs(frequency / target - 1) <= band for _, frequency in samples]
    if not inside[-1]:
        raise SimulationError(f"the frequency is still {samples[-1][1] / target - 1:+.2%} off at the end of the record")
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if len(inside) - first < settled:
        raise SimulationError(f"only {len(inside) - first} samples inside the band at the end of the record")
    return samples[first][0] - step_time


def ratio_steps(output):
    """The ratio-step cases of a model run: start and end ratio, code, vcap, step time and the samples."""
    cases = []
    case = None
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "step" and words[1] != "end":
                if case is not None:
                    raise SimulationError("a ratio step has no end")
                case = {"from": int(words[1]), "to": int(words[2]), "code": int(words[4]), "vcap": float(words[6]),
                        "time": float(words[8]), "samples": []}
            elif words[0] == "step":
                if case is None:
                    raise SimulationError("a ratio step ends before it starts")
                cases.append(case)
                case = None
            elif words[0] == "cycle":
                if case is None:
                    raise SimulationError("a frequency sample lies outside any ratio step")
                case["samples"].append((float(words[1]), float(words[2])))
        except (IndexError, ValueError):
            raise SimulationError(f"garbled line in the ratio-step record: {line!r}") from None
    if case is not None:
        raise SimulationError("the last ratio step has no end")
    if not cases:
        raise SimulationError("the ratio-step record holds no step")
    return cases


def worst_settle(cases):
    """The longest settling time over the cases, with its case."""
    worst = None
    for case in cases:
        time = settle_time(case["samples"], case["to"] / REF_PERIOD, case["time"])
        if worst is None or time > worst[0]:
            worst = (time, case)
    return worst


def samples(output, key):
    """The values of the lines 'key value' of a run, in order; a garbled line or none at all fails."""
    values = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                if len(words) != 2:
                    raise ValueError
                value = float(words[1])
            except ValueError:
                raise SimulationError(f"garbled {key} line: {line!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"the {key} line {line!r} is not a number")
            values.append(value)
    if not values:
        raise SimulationError(f"the run printed no {key} line")
    return values


def phase_errors(output):
    """fb minus ref, one value a reference cycle, from a step-response run."""
    return samples(output, "error")


def capacitor_voltages(output):
    """vcap late in each reference cycle, from a step-response run."""
    return samples(output, "vcap")


def deciding_cases(output):
    """The loop sweep's worst cases, as {kind: (ratio, code, vc)} for crossover, bandwidth and margin.

    A case missing, named twice or garbled fails, since every user of the cases runs something at each.
    """
    found = {}
    for line in output.splitlines():
        # Icarus pads the kind to the widest string of its %s
        if not line.startswith("worst "):
            continue
        match = re.fullmatch(r"worst\s+(crossover|bandwidth|margin) at ratio (\d+) code (\d+) vc (\S+) pump (\S+) A",
                             line.strip())
        if not match:
            raise SimulationError(f"garbled worst-case line: {line!r}")
        kind = match.group(1)
        try:
            vc = float(match.group(4))
        except ValueError:
            raise SimulationError(f"garbled worst-case line: {line!r}") from None
        if kind in found:
            raise SimulationError(f"the loop run names its worst {kind} twice")
        ratio, code = int(match.group(2)), int(match.group(3))
        if not (10 <= ratio <= 20 and 0 <= code <= 255 and math.isfinite(vc) and vc > 0):
            raise SimulationError(f"the worst {kind} case is out of range: {line!r}")
        found[kind] = (ratio, code, vc)
    missing = [kind for kind in ("crossover", "bandwidth", "margin") if kind not in found]
    if missing:
        raise SimulationError(f"the loop run names no worst {', '.join(missing)} case")
    return found


# Runs

def step_response(corner, params_path, code, vc_start, lead_s, cycles):
    """Phase error (fb minus ref, s) and vcap (V) at each reference cycle of the model started in lock on vc_start.

    Ratio 20 on the given code, with vc and vcap preset to vc_start. lead_s is where the first feedback edge would
    fall after its reference edge with the oscillator left alone. The phase error is taken at each feedback edge
    and vcap 0.9 of a reference period after each reference edge, cycles of each.
    """
    output = runs(corner, params_path, "step_response",
                  [f"+code={int(code)}", f"+vc={vc_start:.9g}", f"+lead={lead_s:.9g}", f"+cycles={int(cycles)}"])
    errors, vcaps = phase_errors(output), capacitor_voltages(output)
    if len(errors) != cycles or len(vcaps) != cycles:
        raise SimulationError(f"the step-response run gave {len(errors)} phase errors and {len(vcaps)} vcap "
                              f"samples, not {cycles}")
    return errors, vcaps


def phase_step(corner, params_path, code, vc_start, lead_s, cycles):
    """Phase error per reference cycle of the model started like the transistor loop (see step_response)."""
    return step_response(corner, params_path, code, vc_start, lead_s, cycles)[0]


def deposit_peak(corner, params_path, code, vc, charge_coulomb):
    """Peak output phase displacement in seconds after charge_coulomb lands on vc, from the model's sampled loop.

    Ratio 20 on the code at vc. The charge is what reached vc through R1, so it is taken whole, and it lands 5 ns
    after a reference edge as in the loop runs. The displacement is read at every output edge, as the loop bench
    reads the transistors' against their unstruck twin.
    """
    if not (math.isfinite(charge_coulomb) and charge_coulomb != 0):
        raise SimulationError(f"a deposit of {charge_coulomb} C gives no displacement to compare")
    output = runs(corner, params_path, "deposit_peak",
                  [f"+code={int(code)}", f"+vc={vc:.9g}", f"+charge={charge_coulomb:.9g}"])
    peak = printed(output, "deposit_peak_s")
    if not (math.isfinite(peak) and peak > 0):
        raise SimulationError(f"the model's deposit peak is {peak}")
    return peak


def ramp_sources():
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "gorset_ctrl.sv" for path in logic):
        raise SimulationError("the temperature ramp needs the logic (rtl/gorset_ctrl.sv), which is not there")
    return PACKAGE + [MODEL / "gorset_ramp.sv"] + logic


def model_figures(corner, params_path):
    """Print the model's figures at the corner; every run is tried, and any that failed fails the whole."""
    failures = []

    def attempt(name, action):
        try:
            action()
        except SimulationError as error:
            failures.append(f"{name}: {error}")

    def loop():
        output = runs(corner, params_path, "loop")
        for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw_min_cont_mhz", "bw_max_cont_mhz",
                     "pm_min_cont_deg", "loop_cases"):
            figure(name, printed(output, name))

    def estimates():
        output = runs(corner, params_path, "estimates")
        names = [f"{label}_{name}" for label in ("set", "set200")
                 for name in ("charge_fc", "trec_est_ns", "vc_step_est_mv", "period_error_est_fs", "tau_crit_est_us",
                              "peak_est_ps", "recovery_est_cycles", "peak_model_ps", "recovery_model_cycles")]
        names += ["osc_peak_est_ps", "osc_recovery_est_cycles", "osc_peak_model_ps", "osc_recovery_model_cycles"]
        for name in names:
            figure(name, printed(output, name))

    def steps():
        time, case = worst_settle(ratio_steps(runs(corner, params_path, "ratio_step")))
        figure("ratio_step_settle_us", time * 1e6)
        figure("ratio_step_worst_from", case["from"])
        figure("ratio_step_worst_to", case["to"])
        figure("ratio_step_worst_vcap_v", case["vcap"])

    def ramp():
        output = simulate(corner, "gorset_ramp", ramp_sources(), params_path)
        for name in ("ramp_lock_cycles", "ramp_code_steps", "ramp_peak_error_ps", "ramp_lol_flags"):
            figure(name, printed(output, name))

    attempt("loop", loop)
    attempt("estimates", estimates)
    attempt("ratio step", steps)
    attempt("ramp", ramp)
    if failures:
        raise SimulationError("; ".join(failures))
