import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# WORD FORMATS
FRAC_BITS = 24
FRAC_ONE = 1 << FRAC_BITS
GAIN_FRACTION_BITS = 6                 # g is unsigned 8.6
GAIN_ONE = 1 << GAIN_FRACTION_BITS
GAIN_MAX = (1 << 14) - 1
MU = GAIN_ONE >> 4                     # 2^-4 code
CODE_MAX = 255
PROGRAM_BASE = 9                       # modulus 25

# SSC
SSC_HALF_PERIOD = 5000
SSC_FRACTION_BITS = 8
FRAC_TOP = round(0.600 * FRAC_ONE)
FRAC_BOTTOM = round(0.472 * FRAC_ONE)


def rtl_depths(root=ROOT):
    """Integer localparams of the logic's package, or of the core while no
    package exists. The model copies its pipeline depths, the hold-tap count
    window and the trim servo's threshold from here."""
    package = Path(root) / "rtl" / "dtcpll_pkg.sv"
    source = package if package.exists() else Path(root) / "rtl" / "dtcpll_core.sv"
    text = source.read_text()
    values = {name: int(value) for name, value in
              re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    needed = ("LAUNCH_DEPTH", "SIGN_DEPTH", "KVCO_WINDOW", "TRIM_THRESHOLD") if source == package else \
        ("LAUNCH_DEPTH", "SIGN_DEPTH")
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    return values


def frac_word(a):
    if not 0 <= a < 1:
        raise ValueError(f"fraction must be in [0, 1), got {a!r}")
    return round(a * FRAC_ONE)


def gain_word(g):
    word = round(g * GAIN_ONE)
    if not 0 <= word <= GAIN_MAX:
        raise ValueError(f"DTC gain {g!r} is outside 0 to {GAIN_MAX / GAIN_ONE}")
    return word


class Modulator:
    """First-order accumulator. The carry picks modulus 26, and the residue is
    the lead of the next divider edge in VCO periods (24 fraction bits)."""

    def __init__(self, frac):
        self.frac = frac
        self.residue = 0

    def step(self):
        total = self.residue + self.frac
        self.residue = total & (FRAC_ONE - 1)
        return total >> FRAC_BITS, self.residue


class DitheredCode:
    """code = floor(g r + d), with d the fraction that the last floor left
    over, so the code's quantization error is first-order noise shaped."""

    def __init__(self):
        self.carried = 0          # units of 2^-(6 + 24) code

    def code(self, gain, residue):
        total = gain * residue + self.carried
        code = total >> (GAIN_FRACTION_BITS + FRAC_BITS)
        self.carried = total - (code << (GAIN_FRACTION_BITS + FRAC_BITS))
        return min(code, CODE_MAX)


class SignSignLms:
    """g <- g - mu s sgn(r - 1/2), with s = +1 for divd late."""

    def __init__(self, gain, mu=MU):
        self.gain = gain
        self.mu = mu

    def update(self, late, residue):
        s = 1 if late else -1
        direction = 1 if residue >= FRAC_ONE // 2 else -1
        self.gain = min(max(self.gain - self.mu * s * direction, 0), GAIN_MAX)
        return self.gain


class TrimServo:
    """The logic's trim servo: a balance of signs in each half of the residue,
    each saturating at the threshold of the RTL's package, and one step of the
    REF delay when both halves lean the same way (mostly late delays REF more).
    A DTC gain error leans the halves opposite ways, so it moves nothing."""

    def __init__(self, trim=32, threshold=None):
        self.trim = trim
        self.threshold = rtl_depths()["TRIM_THRESHOLD"] if threshold is None else threshold
        if self.threshold <= 0:
            raise ValueError(f"trim threshold {self.threshold} must be positive")
        self.lower = 0
        self.upper = 0

    def _moved(self, balance, late):
        return min(balance + 1, self.threshold) if late else max(balance - 1, -self.threshold)

    def update(self, late, residue=None):
        """`late` and the residue of the same edge, as LMS takes them."""
        if residue is None:
            raise TypeError("the trim servo needs the residue of the edge whose sign it takes")
        if residue >= FRAC_ONE // 2:
            self.upper = self._moved(self.upper, late)
        else:
            self.lower = self._moved(self.lower, late)
        full = self.threshold
        if self.lower == full and self.upper == full:
            self.trim = min(self.trim + 1, 63)
            self.lower = self.upper = 0
        elif self.lower == -full and self.upper == -full:
            self.trim = max(self.trim - 1, 0)
            self.lower = self.upper = 0
        return self.trim


class Ssc:
    """Down-spread triangle on the frequency word, a step with 8 fraction
    bits, clamped at both end points, 10 000 cycles a period."""

    def __init__(self, top=FRAC_TOP, bottom=FRAC_BOTTOM, half_period=SSC_HALF_PERIOD):
        self.top = top << SSC_FRACTION_BITS
        self.bottom = bottom << SSC_FRACTION_BITS
        self.step = math.ceil((self.top - self.bottom) / half_period)
        self.half_period = half_period
        self.word = self.top
        self.cycle = 0

    def next(self):
        falling = self.cycle < self.half_period
        move = -self.step if falling else self.step
        self.word = min(max(self.word + move, self.bottom), self.top)
        self.cycle = (self.cycle + 1) % (2 * self.half_period)
        return self.word >> SSC_FRACTION_BITS
