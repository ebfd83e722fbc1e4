import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.modulator import GAIN_ONE, ROOT, rtl_depths

# COUNT
COUNT_MODULUS = 26
TAP_DIVISOR = 7               # the logic takes the hold step as VDD/7 between the taps
F_REF = 312.5e6

# A window reads its ideal count rounded down or up, as its phase falls. The
# two draws that move the difference furthest give the calibration's ends.
DRAWS = {
    "floor": ("floor", "floor"),
    "low": ("floor", "ceil"),    # hold_lo rounded down, hold_hi up: the largest difference, lowest gain
    "high": ("ceil", "floor"),   # the smallest difference, highest gain
}


def kvco_window(root=ROOT):
    """REF cycles of each hold-tap count, KVCO_WINDOW of the logic's package."""
    values = rtl_depths(root)
    if values.get("KVCO_WINDOW", 0) <= 0:
        raise ValueError(f"{root}: the logic's package gives no KVCO_WINDOW")
    return values["KVCO_WINDOW"]


@dataclass(frozen=True)
class Table:
    """What the logic holds for calibration, in its own integer units:
    I_cp of each code at typical (uA x 2^bits) and the target product of
    I_cp and the count difference between the hold taps."""
    icp: tuple
    target: int
    fraction_bits: int = 4
    vdd: float = 0.70         # V the logic assumes for the tap step
    window: int = field(default_factory=kvco_window)
    pfd_gain: float = 1.0     # PFD gain near lock that the target divides the design's pump current by

    def __post_init__(self):
        if len(self.icp) < 2 or any(not isinstance(v, int) or v < 0 for v in self.icp) or max(self.icp) == 0:
            raise ValueError("calibration table: I_cp must be whole numbers, not negative, one a code")
        if not isinstance(self.target, int) or self.target <= 0:
            raise ValueError("calibration table: the target must be a positive integer")
        if not isinstance(self.window, int) or self.window <= 0:
            raise ValueError("calibration table: the count window must be a positive number of cycles")
        if not (isinstance(self.pfd_gain, (int, float)) and math.isfinite(self.pfd_gain) and self.pfd_gain > 0):
            raise ValueError("calibration table: the design's PFD gain must be a positive number")

    def current(self, code):
        return self.icp[code] / 2 ** self.fraction_bits * 1e-6

    @property
    def kvco_per_count(self):
        return COUNT_MODULUS / (self.window / F_REF) / (self.vdd / TAP_DIVISOR)

    @property
    def product(self):
        """The target as I_cp K_vco, A Hz/V."""
        return self.target / 2 ** self.fraction_bits * 1e-6 * self.kvco_per_count

    @classmethod
    def from_currents(cls, icp, product, fraction_bits=4, vdd=0.70, window=None):
        """A table in the logic's units from currents in A and a product in A Hz/V."""
        window = kvco_window() if window is None else window
        scale = 2 ** fraction_bits * 1e6
        per_count = COUNT_MODULUS / (window / F_REF) / (vdd / TAP_DIVISOR)
        return cls(tuple(round(i * scale) for i in icp), round(product / per_count * scale),
                   fraction_bits, vdd, window)


def read_table(path=None):
    """The logic's table in rtl/calibration.svh."""
    path = Path(path) if path else ROOT / "rtl" / "calibration.svh"
    if not path.exists():
        raise FileNotFoundError(f"{path}: the logic's calibration table is missing")
    text = path.read_text()
    bits = re.search(r"localparam\s+int\s+ICP_FRACTION_BITS\s*=\s*(\d+)\s*;", text)
    pfd = re.search(r"PFD gain near lock ([0-9.]+(?:[eE][-+]?\d+)?)\s*;", text)
    target = re.search(r"localparam\s+int\s+CALIBRATION_TARGET\s*=\s*(\d+)\s*;", text)
    entries = re.findall(r"6'd(\d+)\s*:\s*icp_table\s*=\s*16'd(\d+)\s*;", text)
    icp = {}
    for code, value in entries:
        if int(code) in icp:
            raise ValueError(f"{path}: code {code} given twice")
        icp[int(code)] = int(value)
    if bits is None or target is None or pfd is None or sorted(icp) != list(range(64)):
        raise ValueError(f"{path}: no complete I_cp table, fraction bits, target and design PFD gain")
    return Table(tuple(icp[c] for c in range(64)), int(target.group(1)), int(bits.group(1)),
                 pfd_gain=float(pfd.group(1)))


def ideal_count(params, range_code, band, vctrl, window):
    """Divider edges over the window at N = 26 with the bias settled, before
    the window's phase rounds it."""
    frequency = float(params.frequency(range_code, band, vctrl))
    return frequency * window * params.t_ref / COUNT_MODULUS


def read(count, way):
    if way == "floor":
        return math.floor(count)
    if way == "ceil":
        return math.ceil(count)
    raise ValueError(f"a count is read rounded 'floor' or 'ceil', not {way!r}")


def count_difference(params, range_code, band, window=None, draw="floor"):
    """hold_hi count less hold_lo count, each read the way `draw` names."""
    window = kvco_window() if window is None else window
    if draw not in DRAWS:
        raise ValueError(f"no draw {draw!r}; the draws are {sorted(DRAWS)}")
    low_way, high_way = DRAWS[draw]
    low = ideal_count(params, range_code, band, params.vmid - params.hold_step, window)
    high = ideal_count(params, range_code, band, params.vmid + params.hold_step, window)
    return read(high, high_way) - read(low, low_way)


def kvco_estimate(params, range_code, band, table, draw="floor"):
    return count_difference(params, range_code, band, table.window, draw) * table.kvco_per_count


def code_for(difference, table):
    """The logic's rule: the first code whose table current times the count
    difference comes nearest the target. It refuses a difference under 2
    counts or a best error over 1/16 of the target."""
    errors = [abs(icp * difference - table.target) for icp in table.icp]
    code = int(np.argmin(errors))
    if difference < 2 or errors[code] * 16 > table.target:
        raise ValueError(f"calibration fails with a count difference of {difference}")
    return code


def calibrate(params, range_code, band, table, draw="floor"):
    """The code that the logic sets from counts read the way `draw` names."""
    difference = count_difference(params, range_code, band, table.window, draw)
    try:
        return code_for(difference, table)
    except ValueError as error:
        raise ValueError(f"range {range_code} band {band}, draw {draw}: {error}") from None


def calibrate_draws(params, range_code, band, table):
    """Codes of the two extreme draws, {'low': code, 'high': code}: the
    lowest and the highest loop gain that the counts can give."""
    return {draw: calibrate(params, range_code, band, table, draw) for draw in ("low", "high")}


def worst_draw(gains, design):
    """The draw whose loop gain is furthest from the design's, by ratio.
    `gains` maps each draw to its loop gain."""
    if not gains:
        raise ValueError("no draws to choose from")
    if design <= 0 or any(not math.isfinite(g) or g <= 0 for g in gains.values()):
        raise ValueError(f"loop gains {gains} and design {design} must be positive")
    return max(sorted(gains), key=lambda draw: abs(math.log(gains[draw] / design)))


def design_gain(table, r1, n):
    """I_cp K_vco R1 / N that the filter was sized for, with the PFD's gain
    near lock folded into I_cp as the model's loops fold it."""
    return table.product * table.pfd_gain * r1 / n


def gain_start(root=ROOT):
    """LMS start value of g in codes, GAIN_TYPICAL of the RTL's LMS."""
    path = Path(root) / "rtl" / "lms.sv"
    found = re.search(r"GAIN_TYPICAL\s*=\s*14'd(\d+)\s*;", path.read_text())
    if not found:
        raise ValueError(f"{path}: no GAIN_TYPICAL")
    return int(found.group(1)) / GAIN_ONE


def worst_error(kvco, table, fractions=np.linspace(0.01, 0.99, 25), centre_count=None):
    """Worst calibration error at one K_vco, as fractions of one: against the
    design product and against the code of the ideal count difference. The
    fractional parts of both taps' ideal counts run over `fractions`, and
    each pair is read at both extreme draws."""
    if kvco <= 0:
        raise ValueError(f"K_vco {kvco} must be positive")
    icp = np.asarray(table.icp, dtype=float)
    difference = kvco / table.kvco_per_count
    centre = table.window * 7.98e9 / F_REF / COUNT_MODULUS if centre_count is None else centre_count
    base_low = round(centre - difference / 2)
    base_high = base_low + round(difference)
    against_design = against_ideal = 0.0
    for fraction_low in fractions:
        for fraction_high in fractions:
            low, high = base_low + fraction_low, base_high + fraction_high
            true = high - low
            ideal = icp[int(np.argmin(np.abs(icp * true - table.target)))]
            for draw in ("low", "high"):
                low_way, high_way = DRAWS[draw]
                read_difference = read(high, high_way) - read(low, low_way)
                chosen = icp[int(np.argmin(np.abs(icp * read_difference - table.target)))]
                against_design = max(against_design, abs(chosen * true / table.target - 1))
                against_ideal = max(against_ideal, abs(chosen / ideal - 1))
    return against_design, against_ideal
