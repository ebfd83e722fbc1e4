import math
from dataclasses import dataclass

FEMTO = 1e-15

# LOCK JUDGEMENT
# A loop counts as locked when, over its last LOCK_WINDOW reference cycles,
# every divider cycle had the length that the core asked for and the phase
# error stayed within LOCK_BAND_PS, a fifth of a VCO period, with its mean
# shrunk to LOCK_FRACTION of the step that the run started from. The slow
# tail of a type II loop (the filter zero near 0.5 MHz) is left to settle.
LOCK_WINDOW = 32
LOCK_BAND_PS = 25.0
LOCK_FRACTION = 0.25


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


@dataclass
class Settling:
    locked: bool
    initial_ps: float
    final_mean_ps: float
    final_worst_ps: float
    settle_ns: float
    count_errors: int
    cycles: int


def judge_lock(log, start, period):
    check_reference(log, period, start)
    errors = phase_errors(log, start, period)
    if len(errors) < 2 * LOCK_WINDOW:
        raise EdgeLogError(f"only {len(errors)} reference cycles after the start, "
                           f"{2 * LOCK_WINDOW} needed to judge lock")
    initial = errors[0][1] * 1e12
    window = [error * 1e12 for _, error in errors[-LOCK_WINDOW:]]
    mean = sum(window) / LOCK_WINDOW
    worst = max(window, key=abs)
    settle = start
    for time, error in errors:
        if abs(error * 1e12) > LOCK_BAND_PS:
            settle = time
    wrong, cycles = count_errors(log, start)
    locked = (wrong == 0 and abs(worst) <= LOCK_BAND_PS
              and abs(mean) <= LOCK_FRACTION * abs(initial))
    return Settling(locked, initial, mean, worst, (settle - start) * 1e9, wrong, cycles)


def correction_sign(errors_ps, vctrl_start, vctrl_end):
    """Whether the loop corrects its phase error in the right direction.

    Each cycle's change of the error is fitted as e[k+1] - e[k] = d - g e[k]:
    d is the drift from whatever frequency error the run started with, and g
    the part of the error that the loop takes out each cycle, which must be
    positive. vctrl must also move the way the mean error asks (up for a late
    divider edge). Returns 1 when both hold, else 0."""
    if len(errors_ps) < 4:
        raise EdgeLogError("fewer than four cycles to judge the correction")
    x = errors_ps[:-1]
    y = [after - before for before, after in zip(errors_ps, errors_ps[1:])]
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread < count * 1.0:
        raise EdgeLogError("the phase error hardly moved, so its correction cannot be judged")
    gain = -sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    mean_error = sum(errors_ps) / len(errors_ps)
    follows = (vctrl_end - vctrl_start) * mean_error > 0
    return int(gain > 0 and follows)
