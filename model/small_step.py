"""The sampled loop answering a small phase step, and the pump current that fits a measured step record."""

import math

import numpy as np

import measure
from spice import REF_PERIOD

# the fitted current is searched over this range in A, first on a log grid and then by golden section
CURRENT_RANGE = (1e-7, 1e-2)
GRID_POINTS = 241
LEAST_CYCLES = 6
# rms misfit over the record, as a share of the first error, above which the sampled loop does not explain it
MISFIT_LIMIT = 0.2


def loop_matrices(loop, period=REF_PERIOD):
    """exp(A T) and b of the loop's states (vc, vcap, the parked units' voltage, the fb timing advance in s).

    C2 sits on vc, R2 joins it to vcap on C1, the parked units hang on vcap through c_park / tau_park, and the
    advance integrates kv vc / f_out. A unit charge into vc adds b.
    """
    c1, c2, r2 = loop["c1"], loop["c2"], loop["r2"]
    c_park, tau_park = loop.get("c_park", 0.0), loop.get("tau_park", 1.0)
    f_out = loop["ratio"] / period
    g = 1 / r2
    gp = c_park / tau_park if c_park > 0 else 0.0
    system = np.zeros((4, 4))
    system[0, :2] = -g / c2, g / c2
    system[1, :3] = g / c1, -(g + gp) / c1, gp / c1
    if c_park > 0:
        system[2, 1:3] = gp / c_park, -gp / c_park
    system[3, 0] = loop["kv"] / f_out
    b = np.array([1 / c2, 0.0, 0.0, 0.0])
    return exponential(system * period), b


def exponential(matrix, terms=14):
    """exp(M) by scaling and squaring a Taylor series."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for k in range(1, terms + 1):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_record(current, loop, first_error, cycles, matrices=None):
    """fb minus ref at each of cycles reference edges after a step of first_error, the loop otherwise at rest.

    The pump puts current times the error into vc at each reference edge, so a late fb edge raises vc.
    """
    step, b = matrices or loop_matrices(loop)
    state = np.zeros(4)
    errors = np.empty(cycles)
    for cycle in range(cycles):
        errors[cycle] = first_error - state[3]
        state = step @ (state + current * errors[cycle] * b)
    return errors


def checked_record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < LEAST_CYCLES:
        raise measure.MeasureError(f"a step record of {record.size} cycles is shorter than {LEAST_CYCLES}")
    if not np.all(np.isfinite(record)):
        raise measure.MeasureError("the step record holds a value that is not finite")
    if record[0] == 0:
        raise measure.MeasureError("the step record starts with no step")
    return record


def misfit(current, record, loop, matrices):
    # A current far above the loop's own makes the sampled loop unstable, and over a long record its errors
    # overflow to inf and then nan, which argmin would take as the best. Such a current is simply a bad fit.
    with np.errstate(over="ignore", invalid="ignore"):
        model = step_record(current, loop, record[0], len(record), matrices)
        cost = float(np.sqrt(np.mean((model[1:] - record[1:]) ** 2)))
    return cost if math.isfinite(cost) else math.inf


def fit_current(record, loop, limit=MISFIT_LIMIT):
    """The pump current in A (charge per cycle per second of lead) whose sampled loop best follows the record.

    The record's first value is the step; the misfit is taken over the cycles after it. Returns the current and
    the rms misfit as a share of the step. A best fit on the edge of the search range, or a misfit above limit,
    fails.
    """
    record = checked_record(record)
    matrices = loop_matrices(loop)
    grid = np.geomspace(*CURRENT_RANGE, GRID_POINTS)
    costs = [misfit(current, record, loop, matrices) for current in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise measure.MeasureError(f"the record's best current lies at the end of the search range, "
                                   f"{grid[best]:.3g} A")

    # golden section in log current between the best grid point's neighbours
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(math.exp(left), record, loop, matrices) < misfit(math.exp(right), record, loop, matrices):
            high = right
        else:
            low = left
    current = math.exp((low + high) / 2)
    share = misfit(current, record, loop, matrices) / abs(record[0])
    if not share <= limit:
        raise measure.MeasureError(f"the sampled loop misses the record by {100 * share:.1f} % of the step at its "
                                   f"best current, {current:.4g} A")
    return current, share


def sampled_bandwidth(loop, current, points=4000, period=REF_PERIOD):
    """Closed-loop -3 dB frequency of the sampled loop at the current, or nan when it stays above up to half the
    reference frequency.

    The open loop is L(z) = current c (zI - F)^-1 F b, with c reading the fb advance, the timing that a unit
    charge at one reference edge gives at the later ones.
    """
    step, b = loop_matrices(loop, period)
    sweep = np.geomspace(1e3, 0.5 / period * (1 - 1e-6), points)
    closed = []
    for frequency in sweep:
        z = np.exp(2j * np.pi * frequency * period)
        gain = current * np.linalg.solve(z * np.eye(4) - step, step @ b)[3]
        closed.append(abs(gain / (1 + gain)))
    closed = np.array(closed)
    below = np.nonzero(closed < math.sqrt(0.5))[0]
    if len(below) == 0:
        return math.nan
    if below[0] == 0:
        raise measure.MeasureError("the sampled closed loop is below -3 dB at the start of the sweep")
    k = below[0]
    level = math.log(math.sqrt(0.5))
    fraction = (level - math.log(closed[k - 1])) / (math.log(closed[k]) - math.log(closed[k - 1]))
    return float(math.exp(math.log(sweep[k - 1]) + fraction * math.log(sweep[k] / sweep[k - 1])))
