import math


def _numbers(values, name):
    values = list(values)
    if not values:
        raise ValueError(f"{name} is empty")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} holds {value!r}, not a finite number")
    return values


def edges_in(times, start, end):
    """Edges at or after `start` and before `end`, the window a count snapshot covers."""
    if end <= start:
        raise ValueError(f"window ends at {end}, not after its start {start}")
    return sum(1 for t in _numbers(times, "edge times") if start <= t < end) if times else 0


def gain_error_pct(gains, ideal, last):
    """Mean of the last `last` gains against the ideal, in %, signed (g high is positive)."""
    gains = _numbers(gains, "gains")
    if ideal <= 0:
        raise ValueError(f"ideal gain {ideal} must be positive")
    if not 0 < last <= len(gains):
        raise ValueError(f"{last} gains asked for, {len(gains)} recorded")
    tail = gains[-last:]
    return (sum(tail) / last - ideal) / ideal * 100


def worst_gain_pct(gains, ideal):
    """Largest departure of any gain from the ideal, in %, unsigned."""
    gains = _numbers(gains, "gains")
    if ideal <= 0:
        raise ValueError(f"ideal gain {ideal} must be positive")
    return max(abs(gain - ideal) for gain in gains) / ideal * 100


def calibration_error_pct(icp, difference, target):
    """Loop gain of a calibration against the design's, in %, signed: the
    chosen code's table current times the true count difference over the
    target product."""
    icp, difference, target = _numbers([icp, difference, target], "calibration inputs")
    if icp < 0 or difference <= 0 or target <= 0:
        raise ValueError(f"I_cp {icp}, count difference {difference} and target {target} must be positive")
    return (icp * difference / target - 1) * 100
