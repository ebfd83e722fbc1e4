import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


# NETLIST
DIVD_INPUTS = {"pfd": r"(Ndiv|Cdivd_)", "sampler": r"Xdivd\b"}


def divd_input_copy(text, cell):
    """The devices of a cell that take divd (DIVD_INPUTS), from netlist text,
    as a subcircuit of their own, CELL_input divd vdd vss, with the cell's
    parameters: the load that the cell puts on divd, without the rest of it."""
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise MeasureError(f"the netlist holds no subckt {cell}")
    params = [word for word in match.group(1).split() if "=" in word]
    lines = [line.split("$")[0].strip() for line in match.group(2).splitlines()
             if re.match(DIVD_INPUTS[cell], line.strip())]
    if not any("divd" in line.lower().split()[1:] for line in lines):
        raise MeasureError(f"{cell} has no device on divd")
    name = f"{cell}_input"
    return [f".subckt {name} divd vdd vss {' '.join(params)}".rstrip(), *lines, f".ends {name}"]


# SPUR
def filter_values(text, rscale, cscale):
    """R1, C1 and C2 of the lf subcircuit in netlist text, times the corner's scales."""
    body = re.search(r"^\.subckt\s+lf\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise MeasureError("the netlist holds no subckt lf")
    units = {"k": 1e3, "meg": 1e6, "p": 1e-12, "f": 1e-15, "n": 1e-9, "": 1.0}
    values = {}
    for name, scale in (("R1", rscale), ("C1", cscale), ("C2", cscale)):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kpfn]?)\*[rc]scale\}}",
                          body.group(1), re.M | re.I)
        if not match:
            raise MeasureError(f"cannot read {name} of the filter from the netlist")
        values[name] = float(match.group(1)) * units[match.group(2).lower()] * scale
    return values["R1"], values["C1"], values["C2"]


def spur_lines(time_error, period):
    """Amplitude in seconds of each line k f_ref/period, k = 1 .. period/2,
    of a time error sampled once a REF cycle over whole periods."""
    x = np.asarray(time_error, dtype=float)
    if x.ndim != 1 or len(x) < period or len(x) % period:
        raise MeasureError(f"need whole periods of {period} samples, got {len(x)}")
    if not np.all(np.isfinite(x)):
        raise MeasureError("time error holds a non-finite sample")
    folded = x.reshape(-1, period).mean(axis=0)
    spectrum = np.fft.rfft(folded - folded.mean()) / period
    amplitude = 2 * np.abs(spectrum[1:])
    if period % 2 == 0:
        amplitude[-1] /= 2      # the line at f_ref/2 has no mirror
    return amplitude


def spur_dbc(time_error, f_out, period):
    """Largest spur in dBc of a carrier at f_out whose edges carry this time
    error: narrow-band phase modulation, each sideband theta/2."""
    if not f_out > 0:
        raise MeasureError("carrier frequency must be positive")
    largest = float(spur_lines(time_error, period).max())
    theta = 2 * math.pi * f_out * largest
    if theta <= 0:
        return -math.inf
    return 20 * math.log10(theta / 2)


# WORST OF
def worst_low(values):
    """Least of a set of figures, all of which must be numbers."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"no worst of {values}")
    return min(values)


def worst_high(values):
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"no worst of {values}")
    return max(values)


def worst_magnitude(values):
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"no worst of {values}")
    return max(values, key=abs)


# JITTER
def integrated_jitter(f, l_dbc, f0):
    """RMS time jitter in s from single-sideband L(f) in dBc/Hz, a power law
    between the given offsets, integrated exactly over both sidebands."""
    f = np.asarray(f, dtype=float)
    s = 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)      # rad^2/Hz, one-sided
    if f.ndim != 1 or len(f) < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("offsets must rise from above zero, one level each")
    if not np.all(np.isfinite(s)) or not math.isfinite(f0) or f0 <= 0:
        raise MeasureError("levels and carrier must be finite")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * f0)


def worst_of_seeds(results, seeds):
    """Worst spur (highest) and worst gain error after LMS (largest) over the
    seeds, each with the seed that gave it. results maps a seed to its
    spur_dbc and dtc_gain_err_post_pct; every seed in seeds must be there."""
    seeds = list(seeds)
    if not seeds:
        raise MeasureError("no seeds")
    missing = [seed for seed in seeds if seed not in results]
    if missing:
        raise MeasureError(f"no result for seed {missing}")
    worst = {}
    for name in ("spur_dbc", "dtc_gain_err_post_pct"):
        values = {}
        for seed in seeds:
            value = results[seed].get(name) if isinstance(results[seed], dict) else None
            if value is None or not math.isfinite(float(value)):
                raise MeasureError(f"seed {seed}: {name} is {value!r}")
            values[seed] = float(value)
        seed = max(seeds, key=values.get)
        worst[name] = (values[seed], seed)
    return worst
