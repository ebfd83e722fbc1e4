import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.modulator import GAIN_ONE, ROOT

# COUNT
COUNT_CYCLES = 512
COUNT_MODULUS = 26
TAP_DIVISOR = 7               # the logic takes the hold step as VDD/7 between the taps
F_REF = 312.5e6


@dataclass(frozen=True)
class Table:
    """What the logic holds for calibration, in its own integer units:
    I_cp of each code at typical (uA x 2^bits) and the target product of
    I_cp and the count difference between the hold taps."""
    icp: tuple
    target: int
    fraction_bits: int = 4
    vdd: float = 0.70         # V the logic assumes for the tap step

    def __post_init__(self):
        if len(self.icp) < 2 or any(not isinstance(v, int) or v < 0 for v in self.icp) or max(self.icp) == 0:
            raise ValueError("calibration table: I_cp must be whole numbers, not negative, one a code")
        if not isinstance(self.target, int) or self.target <= 0:
            raise ValueError("calibration table: the target must be a positive integer")

    def current(self, code):
        return self.icp[code] / 2 ** self.fraction_bits * 1e-6

    @property
    def kvco_per_count(self):
        return COUNT_MODULUS / (COUNT_CYCLES / F_REF) / (self.vdd / TAP_DIVISOR)

    @property
    def product(self):
        """The target as I_cp K_vco, A Hz/V."""
        return self.target / 2 ** self.fraction_bits * 1e-6 * self.kvco_per_count

    @classmethod
    def from_currents(cls, icp, product, fraction_bits=4, vdd=0.70):
        """A table in the logic's units from currents in A and a product in A Hz/V."""
        scale = 2 ** fraction_bits * 1e6
        per_count = COUNT_MODULUS / (COUNT_CYCLES / F_REF) / (vdd / TAP_DIVISOR)
        return cls(tuple(round(i * scale) for i in icp), round(product / per_count * scale),
                   fraction_bits, vdd)


def read_table(path=None):
    """The logic's table in rtl/calibration.svh."""
    path = Path(path) if path else ROOT / "rtl" / "calibration.svh"
    if not path.exists():
        raise FileNotFoundError(f"{path}: the logic's calibration table is missing")
    text = path.read_text()
    bits = re.search(r"localparam\s+int\s+ICP_FRACTION_BITS\s*=\s*(\d+)\s*;", text)
    target = re.search(r"localparam\s+int\s+CALIBRATION_TARGET\s*=\s*(\d+)\s*;", text)
    entries = re.findall(r"6'd(\d+)\s*:\s*icp_table\s*=\s*16'd(\d+)\s*;", text)
    icp = {}
    for code, value in entries:
        if int(code) in icp:
            raise ValueError(f"{path}: code {code} given twice")
        icp[int(code)] = int(value)
    if bits is None or target is None or sorted(icp) != list(range(64)):
        raise ValueError(f"{path}: no complete I_cp table, fraction bits and target")
    return Table(tuple(icp[c] for c in range(64)), int(target.group(1)), int(bits.group(1)))


def counts(params, range_code, band, vctrl):
    """Divider edges counted over the window at N = 26, floored as a counter
    would, with the bias settled."""
    frequency = float(params.frequency(range_code, band, vctrl))
    return math.floor(frequency * COUNT_CYCLES * params.t_ref / COUNT_MODULUS)


def count_difference(params, range_code, band):
    return (counts(params, range_code, band, params.vmid + params.hold_step)
            - counts(params, range_code, band, params.vmid - params.hold_step))


def kvco_estimate(params, range_code, band, table):
    return count_difference(params, range_code, band) * table.kvco_per_count


def calibrate(params, range_code, band, table):
    """The logic's rule: the first code whose table current times the count
    difference comes nearest the target. It refuses a difference under 2
    counts or a best error over 1/16 of the target."""
    difference = count_difference(params, range_code, band)
    errors = [abs(icp * difference - table.target) for icp in table.icp]
    code = int(np.argmin(errors))
    if difference < 2 or errors[code] * 16 > table.target:
        raise ValueError(f"range {range_code} band {band}: calibration fails with a count "
                         f"difference of {difference}")
    return code


def design_gain(table, r1, n):
    """I_cp K_vco R1 / N that the filter was sized for, rad/s."""
    return table.product * r1 / n


def gain_start(root=ROOT):
    """LMS start value of g in codes, GAIN_TYPICAL of the RTL's LMS."""
    path = Path(root) / "rtl" / "lms.sv"
    found = re.search(r"GAIN_TYPICAL\s*=\s*14'd(\d+)\s*;", path.read_text())
    if not found:
        raise ValueError(f"{path}: no GAIN_TYPICAL")
    return int(found.group(1)) / GAIN_ONE
