import math
from dataclasses import dataclass

FEMTO = 1e-15

# LOCK JUDGEMENT
# Over the last LOCK_WINDOW reference cycles every phase error must lie within
# LOCK_BAND_PS of their mean, the mean may move by no more than LOCK_DRIFT_PS a
# cycle (the slope of a straight line fitted to the window), and the mean must
# lie within LOCK_MEAN_SHARE of the step (the first error). Every divider cycle
# of the run must also have its programmed length.
LOCK_WINDOW = 16
LOCK_BAND_PS = 5.0
LOCK_DRIFT_PS = 0.5
LOCK_MEAN_SHARE = 0.2

# PAIRED CORRECTION
# The difference of the late and early runs must fall by at least
# SHRINK_SHARE of its start, and by three standard errors of the fitted fall.
SHRINK_SHARE = 0.05
SHRINK_SIGMAS = 3.0
PAIR_MIN_PS = 5.0


class EdgeLogError(ValueError):
    pass


@dataclass
class DividerEdge:
    time: float
    count: int
    program: int
    code: int


@dataclass
class EdgeLog:
    reference: list
    delayed: list
    divider: list
    gaps: list


def read_edges(path):
    reference, delayed, divider, gaps = [], [], [], []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            fields = line.split()
            try:
                if fields[0] == "R" and len(fields) == 2:
                    reference.append(int(fields[1]) * FEMTO)
                elif fields[0] == "D" and len(fields) == 2:
                    delayed.append(int(fields[1]) * FEMTO)
                elif fields[0] == "G" and len(fields) == 2:
                    gaps.append(int(fields[1]) * FEMTO)
                elif fields[0] == "V" and len(fields) == 5:
                    # The core's outputs read x until its reset has been seen.
                    time, count = int(fields[1]), int(fields[2])
                    program, code = (None if field == "x" else int(field) for field in fields[3:])
                    divider.append(DividerEdge(time * FEMTO, count, program, code))
                else:
                    raise EdgeLogError(f"{path}:{number}: unreadable line {line.strip()!r}")
            except (IndexError, ValueError) as error:
                raise EdgeLogError(f"{path}:{number}: unreadable line {line.strip()!r}") from error
    if not reference or not delayed or not divider:
        raise EdgeLogError(f"{path}: no reference, delayed or divider edges")
    return EdgeLog(reference, delayed, divider, gaps)


def check_reference(log, period, start=0.0):
    """From `start` on, every reference edge is one period after the last, and
    no VCO edge went missing: the co-simulation has dropped no edge and added
    none."""
    if log.gaps:
        raise EdgeLogError(f"{len(log.gaps)} VCO edges missing, the first near "
                           f"{log.gaps[0] * 1e9:.3f} ns")
    train = [edge for edge in log.reference if edge >= start]
    if len(train) < 2:
        raise EdgeLogError(f"fewer than two reference edges after {start * 1e9:.3f} ns")
    for before, after in zip(train, train[1:]):
        if not math.isclose(after - before, period, rel_tol=1e-3):
            raise EdgeLogError(f"reference edge missing or extra near {after * 1e9:.3f} ns")


def phase_errors(log, start, period):
    """Delayed divider edge minus its reference edge, one value a reference
    cycle from `start` on. Positive means the divider edge is late. A reference
    edge later than the last delayed edge by half a period ends the list: its
    divider edge fell after the end of the run."""
    errors = []
    end = log.delayed[-1] + 0.5 * period
    for edge in log.reference:
        if edge < start or edge > end:
            continue
        nearest = min(log.delayed, key=lambda delayed: abs(delayed - edge))
        if abs(nearest - edge) > 0.5 * period:
            raise EdgeLogError(f"no divider edge within half a period of {edge * 1e9:.3f} ns")
        errors.append((edge, nearest - edge))
    return errors


def count_errors(log, start=0.0):
    """Divider cycles, after `start`, whose length in VCO periods differs from
    16 + p, p being the program present as the cycle ended. A cycle whose
    program was unknown counts as wrong."""
    cycles = [edge for edge in log.divider[1:] if edge.time >= start]
    if not cycles:
        raise EdgeLogError("no whole divider cycle to count")
    wrong = sum(1 for edge in cycles if edge.program is None or edge.count != 16 + edge.program)
    return wrong, len(cycles)


def counts_from_period(log, vco_period):
    """The same log with each divider cycle's length in VCO periods taken from
    its edge times and the mean VCO period, for runs that log no VCO edges."""
    if not vco_period > 0:
        raise EdgeLogError(f"VCO period {vco_period!r} is not positive")
    divider = [log.divider[0]]
    for before, edge in zip(log.divider, log.divider[1:]):
        periods = (edge.time - before.time) / vco_period
        if abs(periods - round(periods)) > 0.25:
            raise EdgeLogError(f"divider cycle ending at {edge.time * 1e9:.3f} ns is "
                               f"{periods:.2f} VCO periods long")
        divider.append(DividerEdge(edge.time, round(periods), edge.program, edge.code))
    return EdgeLog(log.reference, log.delayed, divider, log.gaps)


def crossings(times, values, level, rising=True):
    """Times at which a sampled waveform crosses `level` in one direction,
    interpolated linearly between the two samples around each crossing."""
    if len(times) != len(values) or len(times) < 2:
        raise EdgeLogError("a waveform needs as many times as values, two at least")
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if not (math.isfinite(v0) and math.isfinite(v1) and t1 > t0):
            raise EdgeLogError(f"unreadable waveform sample near {t0 * 1e9:.3f} ns")
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def with_analog_edges(log, reference, delayed):
    """The log with its reference and delayed divider edges replaced by the
    crossings of the analog nodes, which the bridges into the logic only
    see at the next time point."""
    if not reference or not delayed:
        raise EdgeLogError("no analog reference or delayed divider crossing")
    return EdgeLog(list(reference), list(delayed), log.divider, log.gaps)


@dataclass
class Settling:
    locked: bool
    initial_ps: float
    final_mean_ps: float
    final_spread_ps: float
    drift_ps: float
    settle_ns: float
    count_errors: int
    cycles: int


def line_fit(values):
    """Slope a step, intercept and residual standard deviation of a straight
    line through equally spaced values."""
    count = len(values)
    if count < 3:
        raise EdgeLogError("a line needs three points at least")
    mean_k = (count - 1) / 2
    mean_v = sum(values) / count
    spread = sum((k - mean_k) ** 2 for k in range(count))
    slope = sum((k - mean_k) * (v - mean_v) for k, v in enumerate(values)) / spread
    intercept = mean_v - slope * mean_k
    residual = sum((v - intercept - slope * k) ** 2 for k, v in enumerate(values))
    return slope, intercept, math.sqrt(residual / (count - 2))


def judge_lock(log, start, period):
    check_reference(log, period, start)
    errors = phase_errors(log, start, period)
    if len(errors) < 2 * LOCK_WINDOW:
        raise EdgeLogError(f"only {len(errors)} reference cycles after the start, "
                           f"{2 * LOCK_WINDOW} needed to judge lock")
    initial = errors[0][1] * 1e12
    window = [error * 1e12 for _, error in errors[-LOCK_WINDOW:]]
    mean = sum(window) / LOCK_WINDOW
    spread = max(abs(value - mean) for value in window)
    drift = line_fit(window)[0]
    settle = start
    for time, error in errors:
        if abs(error * 1e12 - mean) > LOCK_BAND_PS:
            settle = time
    wrong, cycles = count_errors(log, start)
    # A dead pump holds the step, or lets it grow, as flat as a lock.
    landed = abs(mean) <= LOCK_MEAN_SHARE * abs(initial)
    locked = wrong == 0 and spread <= LOCK_BAND_PS and abs(drift) < LOCK_DRIFT_PS and landed
    return Settling(locked, initial, mean, spread, drift, (settle - start) * 1e9, wrong, cycles)


def correction_sign(late_ps, early_ps, vctrl_late, vctrl_early):
    """Whether the loop corrects a phase step in the right direction, judged on
    two runs from one start that differ only in the sign of the step.

    Their difference d[k] = late[k] - early[k] carries no drift, kick or offset
    that the runs share. It must shrink (a straight line fitted to it falls by
    SHRINK_SHARE of d[0] and by SHRINK_SIGMAS standard errors), and vctrl must
    end higher in the run whose divider edge was late. The runs may be given
    in either order. Returns 1 when both hold, else 0."""
    if len(late_ps) != len(early_ps) or len(late_ps) < 4:
        raise EdgeLogError("the paired runs need the same number of cycles, four at least")
    values = list(late_ps) + list(early_ps) + [vctrl_late, vctrl_early]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise EdgeLogError("a phase error or vctrl of the paired runs is not a number")
    difference = [a - b for a, b in zip(late_ps, early_ps)]
    if abs(difference[0]) < PAIR_MIN_PS:
        raise EdgeLogError(f"the paired runs start only {difference[0]:.2f} ps apart")
    direction = 1 if difference[0] > 0 else -1
    slope, _, residual = line_fit([direction * d for d in difference])
    count = len(difference)
    mean_k = (count - 1) / 2
    slope_error = residual / math.sqrt(sum((k - mean_k) ** 2 for k in range(count)))
    fall = -slope * (count - 1)
    shrinks = (fall > SHRINK_SHARE * abs(difference[0])
               and fall > SHRINK_SIGMAS * slope_error * (count - 1))
    follows = direction * (vctrl_late - vctrl_early) > 0
    return int(shrinks and follows)


def step_error_pct(errors_ps, model_share):
    """Disagreement of a measured phase step response with the model's.

    `errors_ps` holds the measured phase error at each reference edge from the
    step on, `model_share` the model's phase error at the same edges as a share
    of the step (1 at the step). The static offset, which the linear model
    lacks, is the one free constant, fitted by least squares. Returns the rms
    difference over the rms of the measured response about that offset, in %."""
    if len(errors_ps) != len(model_share) or len(errors_ps) < 4:
        raise EdgeLogError("the measured and model responses need the same length, four at least")
    if not all(math.isfinite(v) for v in list(errors_ps) + list(model_share)):
        raise EdgeLogError("a phase error or model value is not a number")
    if abs(model_share[0] - 1) > 1e-6:
        raise EdgeLogError("the model's response must start at the whole step")
    first = errors_ps[0]
    weight = sum((1 - s) ** 2 for s in model_share)
    if weight == 0:
        raise EdgeLogError("the model's response never leaves the step")
    offset = sum((1 - s) * (e - first * s) for e, s in zip(errors_ps, model_share)) / weight
    response = [e - offset for e in errors_ps]
    model = [response[0] * s for s in model_share]
    size = math.sqrt(sum(r * r for r in response) / len(response))
    if size == 0:
        raise EdgeLogError("the measured response is flat")
    miss = math.sqrt(sum((r - m) ** 2 for r, m in zip(response, model)) / len(response))
    return 100 * miss / size, offset
