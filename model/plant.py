import json
import math
import numbers
from dataclasses import dataclass, field, fields
from types import SimpleNamespace

import numpy as np
from scipy.optimize import brentq

F_REF = 312.5e6
T_REF = 1.0 / F_REF
MODULUS_BASE = 16

RANGES = 4
BANDS = 16
ICP_CODES = 64
DTC_CODES = 256
TRIM_CODES = 64
TRIM_CENTRE = 32
HOLD_STEP_DIVISOR = 14        # lf's ladder taps hold_hi and hold_lo at VDD/2 +- VDD/14
ROOT_RTOL = 4 * np.finfo(float).eps   # brentq's least relative tolerance

# Longest stretch integrated on one linearisation of the tuning curve.
SEGMENT = T_REF / 8

CONTROL_LIMITS = {"band": BANDS, "range": RANGES, "icp": ICP_CODES, "p": 16,
                  "code": DTC_CODES, "trim": TRIM_CODES}
CONTROL_FLAGS = ("cp_en", "vhold", "hold_hi", "hold_lo", "fast")


def _real(name, value, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if nonnegative and value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _table(name, value, shape, positive=False, nonnegative=False):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric table: {error}") from None
    if array.shape != shape:
        raise ValueError(f"{name} must have shape {shape}, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} must be positive everywhere")
    if nonnegative and np.any(array < 0):
        raise ValueError(f"{name} must not be negative anywhere")
    return array


@dataclass
class PlantParams:
    vdd: float
    vco_vctrl: list          # V, rising
    vco_freq: list           # Hz, [range][band][vctrl]
    icp_vctrl: list          # V, rising
    icp_up: list             # A, [code][vctrl]
    icp_dn: list             # A, [code][vctrl]
    r1: float
    c1: float
    c2: float
    dtc_t0: float            # s, delay at code 0
    dtc_delay: list          # s, delay of each code above code 0
    trim_step: float         # s a trim code, REF delayed for codes above the centre
    sampler_offset: float    # s, divd seen late by this much
    pfd_reset: float = 20e-12
    pfd_gain: float = 1.3    # net pulse over phase error near lock
    pfd_linear: float = 5e-12
    hold_drive: float = 100e-6
    leakage: float = 0.0     # A out of vctrl
    bias_tau_slow: float = 159e-6
    bias_tau_fast: float = 0.4e-6
    bias_release_step: float = 0.0  # relative move of the bias outputs when fast falls
    ring_tau: float = 0.1e-6        # ring current behind the bias, through the header's gate filter
    vco_noise_dbc: float = -90.0    # white FM, L(1 MHz) at 8 GHz
    dtc_jitter: float = 0.3e-12
    sampler_noise: float = 0.3e-12
    noise: bool = True
    f_ref: float = F_REF
    corner: str = "typical"
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("vdd", "r1", "c1", "c2", "dtc_t0", "trim_step", "pfd_reset", "pfd_gain",
                     "pfd_linear", "hold_drive", "bias_tau_slow", "bias_tau_fast", "ring_tau", "f_ref"):
            setattr(self, name, _real(name, getattr(self, name), positive=True))
        for name in ("dtc_jitter", "sampler_noise"):
            setattr(self, name, _real(name, getattr(self, name), nonnegative=True))
        for name in ("sampler_offset", "leakage", "bias_release_step", "vco_noise_dbc"):
            setattr(self, name, _real(name, getattr(self, name)))
        if not isinstance(self.noise, bool):
            raise TypeError("noise must be true or false")
        if not isinstance(self.corner, str) or not isinstance(self.source, dict):
            raise TypeError("corner must be a string and source a mapping")

        self.vco_vctrl = _table("vco_vctrl", self.vco_vctrl, (len(np.atleast_1d(self.vco_vctrl)),))
        self.icp_vctrl = _table("icp_vctrl", self.icp_vctrl, (len(np.atleast_1d(self.icp_vctrl)),))
        for name in ("vco_vctrl", "icp_vctrl"):
            grid = getattr(self, name)
            if len(grid) < 2 or np.any(np.diff(grid) <= 0):
                raise ValueError(f"{name} must rise through at least two points")
        self.vco_freq = _table("vco_freq", self.vco_freq, (RANGES, BANDS, len(self.vco_vctrl)), positive=True)
        self.icp_up = _table("icp_up", self.icp_up, (ICP_CODES, len(self.icp_vctrl)), nonnegative=True)
        self.icp_dn = _table("icp_dn", self.icp_dn, (ICP_CODES, len(self.icp_vctrl)), nonnegative=True)
        self.dtc_delay = _table("dtc_delay", self.dtc_delay, (DTC_CODES,))
        if self.dtc_delay[0] != 0:
            raise ValueError("dtc_delay is counted from code 0, so its first entry must be 0")

    # DERIVED
    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def hold_step(self):
        return self.vdd / HOLD_STEP_DIVISOR

    @property
    def t_ref(self):
        return 1 / self.f_ref

    def frequency(self, range_code, band, vctrl):
        return np.interp(vctrl, self.vco_vctrl, self.vco_freq[range_code][band])

    def kvco(self, range_code, band, vctrl):
        """Slope of the tuning curve in Hz/V, the segment's own above and below its points."""
        grid = self.vco_vctrl
        k = min(max(int(np.searchsorted(grid, vctrl)) - 1, 0), len(grid) - 2)
        curve = self.vco_freq[range_code][band]
        return (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k])

    def pump(self, code, vctrl):
        return (float(np.interp(vctrl, self.icp_vctrl, self.icp_up[code])),
                float(np.interp(vctrl, self.icp_vctrl, self.icp_dn[code])))

    def icp(self, code, vctrl=None):
        """Mean of UP and DN, the current the loop gain sees."""
        up, dn = self.pump(code, self.vmid if vctrl is None else vctrl)
        return (up + dn) / 2

    def dtc(self, code):
        return self.dtc_t0 + self.dtc_delay[code]

    @property
    def dtc_lsb(self):
        return self.dtc_delay[-1] / (DTC_CODES - 1)

    # JSON
    def to_dict(self):
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            data[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return data

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("plant parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown plant parameters: {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"plant parameters: {error}") from None

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}: not JSON: {error}") from None
        return cls.from_dict(data)

    # FIRST-BUILD FIGURES
    @classmethod
    def typical(cls):
        """Stand-in figures at tt until the block benches fill the tables: K_vco
        3.0 GHz/V at 8 GHz (vco deck, locking setting), the filter as drawn, a
        6-bit pump of 2.09 uA a code with no current at code 0 (cp deck, code 32
        gives 66.9 uA), PFD gain 1.22 near lock, 4.7 % UP/DN mismatch, 19.7 ps
        reset pulse, DTC span 290 ps, no INL."""
        vdd = 0.70
        vctrl = np.linspace(0.0, vdd, 15)
        vmid = vdd / 2
        relative_kvco = 3.0e9 / 8.0e9
        # Range steps the fixed current by 25 %, a band code adds 6 % of capacitance.
        centre = np.array([[7.0e9 * 1.25 ** r / (1 + 0.06 * (b - 8)) for b in range(BANDS)]
                           for r in range(RANGES)])
        # Tuning flattens towards the rails, where the transconductor leaves saturation.
        tuning = np.tanh(relative_kvco * (vctrl - vmid) / 0.6) * 0.6
        vco_freq = centre[:, :, None] * (1 + tuning[None, None, :])

        icp_vctrl = np.linspace(0.0, vdd, 8)
        units = np.arange(ICP_CODES) * 2.09e-6
        droop = 1 - 0.4 * np.clip(np.abs(icp_vctrl - vmid) - 0.15, 0, None) / 0.2
        icp_up = units[:, None] * droop[None, :]
        icp_dn = icp_up * 1.047

        return cls(vdd=vdd, vco_vctrl=vctrl, vco_freq=vco_freq,
                   icp_vctrl=icp_vctrl, icp_up=icp_up, icp_dn=icp_dn,
                   r1=2.292e3, c1=140.03e-12, c2=4.668e-12, pfd_gain=1.22,
                   dtc_t0=300e-12, dtc_delay=np.arange(DTC_CODES) * 290e-12 / 255,
                   trim_step=1.0e-12, sampler_offset=0.0, pfd_reset=19.7e-12,
                   source={"all": "first build at tt, stand-in"})


# FILTER
class Filter:
    """R1 C1 in series, C2 across, both nodes held by the buffer while vhold is high."""

    def __init__(self, params, vctrl):
        self.r1, self.c1, self.c2 = params.r1, params.c1, params.c2
        self.c_total = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.c_total
        self.vctrl = vctrl
        self.v1 = vctrl

    def _parts(self, current):
        mean = (self.c1 * self.v1 + self.c2 * self.vctrl) / self.c_total
        difference = self.vctrl - self.v1
        settled = current * self.r1 * self.c1 / self.c_total
        return mean, difference, settled

    def integral(self, current, duration):
        """Integral of vctrl over the next `duration` with `current` flowing in."""
        mean, difference, settled = self._parts(current)
        decay = self.tau * -math.expm1(-duration / self.tau)
        return (mean * duration + current * duration ** 2 / (2 * self.c_total)
                + self.c1 / self.c_total * (settled * duration + (difference - settled) * decay))

    def advance(self, current, duration):
        mean, difference, settled = self._parts(current)
        mean += current * duration / self.c_total
        difference = settled + (difference - settled) * math.exp(-duration / self.tau)
        self.vctrl = mean + self.c1 / self.c_total * difference
        self.v1 = self.vctrl - difference

    def clamp(self, low, high):
        self.vctrl = min(max(self.vctrl, low), high)
        self.v1 = min(max(self.v1, low), high)

    def hold(self, target, drive, duration):
        step = drive * duration / self.c_total
        start = self.vctrl
        self.vctrl = start + float(np.clip(target - start, -step, step))
        self.v1 = self.vctrl
        return (start + self.vctrl) / 2 * duration


# PLANT
class Plant:
    """Analog loop stepped once a REF cycle, from just after REF's falling
    edge to just after the next one. Times in the output are counted from the
    REF rising edge that began the cycle of the call."""

    def __init__(self, params, seed=0, vctrl=0.0, bias=0.0, vco_phase=0.0, div_phase=None):
        # bias is the share of the settled bias currents, and of the ring's
        # current behind them, at the start: 0 for a cold start.
        if not isinstance(params, PlantParams):
            raise TypeError("params must be PlantParams")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.filter = Filter(params, _real("vctrl", vctrl))
        self.bias = _real("bias", bias, nonnegative=True)
        self.ring = self.bias
        self.bias_target = 1.0
        self.fast = True
        self.phase = _real("vco_phase", vco_phase)   # VCO cycles
        self.last_div_phase = math.floor(self.phase) if div_phase is None else _real("div_phase", div_phase)
        self.cycle = 0
        self.pfd_up = None          # time the UP output rose, absolute
        self.pfd_dn = None
        self.resets = []            # (time, output) ends of the PFD's pulses still to come
        self.divd_pending = []      # divd edges after the end of the last step
        self.t_ref = params.t_ref
        # Diffusion of the VCO's time error, s^2 a second, from L(f) = f0^2 D / f^2.
        self.diffusion = 10 ** (params.vco_noise_dbc / 10) * 1e6 ** 2 / 8e9 ** 2

    # CONTROLS
    @staticmethod
    def _controls(controls):
        if not isinstance(controls, dict):
            raise TypeError("controls must be a dict")
        missing = (set(CONTROL_LIMITS) | set(CONTROL_FLAGS)) - set(controls)
        if missing:
            raise ValueError(f"controls missing: {sorted(missing)}")
        checked = {}
        for name, limit in CONTROL_LIMITS.items():
            value = controls[name]
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < limit:
                raise ValueError(f"{name} must be an integer 0..{limit - 1}, got {value!r}")
            checked[name] = int(value)
        for name in CONTROL_FLAGS:
            value = controls[name]
            if isinstance(value, (bool, np.bool_)) or value in (0, 1):
                checked[name] = bool(value)
            else:
                raise ValueError(f"{name} must be a bool, got {value!r}")
        return checked

    # ONE SEGMENT OF CONSTANT PUMP CURRENT
    def _hold_target(self, controls):
        params = self.params
        if controls["hold_hi"]:
            return params.vmid + params.hold_step
        if controls["hold_lo"]:
            return params.vmid - params.hold_step
        return params.vmid

    def _segment(self, start, stop, controls, current, threshold):
        """Advance from `start` to `stop` (absolute), or to the VCO crossing
        `threshold` if that comes first. Returns the time reached and whether
        the threshold was crossed."""
        params = self.params
        duration = stop - start
        v0 = self.filter.vctrl
        f0 = params.frequency(controls["range"], controls["band"], v0)
        k0 = params.kvco(controls["range"], controls["band"], v0)
        # Both lags are microseconds or longer, so the ring's share is held over a segment.
        ring = self.ring
        if controls["vhold"]:
            target = self._hold_target(controls)
            slew = math.copysign(params.hold_drive / self.filter.c_total, target - v0)
            reach = (target - v0) / slew if slew else 0.0

            def vintegral(t):
                if t <= reach:
                    return v0 * t + slew * t * t / 2
                return (v0 + target) / 2 * reach + target * (t - reach)
        else:
            def vintegral(t):
                return self.filter.integral(current, t)

        def advance(t):
            return ring * (f0 * t + k0 * (vintegral(t) - v0 * t))

        phase0 = self.phase
        crossed = False
        if self.phase >= threshold:
            duration, crossed = 0.0, True
        elif self.phase + advance(duration) >= threshold:
            duration = brentq(lambda t: self.phase + advance(t) - threshold, 0.0, duration,
                              xtol=1e-19, rtol=ROOT_RTOL)
            crossed = True

        self.phase = threshold if crossed else self.phase + advance(duration)
        if self.phase < phase0:
            raise ArithmeticError("VCO phase ran backwards, the tuning table is not positive here")
        self._settle(duration)
        if controls["vhold"]:
            self.filter.hold(target, params.hold_drive, duration)
        else:
            self.filter.advance(current, duration)
        # The pump's output devices leave saturation at the rails.
        self.filter.clamp(0.0, params.vdd)
        return (start + duration if crossed else stop), crossed

    # BIAS
    def _settle(self, duration):
        """Bias outputs lag their target, the ring's current lags the bias."""
        params = self.params
        tau = params.bias_tau_fast if self.fast else params.bias_tau_slow
        lag = params.ring_tau
        start, target = self.bias, self.bias_target
        self.bias = target + (start - target) * math.exp(-duration / tau)
        # exact response of the second lag to the first's exponential
        if abs(lag - tau) > 1e-12 * tau:
            k = (start - target) * tau / (tau - lag)
            self.ring = (target + k * math.exp(-duration / tau)
                         + (self.ring - target - k) * math.exp(-duration / lag))
        else:
            self.ring = target + ((self.ring - target) + (start - target) * duration / tau) * math.exp(-duration / tau)

    # PFD AND PUMP
    def _current(self, controls):
        if not controls["cp_en"] or controls["vhold"]:
            return -self.params.leakage
        up_on = self.pfd_up is not None
        dn_on = self.pfd_dn is not None
        if not (up_on or dn_on):
            return -self.params.leakage
        up, dn = self.params.pump(controls["icp"], self.filter.vctrl)
        scale = max(self.bias, 0.0)
        return scale * (up * up_on - dn * dn_on) - self.params.leakage

    # STEP
    def step(self, controls):
        controls = self._controls(controls)
        params = self.params
        t_ref = self.t_ref
        origin = self.cycle * t_ref
        start, stop = origin + t_ref / 2, origin + 3 * t_ref / 2
        ref_edge = origin + t_ref

        if self.fast and not controls["fast"]:
            self.bias_target = 1.0 + params.bias_release_step
        self.fast = controls["fast"]

        edges = [(ref_edge, "ref")] + [(t, "divd") for t in self.divd_pending]
        self.divd_pending = []
        div_edges, divd_edges = [], []

        now = start
        while now < stop:
            threshold = self.last_div_phase + MODULUS_BASE + controls["p"]
            upcoming = [t for t, _ in edges] + [t for t, _ in self.resets]
            limit = min([stop, now + SEGMENT] + [t for t in upcoming if t > now])
            now, crossed = self._segment(now, limit, controls, self._current(controls), threshold)

            if crossed:
                self.last_div_phase = threshold
                div_edges.append(now)
                delay = params.dtc(controls["code"])
                if params.noise:
                    delay += params.dtc_jitter * self.rng.standard_normal()
                edges.append((now + max(delay, 0.0), "divd"))
                continue

            for moment, which in [r for r in self.resets if r[0] <= now]:
                setattr(self, "pfd_" + which, None)
            self.resets = [r for r in self.resets if r[0] > now]

            for moment, which in sorted(e for e in edges if e[0] <= now):
                if which == "ref":
                    self.pfd_up = now if self.pfd_up is None else self.pfd_up
                else:
                    divd_edges.append(moment)
                    self.pfd_dn = now if self.pfd_dn is None else self.pfd_dn
                if self.pfd_up is not None and self.pfd_dn is not None and not self.resets:
                    self.resets = self._reset(now)
            edges = [e for e in edges if e[0] > now]

        self.divd_pending = [t for t, which in edges if which == "divd"]
        sign, phase_error = self._sample(ref_edge, controls, divd_edges + self.divd_pending)

        # VCO noise, white FM as a random walk of the edges' time error
        frequency = float(params.frequency(controls["range"], controls["band"], self.filter.vctrl)) * self.ring
        if params.noise:
            self.phase += math.sqrt(self.diffusion * t_ref) * self.rng.standard_normal() * frequency

        self.cycle += 1
        return SimpleNamespace(div_edges=[t - origin for t in div_edges], sign=sign,
                               vctrl=self.filter.vctrl, f_vco=frequency, phase_error=phase_error)

    def _reset(self, now):
        """Ends of the PFD's outputs once both are set. The output that fired
        second ends early by the excess gain, so near lock the net pulse is
        pfd_gain times the phase error."""
        params = self.params
        lead = self.pfd_dn - self.pfd_up          # > 0: divd late, UP first
        extra = abs((params.pfd_gain - 1) * float(np.clip(lead, -params.pfd_linear, params.pfd_linear)))
        first_end = now + params.pfd_reset
        second_end = max(now, first_end - extra)
        if lead >= 0:
            return [(first_end, "up"), (second_end, "dn")]
        return [(second_end, "up"), (first_end, "dn")]

    # SAMPLER
    def _sample(self, ref_edge, controls, divd_edges):
        """Sign at the delayed REF edge, 1 for divd late, and the phase error
        of the divd edge nearest the REF edge (NaN if there is none)."""
        params = self.params
        if not divd_edges:
            return 1, math.nan
        nearest = min(divd_edges, key=lambda t: abs(t - ref_edge))
        decision = ref_edge + (controls["trim"] - TRIM_CENTRE) * params.trim_step
        seen = nearest - decision + params.sampler_offset
        if params.noise:
            seen += params.sampler_noise * self.rng.standard_normal()
        return int(seen > 0), nearest - ref_edge
