import math

import numpy as np

from duty import crossings, mismatched_netlist

CODES = 256
SEEDS = tuple(range(1, 9))
LOWER_BITS = 5                # binary; the three above switch thermometer segments
SEGMENT = 1 << LOWER_BITS
OP_CODES = ((0,) + tuple(1 << bit for bit in range(LOWER_BITS))
            + tuple(SEGMENT * count for count in range(1, CODES // SEGMENT)) + (CODES - 1,))
# The ramp's first few mV after release carry the reset switches' kick, so the
# levels above this much below its start are placed on the slope below it.
KICK_MARGIN_V = 0.01
SLOPE_SPAN_V = 0.02


class MeasureError(ValueError):
    pass


# NETLIST
def seed_netlist(subcircuits, seed):
    """The dtc hierarchy with every device its own 10 mV threshold draw from
    the fixed seed: netlist text and the copy's subcircuit name."""
    text, names, _ = mismatched_netlist(subcircuits, ["dtc"], np.random.default_rng(seed))
    return text, names["dtc"]


# START LEVELS
def start_levels(starts):
    """Reset level of every code from the levels of each count of the upper
    bits with the lower bits low, and of each lower bit alone: the upper
    bits' level plus the steps of the lower bits that are high. starts maps
    the codes of OP_CODES to volts. Returns the 256 levels and code 255's own
    level less the one built, in V."""
    missing = [code for code in OP_CODES if code not in starts]
    if missing:
        raise MeasureError(f"no start level for codes {missing}")
    values = {code: float(starts[code]) for code in OP_CODES}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a start level is not finite")
    codes = np.arange(CODES)
    upper = np.array([values[SEGMENT * count] for count in range(CODES // SEGMENT)])
    steps = np.array([values[1 << bit] - values[0] for bit in range(LOWER_BITS)])
    bits = (codes[:, None] >> np.arange(LOWER_BITS)) & 1
    levels = upper[codes // SEGMENT] + bits @ steps
    if not levels[-1] > levels[0]:
        raise MeasureError(f"code 255 starts at {levels[-1]:.4f} V, not above code 0's {levels[0]:.4f} V")
    return levels, values[CODES - 1] - levels[-1]


# RAMP
def ramp_leads(time, div, ramp, divd, level, starts):
    """Time from the ramp passing each start level to divd's edge, and the
    delay of the run's own code (div's rise to divd's rise). One run from
    reset at the highest code passes every lower code's start on its way
    down, so a code's delay is that lead plus the time from div to the
    ramp's start, the same for every code. Levels within KICK_MARGIN_V of
    the ramp's start are placed on the line through the next SLOPE_SPAN_V
    below it."""
    time, div, ramp, divd = (np.asarray(array, dtype=float) for array in (time, div, ramp, divd))
    if time.ndim != 1 or time.size < 10 or not (div.shape == ramp.shape == divd.shape == time.shape):
        raise MeasureError("ramp run too short or its columns unequal")
    if not np.all(np.isfinite(np.stack([time, div, ramp, divd]))) or np.any(np.diff(time) <= 0):
        raise MeasureError("ramp run not finite or its time not rising")
    release = crossings(time, div, level, True)
    fire = crossings(time, divd, level, True)
    if release.size != 1:
        raise MeasureError(f"{release.size} div rises in the ramp run, expected 1")
    fire = fire[fire > release[0]]
    if fire.size == 0:
        raise MeasureError("divd does not rise after div in the ramp run")
    inside = (time >= release[0]) & (time <= fire[0])
    t, v = time[inside], np.minimum.accumulate(ramp[inside])
    top = ramp[time <= release[0]][-1]
    starts = np.asarray(starts, dtype=float)
    if starts.max() > top + KICK_MARGIN_V or starts.min() <= v[-1]:
        raise MeasureError(f"start levels {starts.min():.4f} to {starts.max():.4f} V lie outside the ramp's "
                           f"fall from {top:.4f} to {v[-1]:.4f} V")
    upper = top - KICK_MARGIN_V
    if v[0] > upper - SLOPE_SPAN_V:
        # Where the kick at release already drops the ramp below the fitted
        # span, the span starts at the first sample instead.
        upper = v[0]
    lower = upper - SLOPE_SPAN_V
    falling = np.nonzero(np.diff(v) < 0)[0] + 1
    t, v = t[np.r_[0, falling]], v[np.r_[0, falling]]
    passes = np.interp(-starts, -v, t)
    span = (v <= upper) & (v >= lower)
    if span.sum() < 3:
        raise MeasureError("too few ramp samples to fit its slope below the start")
    slope, offset = np.polyfit(v[span], t[span], 1)
    high = starts > upper
    passes[high] = slope * starts[high] + offset
    return fire[0] - passes, fire[0] - release[0]


def code_delays(levels, leads, delay):
    """Delays of every code from its start level's lead, placed so that the
    ramp run's own code (the highest level) has the run's delay."""
    leads = np.asarray(leads, dtype=float)
    if leads.shape != (CODES,):
        raise MeasureError(f"{leads.shape} leads, expected {CODES}")
    return leads + (delay - leads[int(np.argmax(levels))])


# SEED TABLES
def seed_table(measured, nominal, seed):
    """A seed's delays: its own delays from levels and ramp, plus the
    nominal's measured delays less the nominal's from the same method,
    linear between the codes measured. So the seed keeps what the method
    leaves out (the release's code dependence, the loads on divd) as the
    nominal has it, and the nominal's table comes back exactly."""
    codes = np.array(sorted(measured))
    if codes.size < 2 or codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError("the nominal's measured delays must include codes 0 and 255")
    nominal, seed = np.asarray(nominal, dtype=float), np.asarray(seed, dtype=float)
    if nominal.shape != (CODES,) or seed.shape != (CODES,):
        raise MeasureError("the delay tables must hold 256 codes")
    correction = np.array([measured[code] for code in codes]) - nominal[codes]
    return seed + np.interp(np.arange(CODES), codes, correction)


def method_departure(measured, nominal):
    """Largest departure, in s, of the nominal's delays from levels and ramp
    from its measured delays once a line is taken out: how far the method
    alone reads the code curve's shape wrong."""
    codes = np.array(sorted(measured))
    difference = np.array([measured[code] for code in codes]) - np.asarray(nominal, dtype=float)[codes]
    line = np.polyval(np.polyfit(codes, difference, 1), codes)
    return float(np.max(np.abs(difference - line)))


def step_lsb(table, code):
    """Delay step from code - 1 to code in end-point LSBs."""
    table = np.asarray(table, dtype=float)
    lsb = (table[-1] - table[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the delay does not grow from code 0 to 255")
    return float((table[code] - table[code - 1]) / lsb)


def worst_seed(spurs):
    """The highest spur over the seeds and its seed, from a map seed -> dBc."""
    if not spurs:
        raise MeasureError("no seeds")
    values = {seed: float(value) for seed, value in spurs.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a seed's spur is not finite")
    seed = max(values, key=lambda key: values[key])
    return values[seed], seed
