import math
import numbers
from dataclasses import dataclass, field

import numpy as np

F_CARRIER = 7.98e9  # SSC centre
F_LOW = 1e4
F_HIGH = 1e8
KINDS = ("vco", "input")

# Integration grid points a decade; the loop's peaking is a few MHz wide, so
# 200 a decade keeps the trapezoid within 1e-4 of the exact integral.
GRID_PER_DECADE = 200


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    """A phase-noise source, single-sided S_phi in rad^2/Hz.

    kind "vco": open-loop phase at the VCO output, shaped by 1 - H.
    kind "input": phase at the PFD input, at the reference, shaped by N H.
    """

    name: str
    kind: str
    frequency: np.ndarray
    s_phi: np.ndarray
    note: str = field(default="", compare=False)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise NoiseError(f"{self.name}: kind must be one of {KINDS}, got {self.kind!r}")
        frequency = np.asarray(self.frequency, dtype=float).reshape(-1)
        s_phi = np.asarray(self.s_phi, dtype=float).reshape(-1)
        if frequency.size < 2 or frequency.size != s_phi.size:
            raise NoiseError(f"{self.name}: need matching frequency and S_phi arrays of two points or more")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s_phi))):
            raise NoiseError(f"{self.name}: frequencies and S_phi must be finite")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise NoiseError(f"{self.name}: frequencies must be positive and rising")
        if np.any(s_phi < 0):
            raise NoiseError(f"{self.name}: S_phi must not be negative")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "s_phi", s_phi)

    def at(self, f):
        """S_phi at f, interpolated on log-log axes; never extrapolated."""
        f = np.asarray(f, dtype=float)
        if np.any(f < self.frequency[0] * (1 - 1e-9)) or np.any(f > self.frequency[-1] * (1 + 1e-9)):
            raise NoiseError(f"{self.name}: asked for {f.min():.3g} to {f.max():.3g} Hz, "
                             f"profile covers {self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz")
        floor = np.finfo(float).tiny
        return np.exp(np.interp(np.log(f), np.log(self.frequency), np.log(np.maximum(self.s_phi, floor))))

    def scaled(self, factor, name=None):
        return Profile(name or self.name, self.kind, self.frequency, self.s_phi * factor, self.note)


# CONVERSIONS
def phase_from_frequency(f, s_frequency):
    """S_phi (rad^2/Hz) of a frequency noise S_f (Hz^2/Hz): phi = 2 pi int f dt, so S_phi = S_f/f^2."""
    f = np.asarray(f, dtype=float)
    return np.asarray(s_frequency, dtype=float) / f ** 2


def l_dbc(s_phi):
    """Single-sideband L in dBc/Hz of a single-sided S_phi, L = S_phi/2 for small angles."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def s_phi_of_l(l_dbc_hz):
    return 2 * 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10)


def timing_to_phase(s_time, f_clock):
    """S_phi of a timing noise S_t (s^2/Hz) on a clock at f_clock."""
    return (2 * math.pi * f_clock) ** 2 * np.asarray(s_time, dtype=float)


# LOOP TRANSFER
def output_transfer(kind, loop, f):
    """|T|^2 from a source of this kind to the output phase. The loop needs
    closed_loop(f), error_transfer(f) and n, as model.loop.Loop gives."""
    if kind == "vco":
        return np.abs(loop.error_transfer(f)) ** 2
    if kind == "input":
        return np.abs(loop.n * loop.closed_loop(f)) ** 2
    raise NoiseError(f"unknown kind {kind!r}")


def grid(f_low=F_LOW, f_high=F_HIGH, per_decade=GRID_PER_DECADE):
    if not 0 < f_low < f_high:
        raise NoiseError(f"bad band {f_low} to {f_high} Hz")
    points = max(2, int(math.ceil(per_decade * math.log10(f_high / f_low))) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def output_s_phi(profile, loop, f):
    return profile.at(f) * output_transfer(profile.kind, loop, f)


def integrated_phase(f, s_phi):
    """rms phase in rad of S_phi on the grid f, trapezoid on linear axes."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.size < 2 or f.size != s_phi.size or np.any(np.diff(f) <= 0):
        raise NoiseError("integration needs a rising grid with one S_phi a point")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise NoiseError("S_phi must be finite and not negative")
    return math.sqrt(float(np.sum(0.5 * (s_phi[1:] + s_phi[:-1]) * np.diff(f))))


def jitter_s(phase_rms, f_carrier=F_CARRIER):
    return phase_rms / (2 * math.pi * f_carrier)


# RANDOM JITTER
@dataclass(frozen=True)
class Jitter:
    total_ps: float
    by_source_ps: dict

    def worst_source(self):
        return max(self.by_source_ps, key=self.by_source_ps.get)


def rj_ps(profiles, loop, f_low=F_LOW, f_high=F_HIGH, f_carrier=F_CARRIER):
    """Random jitter at the output in ps rms, f_low to f_high, total and by
    source. The reference is ideal: it is not among the profiles."""
    profiles = list(profiles)
    if not profiles:
        raise NoiseError("no noise profiles")
    names = [profile.name for profile in profiles]
    if len(set(names)) != len(names):
        raise NoiseError(f"profile names repeat: {names}")
    f = grid(f_low, f_high)
    by_source = {}
    total = 0.0
    for profile in profiles:
        phase = integrated_phase(f, output_s_phi(profile, loop, f))
        by_source[profile.name] = jitter_s(phase, f_carrier) * 1e12
        total += phase ** 2
    return Jitter(jitter_s(math.sqrt(total), f_carrier) * 1e12, by_source)


def sampled_rj_ps(profiles, loop, f_low=F_LOW, f_high=F_HIGH, f_carrier=F_CARRIER):
    """rj in ps rms by fracpll alone from the same sources: the VCO-side and
    input-side profiles summed, shaped by fracpll's exact per-cycle loop gain
    in synthesizer_psd and integrated by rms_jitter on log-log axes."""
    import fracpll

    profiles = list(profiles)
    if not profiles:
        raise NoiseError("no noise profiles")
    f = grid(f_low, f_high)
    sums = {kind: np.zeros_like(f) for kind in KINDS}
    for profile in profiles:
        sums[profile.kind] += profile.at(f)
    gain = fracpll.sampled_open_loop(f, loop.icp, loop.kvco, loop.n, 1 / loop.t_ref, loop.c2,
                                     branches=[(loop.r1, loop.c1)])
    output = fracpll.synthesizer_psd(f, gain, loop.n, s_vco=sums["vco"], s_inband=sums["input"])["s_out"]
    return fracpll.rms_jitter(f, output, f_carrier, method="loglog") * 1e12


# CASE FILES
def profiles_to_json(profiles):
    return [{"name": p.name, "kind": p.kind, "frequency": p.frequency.tolist(), "s_phi": p.s_phi.tolist()}
            for p in profiles]


def profiles_from_json(entries):
    if not isinstance(entries, list) or not entries:
        raise NoiseError("no profiles in the case")
    try:
        return [Profile(entry["name"], entry["kind"], entry["frequency"], entry["s_phi"]) for entry in entries]
    except (KeyError, TypeError) as error:
        raise NoiseError(f"a profile entry lacks a field: {error}") from None


def l_at(profile, offset=1e6):
    """Open-loop L(offset) in dBc/Hz of one profile, at the frame it is given in."""
    return float(l_dbc(profile.at(offset)))


def worst_corner(rj_by_corner):
    """Name of the corner with the largest rj (ps)."""
    if not rj_by_corner:
        raise NoiseError("no corners")
    for name, value in rj_by_corner.items():
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise NoiseError(f"corner {name}: rj {value!r} is not a finite number")
    return max(rj_by_corner, key=rj_by_corner.get)


# PLOT
def plot(profiles, loop, path, title="", f_low=F_LOW, f_high=F_HIGH, f_carrier=F_CARRIER):
    """Output phase noise by source and in total, L in dBc/Hz, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = grid(f_low, f_high, per_decade=50)
    jitter = rj_ps(profiles, loop, f_low, f_high, f_carrier)
    figure, axes = plt.subplots(figsize=(8, 5))
    total = np.zeros_like(f)
    for profile in profiles:
        s_out = output_s_phi(profile, loop, f)
        total += s_out
        axes.semilogx(f, l_dbc(np.maximum(s_out, 1e-30)),
                      label=f"{profile.name} ({profile.kind}): {jitter.by_source_ps[profile.name]:.2f} ps")
    axes.semilogx(f, l_dbc(total), color="black", linewidth=2,
                  label=f"total: {jitter.total_ps:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title or f"output phase noise at {f_carrier / 1e9:.2f} GHz, reference ideal")
    axes.set_ylim(max(-180, float(l_dbc(total).min()) - 60), float(l_dbc(total).max()) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return jitter
