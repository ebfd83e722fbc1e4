import math
import numbers
from dataclasses import dataclass, replace

import control
import numpy as np
from scipy.optimize import brentq

# FREQUENCY PLAN
F_REF = 312.5e6
T_REF = 1.0 / F_REF
N_OPERATING = 8.0e9 / F_REF
F_SPUR = F_REF / 64

# FILTER AND CHARGE PUMP
CAPACITOR_RATIO = 30.0  # C1/C2
BANDWIDTH_TARGET = 4.0e6
ICP_STEP = 10e-6
ICP_CODES = range(16)

# Past this the sampled charge pump no longer looks like a continuous-time gain.
FREQUENCY_CEILING = F_REF / 2


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def icp_of_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in ICP_CODES:
        raise ValueError(f"I_cp code must be an integer 0..15, got {code!r}")
    return (code + 1) * ICP_STEP


def peak_margin_deg(ratio=CAPACITOR_RATIO):
    b = math.sqrt(1 + positive("C1/C2", ratio))
    return math.degrees(2 * math.atan(b)) - 90


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop in phase, reference phase in, divider phase out.

    K_vco is in Hz/V. The PFD and pump give I_cp/(2 pi) A/rad and the VCO
    2 pi K_vco/s rad/V, so the 2 pi cancels and
    G(s) = I_cp K_vco Z(s) exp(-s T_ref/2) / (N s).
    Written with K_vco in rad/s/V the same G carries 1/(2 pi N s).
    """

    kvco: float  # Hz/V
    icp: float  # A
    r1: float  # ohm
    c1: float  # F
    c2: float  # F
    n: float = N_OPERATING
    t_ref: float = T_REF  # s
    delay: bool = True

    def __post_init__(self):
        for name in ("kvco", "icp", "r1", "c1", "c2", "n", "t_ref"):
            object.__setattr__(self, name, positive(name, getattr(self, name)))
        if not isinstance(self.delay, bool):
            raise TypeError("delay must be True or False")

    # POLES AND ZEROS
    @property
    def c_total(self):
        return self.c1 + self.c2

    @property
    def c_series(self):
        return self.c1 * self.c2 / self.c_total

    @property
    def omega_zero(self):
        return 1 / (self.r1 * self.c1)

    @property
    def omega_pole(self):
        return 1 / (self.r1 * self.c_series)

    @property
    def loop_gain(self):
        """I_cp K_vco R1 / N in rad/s, the figure that calibration holds."""
        return self.icp * self.kvco * self.r1 / self.n

    @property
    def sampling_delay(self):
        return self.t_ref / 2 if self.delay else 0.0

    # TRANSFERS
    def impedance(self, s):
        s = np.asarray(s, dtype=complex)
        return (1 + s * self.r1 * self.c1) / (s * self.c_total * (1 + s * self.r1 * self.c_series))

    def open_loop(self, s):
        s = np.asarray(s, dtype=complex)
        return self.icp * self.kvco * self.impedance(s) * np.exp(-s * self.sampling_delay) / (self.n * s)

    def closed_loop(self, f):
        """H = G/(1+G) at f in Hz, reference phase to divider phase, H(0) = 1."""
        g = self.open_loop(2j * np.pi * np.asarray(f, dtype=float))
        return g / (1 + g)

    def error_transfer(self, f):
        """Phase error at the PFD over reference phase, 1/(1+G)."""
        return 1 / (1 + self.open_loop(2j * np.pi * np.asarray(f, dtype=float)))

    def magnitude(self, f):
        return np.abs(self.closed_loop(f))

    def open_loop_phase(self, omega):
        """Unwrapped phase of G(j omega) in rad: two integrators, zero, pole, delay."""
        omega = np.asarray(omega, dtype=float)
        return (-math.pi + np.arctan(omega / self.omega_zero) - np.arctan(omega / self.omega_pole)
                - omega * self.sampling_delay)

    # MARGIN AND BANDWIDTH
    def crossover(self):
        """Frequency in Hz where |G| = 1. |G| falls monotonically, so there is one."""
        def excess(log_f):
            return math.log(abs(self.open_loop(2j * math.pi * 10 ** log_f)))
        low, high = 0.0, math.log10(FREQUENCY_CEILING)
        if excess(high) >= 0:
            raise ValueError("loop gain still above 1 at f_ref/2, outside the continuous-time model")
        return 10 ** brentq(excess, low, high, xtol=1e-12)

    def phase_margin(self):
        """Degrees, from the exact delay factor, not from a Pade approximant."""
        return math.degrees(math.pi + self.open_loop_phase(2 * math.pi * self.crossover()))

    def bandwidth(self):
        """Highest frequency in Hz where |H| falls through 1/sqrt(2)."""
        if self.phase_margin() <= 0:
            raise ValueError("the loop is unstable, it has no bandwidth")
        level = 1 / math.sqrt(2)
        grid = np.logspace(math.log10(self.crossover() / 10), math.log10(FREQUENCY_CEILING), 4001)
        above = np.nonzero(self.magnitude(grid) >= level)[0]
        if len(above) == 0 or above[-1] == len(grid) - 1:
            raise ValueError("the -3 dB point is outside the search range")
        k = above[-1]
        return 10 ** brentq(lambda log_f: self.magnitude(10 ** log_f) - level,
                            math.log10(grid[k]), math.log10(grid[k + 1]), xtol=1e-12)

    def peaking_db(self):
        grid = np.logspace(math.log10(self.crossover() / 100), math.log10(FREQUENCY_CEILING), 4001)
        return 20 * math.log10(max(1.0, float(self.magnitude(grid).max())))

    # CORNERS
    def scaled(self, gain=1.0, r_scale=1.0, c_scale=1.0):
        """The same filter with R and C moved by their corner scales and the
        pump current reset by calibration so that the loop gain is `gain`
        times this loop's."""
        gain, r_scale, c_scale = (positive(name, value) for name, value in
                                  (("gain", gain), ("r_scale", r_scale), ("c_scale", c_scale)))
        return replace(self, icp=self.icp * gain / r_scale, r1=self.r1 * r_scale,
                       c1=self.c1 * c_scale, c2=self.c2 * c_scale)

    # TIME RESPONSE
    def transfer_function(self, pade_order=2):
        """G(s) as a rational function for time responses. The delay becomes a
        Pade approximant of the given order (0 drops it). Time is in
        microseconds to keep the coefficients near unity."""
        if isinstance(pade_order, bool) or not isinstance(pade_order, numbers.Integral) or pade_order < 0:
            raise ValueError(f"Pade order must be a whole number >= 0, got {pade_order!r}")
        microsecond = 1e-6
        gain = self.icp * self.kvco / (self.n * self.c_total) * microsecond ** 2
        tau_zero = self.r1 * self.c1 / microsecond
        tau_pole = self.r1 * self.c_series / microsecond
        g = control.tf([gain * tau_zero, gain], [tau_pole, 1, 0, 0])
        if self.delay and pade_order > 0:
            numerator, denominator = control.pade(self.sampling_delay / microsecond, pade_order)
            g = g * control.tf(numerator, denominator)
        return g

    def phase_error_step(self, duration=None, points=2001, pade_order=2):
        """Phase error at the PFD after a reference phase step, as a share of
        the step: 1 at t = 0, falling, 0 at the end. Returns t in seconds and
        the normalised error. The duration defaults to 4/bandwidth. The
        order-2 Pade delay leaves a ripple of 1e-4 inside the first T_ref
        and differs from order 4 by under 1e-3 of the step."""
        if duration is None:
            duration = 4 / self.bandwidth()
        duration = positive("duration", duration)
        if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 2:
            raise ValueError(f"points must be an integer >= 2, got {points!r}")
        error = control.feedback(1, self.transfer_function(pade_order))
        t = np.linspace(0, duration, points)
        response = control.step_response(error, T=t / 1e-6)
        return t, np.asarray(response.outputs, dtype=float).reshape(-1)

    def output_phase_step(self, duration=None, points=2001, pade_order=2):
        """Divider phase after a reference phase step, as a share of the step."""
        t, error = self.phase_error_step(duration, points, pade_order)
        return t, 1 - error


# SIZING
def size_filter(kvco, icp, bandwidth=BANDWIDTH_TARGET, ratio=CAPACITOR_RATIO,
                n=N_OPERATING, t_ref=T_REF):
    """R1, C1, C2 that put the crossover at the geometric mean of the zero
    and the pole and the closed-loop -3 dB point at `bandwidth` in Hz,
    sampling delay included. The margin peaks at the geometric mean without
    the delay. With it the peak sits about 8 % lower in frequency but only
    0.1 deg higher, so we keep the symmetric placement."""
    kvco, icp, bandwidth, ratio = (positive(name, value) for name, value in
                                   (("K_vco", kvco), ("I_cp", icp),
                                    ("bandwidth", bandwidth), ("C1/C2", ratio)))
    b = math.sqrt(1 + ratio)

    def loop_at(f_c):
        # |Z(j omega_c)| = b/(omega_c C_total) at the geometric mean, so |G| = 1 gives C_total.
        omega_c = 2 * math.pi * f_c
        c_total = icp * kvco * b / (n * omega_c ** 2)
        c2 = c_total / (1 + ratio)
        c1 = c_total - c2
        return Loop(kvco, icp, b / (omega_c * c1), c1, c2, n, t_ref)

    def miss(log_f_c):
        return math.log(loop_at(10 ** log_f_c).bandwidth() / bandwidth)

    f_c = 10 ** brentq(miss, math.log10(bandwidth / 4), math.log10(bandwidth), xtol=1e-12)
    return loop_at(f_c)


def calibrate_code(loop, kvco):
    """The I_cp code that brings I_cp K_vco closest to `loop`'s, on a log
    scale, for a measured K_vco. Returns the code and I_cp K_vco as a share of
    the design's. The count sees K_vco only, so R1's own spread stays in the
    loop gain."""
    kvco = positive("K_vco", kvco)
    ratios = [icp_of_code(code) * kvco / (loop.icp * loop.kvco) for code in ICP_CODES]
    code = min(ICP_CODES, key=lambda c: abs(math.log(ratios[c])))
    return code, ratios[code]


def bandwidth_code(kvco, currents, r1, c1, c2, n, bandwidth=BANDWIDTH_TARGET):
    """The code of `currents` (code to measured I_cp) whose loop with this
    K_vco and filter has its bandwidth nearest `bandwidth`: what calibration
    aims at."""
    def miss(code):
        try:
            return abs(Loop(kvco, currents[code], r1, c1, c2, n=n).bandwidth() - bandwidth)
        except ValueError:
            return math.inf

    code = min(currents, key=miss)
    if math.isinf(miss(code)):
        raise ValueError(f"no I_cp code gives a stable loop at K_vco {kvco / 1e9:.2f} GHz/V")
    return code


# CROSS-CHECK
def sampled_margin(loop):
    """Phase margin (deg) and crossover (Hz) of fracpll's exact per-cycle
    loop on the same pump, oscillator and filter. That loop samples the pump's
    charge at each REF edge and carries no T_ref/2 delay, so it is compared
    with this loop's margin and crossover without the delay."""
    import fracpll

    result = fracpll.sampled_margins(loop.icp, loop.kvco, loop.n, 1 / loop.t_ref, loop.c2,
                                     branches=[(loop.r1, loop.c1)])
    if not result["stable"]:
        raise ValueError("fracpll finds the sampled loop unstable")
    return float(result["phase_margin_deg"]), float(result["f_crossover_hz"])


def margin_differences(loop):
    """This loop's margin less fracpll's (deg) and its crossover's departure
    from fracpll's (%), both without the sampling delay."""
    bare = replace(loop, delay=False)
    margin, crossover = sampled_margin(loop)
    return bare.phase_margin() - margin, (bare.crossover() / crossover - 1) * 100
