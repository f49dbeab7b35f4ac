"""Edge, phase and lock measurements on the waveforms of a loop run."""

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        missing = [name for name in names if name not in header]
        if missing:
            raise MeasureError(f"{path} has no column {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} values for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return {name: data[:, header.index(name)] for name in names}


def rising_edges(time, voltage, level):
    """Times at which the voltage rises through level, interpolated between samples."""
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_errors(ref_edges, fb_edges):
    """Feedback edge time minus reference edge time, one value for each reference edge that has a feedback edge.

    Each reference edge is paired with the nearest feedback edge, so a positive error means the feedback is late.
    """
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError("too few reference or feedback edges to pair")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    earlier, later = fb_edges[index - 1], fb_edges[index]
    nearest = np.where(np.abs(earlier - ref_edges) <= np.abs(later - ref_edges), earlier, later)
    return nearest - ref_edges


def output_phase(out_edges, ref_edges, ratio, start):
    """Output phase error in seconds at each output edge after start.

    The ideal output is locked to the reference: one edge every period/ratio, counted from the first output edge
    after the first reference edge past start. A lost or extra edge shows as a step of one output period.
    """
    period = float(np.median(np.diff(ref_edges)))
    after = ref_edges[ref_edges >= start]
    if len(after) < 2:
        raise MeasureError("no reference edge after the start of the phase record")
    edges = out_edges[out_edges >= after[0]]
    if len(edges) < ratio:
        raise MeasureError("too few output edges after the start of the phase record")
    ideal = after[0] + (edges[0] - after[0]) + np.arange(len(edges)) * period / ratio
    return edges, edges - ideal


def cycle_counts(ref_edges, fb_edges, out_edges):
    """Output edges in each reference cycle, counted between the feedback edges paired with its two ends.

    The feedback edge follows an output edge by the divider's delay, so bins between paired feedback edges never
    split an output edge, as bins between reference edges can when an output edge lies on a reference edge.
    """
    errors = cycle_errors(ref_edges, fb_edges)
    bounds = np.searchsorted(out_edges, ref_edges + errors)
    return np.diff(bounds), errors


def hold_cycles(ref_edges, fb_edges, out_edges, ratio, cycles=20, band=25e-12):
    """Of the last reference cycles, those whose phase error lies within band of its mean and that count ratio edges."""
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"the run has {len(ref_edges)} reference edges, fewer than {cycles + 1}")
    counts, errors = cycle_counts(ref_edges[-(cycles + 1):], fb_edges, out_edges)
    centre = float(np.mean(errors[:-1]))
    held = (np.abs(errors[:-1] - centre) <= band) & (counts == ratio)
    return int(np.sum(held)), centre


def count_errors(ref_edges, fb_edges, out_edges, ratio, cycles=10):
    """Of the first reference cycles, those whose output edges do not number ratio."""
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"the run has {len(ref_edges)} reference edges, fewer than {cycles + 1}")
    if len(out_edges) < ratio:
        raise MeasureError(f"the run has only {len(out_edges)} output edges")
    counts, _ = cycle_counts(ref_edges[:cycles + 1], fb_edges, out_edges)
    return int(np.sum(counts != ratio))


def samples_at(time, values, times):
    """A recorded waveform's values at given times, interpolated; a time outside the record fails."""
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise MeasureError("no sample times")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError(f"sample times {times[0]:g} to {times[-1]:g} s reach outside the record, "
                           f"{time[0]:g} to {time[-1]:g} s")
    return np.interp(times, time, values)


def correction_sign(errors, vcs, cycles=5, least=200e-12):
    """+1 when vc moves over the first cycles so as to remove the starting phase error, else -1.

    errors are fb minus ref and vcs the control voltage at the same reference edges. A late feedback edge needs a
    faster oscillator, so vc must rise, and the error must also be smaller after those cycles than at the start.
    The start must be at least least away from lock, so that the sign means something.
    """
    errors = np.asarray(errors, dtype=float)
    vcs = np.asarray(vcs, dtype=float)
    if len(errors) <= cycles or len(vcs) <= cycles:
        raise MeasureError(f"fewer than {cycles + 1} cycles to judge the correction on")
    if not (np.all(np.isfinite(errors[:cycles + 1])) and np.all(np.isfinite(vcs[:cycles + 1]))):
        raise MeasureError("a phase error or vc sample is not finite")
    if abs(errors[0]) < least:
        raise MeasureError(f"the run starts {errors[0] * 1e12:.1f} ps from lock, less than {least * 1e12:.0f} ps")
    moved = vcs[cycles] - vcs[0]
    removes = np.sign(moved) == np.sign(errors[0]) and abs(errors[cycles]) < abs(errors[0])
    return 1 if removes else -1


def deposit_response(edges, phase, ref_edges, strike, before=10, settle=0.05):
    """Peak phase displacement after a strike and the reference cycles until it stays within settle of that peak.

    The displacement is taken against the mean output phase over the before reference cycles ahead of the strike.
    Recovery counts the reference edges from the strike up to the first one after which every later sample of the
    record stays within settle times the peak. The record should end where the next event begins.
    """
    ahead = ref_edges[ref_edges < strike]
    if len(ahead) < before + 1:
        raise MeasureError(f"fewer than {before} reference cycles before the strike at {strike:g} s")
    quiet = (edges >= ahead[-(before + 1)]) & (edges < strike)
    if not np.any(quiet):
        raise MeasureError("no output edge in the quiet cycles before the strike")
    baseline = float(np.mean(phase[quiet]))
    after = edges >= strike
    if not np.any(after):
        raise MeasureError(f"no output edge after the strike at {strike:g} s")
    displacement = phase[after] - baseline
    times = edges[after]
    peak = float(np.max(np.abs(displacement)))
    outside = np.nonzero(np.abs(displacement) > settle * peak)[0]
    cycles_ref = ref_edges[ref_edges >= strike]
    if len(outside) == 0:
        return peak, 0
    last_out = times[outside[-1]]
    if last_out >= cycles_ref[-1]:
        raise MeasureError("the phase has not settled within the record after the strike")
    return peak, int(np.searchsorted(cycles_ref, last_out, side="right")) + 1


def phase_excursion(edges, phase, ref_edges, strike, before=10):
    """Largest and last phase displacement after a strike, even where it does not settle within the record.

    The displacement is taken against the mean output phase over the before reference cycles ahead of the strike,
    as in deposit_response. A lost or added output edge leaves the last value near one output period.
    """
    ahead = ref_edges[ref_edges < strike]
    if len(ahead) < before + 1:
        raise MeasureError(f"fewer than {before} reference cycles before the strike at {strike:g} s")
    quiet = (edges >= ahead[-(before + 1)]) & (edges < strike)
    after = edges >= strike
    if not np.any(quiet) or not np.any(after):
        raise MeasureError("no output edge before or after the strike")
    displacement = phase[after] - float(np.mean(phase[quiet]))
    return float(np.max(np.abs(displacement))), float(displacement[-1])


def mean_power(time, current, supply, start, stop):
    """Average power drawn from a supply over a window, from the current into the supply's positive terminal."""
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2:
        raise MeasureError("the power window holds fewer than two samples")
    energy = np.trapezoid(current[inside], time[inside])
    return -supply * energy / (time[inside][-1] - time[inside][0])


def logic_level(time, voltage, at, supply):
    """The logic level of a recorded node at one time, judged at half the supply."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    return int(np.interp(at, time, voltage) > supply / 2)


def paired_records(measured, model, least, what):
    """Two per-cycle records of the same length, at least least cycles long and finite, as arrays."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(measured) != len(model):
        raise MeasureError(f"the measured {what} record has {len(measured)} cycles and the model {len(model)}")
    if len(measured) < least:
        raise MeasureError(f"only {len(measured)} cycles of {what} to compare, fewer than {least}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError(f"a {what} record holds a value that is not finite")
    return measured, model


def step_shares(errors):
    """A phase-step record taken from its own final value, as a share of its own step."""
    step = errors[0] - errors[-1]
    if step == 0:
        raise MeasureError("the phase record ends where it starts, so it holds no step")
    return (errors - errors[-1]) / step, step


def paired_steps(measured, model):
    """Both records' shares and steps; a model that settles the other way from the same start fails."""
    measured_shares, measured_step = step_shares(measured)
    model_shares, model_step = step_shares(model)
    if np.sign(model_step) != np.sign(measured_step):
        raise MeasureError(f"the model's step of {model_step:.4g} s runs the other way from the measured "
                           f"{measured_step:.4g} s")
    return measured_shares, measured_step, model_shares, model_step


def model_error(measured, model, least=10):
    """Largest difference between two phase-step records, each from its own final value as a share of its own step.

    Each record runs from its first error toward its own equilibrium, and its last cycle stands for that
    equilibrium in both, so neither a different static lead nor a step a few ps larger counts as dynamics. The
    records must have the same length.
    """
    measured, model = paired_records(measured, model, least, "phase error")
    measured_shares, _, model_shares, _ = paired_steps(measured, model)
    return float(np.max(np.abs(model_shares - measured_shares)))


def model_vc_error(measured_errors, measured_excursions, model_errors, model_excursions, least=10):
    """Largest difference between two vcap records, as a share of the measured record's peak excursion.

    Each record holds vcap's excursion from its own locked value, sampled late in each reference cycle, where what
    a pulse put on C2 has mostly moved to C1. Each is divided by its own phase step, which the phase records give,
    so a step a few ps larger on one side does not count.
    """
    measured_errors, model_errors = paired_records(measured_errors, model_errors, least, "phase error")
    measured, model = paired_records(measured_excursions, model_excursions, least, "vcap")
    if len(measured) != len(measured_errors):
        raise MeasureError(f"{len(measured)} vcap samples for {len(measured_errors)} phase errors")
    _, measured_step, _, model_step = paired_steps(measured_errors, model_errors)
    measured = measured / measured_step
    model = model / model_step
    peak = float(np.max(np.abs(measured)))
    if peak == 0:
        raise MeasureError("the measured vcap never leaves its locked value")
    return float(np.max(np.abs(model - measured)) / peak)


def share_error(model, measured):
    """|model - measured| as a share of the measured value, which must be a positive number."""
    if not (np.isfinite(model) and np.isfinite(measured)):
        raise MeasureError(f"model {model} or measured {measured} is not finite")
    if measured <= 0:
        raise MeasureError(f"the measured value {measured:g} is not positive")
    return float(abs(model - measured) / measured)


def static_lead_error(model_errors, settled_lead, cycles=20, spread=5e-12):
    """The model's static lead and that lead less the settling run's, both in s.

    The model's lead is the mean of its last cycles, which must have settled: their peak-to-peak and the move of
    their mean from the cycles before must each stay within spread, so that a model still drifting or ringing gives
    no figure.
    """
    errors = np.asarray(model_errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 * cycles:
        raise MeasureError(f"the model's record has {errors.size} cycles, fewer than {2 * cycles}")
    if not (np.all(np.isfinite(errors)) and np.isfinite(settled_lead)):
        raise MeasureError("a static lead or a model cycle is not finite")
    last, before = errors[-cycles:], errors[-2 * cycles:-cycles]
    if np.ptp(last) > spread or abs(np.mean(last) - np.mean(before)) > spread:
        raise MeasureError(f"the model's phase has not settled: {np.ptp(last) * 1e12:.1f} ps peak to peak over its "
                           f"last {cycles} cycles, its mean {abs(np.mean(last) - np.mean(before)) * 1e12:.1f} ps "
                           f"from the {cycles} before")
    lead = float(np.mean(last))
    return lead, lead - float(settled_lead)


def divider_delay(out_edges, fb_edges):
    """Median time from each feedback edge's latest output edge to the feedback edge, modulo the output period."""
    delays = []
    for edge in fb_edges:
        before = out_edges[out_edges <= edge]
        if len(before) == 0:
            continue
        delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no feedback edge follows an output edge")
    return float(np.median(delays))


def fewest(counts):
    """The name and value of the smallest of named counts; the first such name on a tie."""
    if not counts:
        raise MeasureError("no counts to compare")
    name = min(counts, key=counts.get)
    return name, counts[name]


def phase_spread(ref_edges, fb_edges, cycles=20):
    """Peak-to-peak phase error, fb minus ref, over the last cycles reference cycles, the window of hold_cycles.

    Each reference edge of the window must have its own feedback edge within half a period, so a lost feedback
    edge fails rather than pairing with a neighbour.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"the run has {len(ref_edges)} reference edges, fewer than {cycles + 1}")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("an edge time is not finite")
    window = ref_edges[-(cycles + 1):]
    period = float(np.median(np.diff(window)))
    if period <= 0:
        raise MeasureError("the reference edges do not rise in time")
    errors = cycle_errors(window, fb_edges)[:-1]
    if np.any(np.abs(errors) >= period / 2):
        raise MeasureError(f"a reference cycle of the last {cycles} has no feedback edge within half a period")
    return float(np.max(errors) - np.min(errors))
