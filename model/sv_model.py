"""The real-number SystemVerilog model: compiled with Icarus, run at a corner, and its figures printed."""

import math
import pathlib
import re
import subprocess

import numpy as np

import measure
import noise_budget
import small_step
from spice import REF_PERIOD, ROOT, SimulationError, figure, printed

MODEL = ROOT / "model"
PACKAGE = [MODEL / "gorset_pkg.sv", MODEL / "gorset_model.sv"]
SETTLE_BAND = 1e-3
SETTLED_SAMPLES = 10

# Gain check: the lock run, then a pair of runs PAIR_STEP apart about the lock lead
LOCK_CYCLES = 400
LOCK_WINDOW = 20
LOCK_SPREAD = 0.5e-12
PAIR_STEP = 60e-12
PAIR_CYCLES = 40
# the pair's first leads must differ by the step within this share of it, so a swapped pair fails
PAIR_TOLERANCE = 0.1
# the loop run prints vc to 0.1 mV
VC_PRINTED = 0.6e-4
GAIN_KINDS = ("crossover", "bandwidth")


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


def settled_lead(errors, window=LOCK_WINDOW, spread=LOCK_SPREAD):
    """The lead (fb minus ref) at which a run from lock has settled: the mean of its last window cycles.

    The last window cycles must lie within spread of each other, and their mean within spread of the mean of the
    window before them, so a record still moving or ringing fails.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 2 * window:
        raise SimulationError(f"a lock record of {errors.size} cycles is shorter than {2 * window}")
    if not np.all(np.isfinite(errors)):
        raise SimulationError("the lock record holds a value that is not finite")
    last, before = errors[-window:], errors[-2 * window:-window]
    if np.ptp(last) > spread or abs(np.mean(last) - np.mean(before)) > spread:
        raise SimulationError(f"the lead has not settled: {np.ptp(last) * 1e12:.2f} ps over the last {window} "
                              f"cycles, {(np.mean(last) - np.mean(before)) * 1e12:+.2f} ps from the {window} before")
    return float(np.mean(last))


def pair_record(low, high, step=PAIR_STEP, tolerance=PAIR_TOLERANCE):
    """Cycle by cycle, the run started step earlier (low) less the other; its first value must be -step.

    A pair given the wrong way round, or whose first leads were not set step apart, fails.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.ndim != 1 or low.shape != high.shape:
        raise SimulationError(f"the pair's records hold {low.size} and {high.size} cycles")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise SimulationError("a record of the pair holds a value that is not finite")
    record = low - high
    if len(record) == 0 or abs(record[0] + step) > tolerance * step:
        first = record[0] * 1e12 if len(record) else math.nan
        raise SimulationError(f"the pair's first leads differ by {first:+.1f} ps, not {-step * 1e12:+.1f} ps")
    return record


def gain_error(record, loop, pump):
    """The current that fits the sampled loop to a pair's record, its misfit, and its difference from the pump
    current as a share of that current."""
    if not (math.isfinite(pump) and pump > 0):
        raise SimulationError(f"the model's pump current at lock is {pump}")
    try:
        current, misfit = small_step.fit_current(record, loop)
    except measure.MeasureError as error:
        raise SimulationError(f"the sampled loop does not fit the pair: {error}") from None
    return current, misfit, abs(current - pump) / pump


def worst_gain(cases):
    """The case of the largest gain error, as (kind, figures), from {kind: figures}."""
    if not cases:
        raise SimulationError("no case to judge the gain at")
    worst = None
    for kind, case in cases.items():
        if not math.isfinite(case["error"]):
            raise SimulationError(f"the gain error at the worst {kind} case is {case['error']}")
        if worst is None or case["error"] > worst[1]["error"]:
            worst = (kind, case)
    return worst


def case_parts(output):
    """Lock vc, Kv, pump current and filter of a gain_case run; each must be a positive number, but the parked
    capacitance, which is zero at ratio 20."""
    parts = {}
    for name in ("lock_vc", "kv_hz_per_v", "pump_lock_a", "c1_f", "c2_f", "r2_ohm", "c_park_f", "tau_park_s"):
        value = printed(output, f"case_{name}")
        if not (math.isfinite(value) and (value > 0 or (name == "c_park_f" and value == 0))):
            raise SimulationError(f"the gain case printed {name} = {value}")
        parts[name] = value
    return parts


def case_loop(params_path, ratio, code, parts):
    """The sampled loop at a case as the loop scripts build it from the parameters, with the model's own Kv.

    The filter that the model printed must be the one built here, so the fit is against the loop the sweep used.
    """
    scalars, table = noise_budget.read_params(params_path)
    try:
        loop = noise_budget.model_loop(scalars, table, scalars["temp"], ratio, code, parts["lock_vc"],
                                       parts["pump_lock_a"])
    except (KeyError, measure.MeasureError) as error:
        raise SimulationError(f"the loop at ratio {ratio} can't be built: {error}") from None
    for key, name in (("c1", "c1_f"), ("c2", "c2_f"), ("r2", "r2_ohm"), ("c_park", "c_park_f"),
                      ("tau_park", "tau_park_s")):
        if not math.isclose(loop[key], parts[name], rel_tol=1e-6, abs_tol=1e-21):
            raise SimulationError(f"the model's {key} at ratio {ratio} is {parts[name]:.6g}, the loop's "
                                  f"{loop[key]:.6g}")
    loop["kv"] = parts["kv_hz_per_v"]
    return loop


# Runs

def step_response(corner, params_path, code, vc_start, lead_s, cycles, ratio=20):
    """Phase error (fb minus ref, s) and vcap (V) at each reference cycle of the model started in lock on vc_start.

    The ratio on the given code, with vc and vcap preset to vc_start. lead_s is where the first feedback edge would
    fall after its reference edge with the oscillator left alone. The phase error is taken at each feedback edge
    and vcap 0.9 of a reference period after each reference edge, cycles of each.
    """
    output = runs(corner, params_path, "step_response",
                  [f"+ratio={int(ratio)}", f"+code={int(code)}", f"+vc={vc_start:.9g}", f"+lead={lead_s:.9g}",
                   f"+cycles={int(cycles)}"])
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


def gain_case(corner, params_path, ratio, code, vc):
    """The event model's own small-signal pump current at a case against the sampled loop's, pump_lock_a.

    The model runs from lock at the ratio, code and its lock vc until the lead settles, then twice more from lock
    with first leads PAIR_STEP apart about that lead. The pair's difference is fitted by the sampled loop with the
    model's filter and Kv there.
    """
    parts = case_parts(runs(corner, params_path, "gain_case", [f"+ratio={int(ratio)}", f"+code={int(code)}"]))
    vc_lock = parts["lock_vc"]
    if abs(vc_lock - vc) > VC_PRINTED:
        raise SimulationError(f"the model locks code {code} at ratio {ratio} on {vc_lock:.5f} V, not the case's "
                              f"{vc:.4f} V")
    lead = settled_lead(step_response(corner, params_path, code, vc_lock, 0.0, LOCK_CYCLES, ratio)[0])
    low = step_response(corner, params_path, code, vc_lock, lead - PAIR_STEP / 2, PAIR_CYCLES, ratio)[0]
    high = step_response(corner, params_path, code, vc_lock, lead + PAIR_STEP / 2, PAIR_CYCLES, ratio)[0]
    record = pair_record(low, high)
    current, misfit, error = gain_error(record, case_loop(params_path, ratio, code, parts), parts["pump_lock_a"])
    return {"ratio": ratio, "code": code, "vc": vc_lock, "lead": lead, "kv": parts["kv_hz_per_v"],
            "current": current, "pump": parts["pump_lock_a"], "misfit": misfit, "error": error}


def gain_consistency(corner, params_path, loop_output):
    """The gain check at the deciding cases of the bandwidth rows, printed case by case, then the worst."""
    deciding = deciding_cases(loop_output)
    cases = {}
    for kind in GAIN_KINDS:
        case = gain_case(corner, params_path, *deciding[kind])
        cases[kind] = case
        figure(f"gain_{kind}_ratio", case["ratio"])
        figure(f"gain_{kind}_code", case["code"])
        figure(f"gain_{kind}_vc_v", case["vc"])
        figure(f"gain_{kind}_lock_lead_ps", case["lead"] * 1e12)
        figure(f"gain_{kind}_kv_mhz_per_v", case["kv"] / 1e6)
        figure(f"gain_{kind}_fit_ua", case["current"] * 1e6)
        figure(f"gain_{kind}_model_ua", case["pump"] * 1e6)
        figure(f"gain_{kind}_misfit_pct", case["misfit"] * 100)
        figure(f"gain_{kind}_error_pct", case["error"] * 100)
    kind, worst = worst_gain(cases)
    figure("gain_consistency_pct", worst["error"] * 100)
    return kind, worst


def ramp_sources():
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "gorset_ctrl.sv" for path in logic):
        raise SimulationError("the temperature ramp needs the logic (rtl/gorset_ctrl.sv), which is not there")
    return PACKAGE + [MODEL / "gorset_ramp.sv"] + logic


def model_figures(corner, params_path):
    """Print the model's figures at the corner; every run is tried, and any that failed fails the whole."""
    failures = []
    found = {}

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
        found["loop"] = output

    def gain():
        if "loop" not in found:
            raise SimulationError("the loop run gave no deciding cases")
        gain_consistency(corner, params_path, found["loop"])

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
    attempt("gain consistency", gain)
    attempt("estimates", estimates)
    attempt("ratio step", steps)
    attempt("ramp", ramp)
    if failures:
        raise SimulationError("; ".join(failures))
