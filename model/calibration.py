import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.modulator import GAIN_ONE, ROOT, rtl_depths

# COUNT
COUNT_CYCLES = 512
COUNT_MODULUS = 26
TAP_DIVISOR = 7               # the logic takes the hold step as VDD/7 between the taps
GAIN_START_TYPICAL = 112.0    # codes a VCO period at typical, when the RTL states none


@dataclass(frozen=True)
class Table:
    """What the logic holds for calibration: I_cp of each code at typical and
    the product I_cp K_vco that the filter was sized for."""
    icp: tuple                # A, one a code
    target: float             # A Hz/V
    vdd: float = 0.70         # V the logic assumes for the tap step

    def __post_init__(self):
        icp = np.asarray(self.icp, dtype=float)
        if icp.ndim != 1 or len(icp) < 2 or not np.all(np.isfinite(icp)) or np.any(icp <= 0):
            raise ValueError("calibration table: I_cp must be positive, one a code")
        if not (math.isfinite(self.target) and self.target > 0):
            raise ValueError("calibration table: target must be positive")


def read_table(path=None):
    """The logic's table in rtl/calibration.svh: `localparam real` or integer
    lines ICP_UA of each code, and the target product."""
    path = Path(path) if path else ROOT / "rtl" / "calibration.svh"
    if not path.exists():
        raise FileNotFoundError(f"{path}: the logic's calibration table is missing")
    text = path.read_text()
    icp = {int(code): float(value) for code, value in
           re.findall(r"ICP_NA\s*\[\s*(\d+)\s*\]\s*=\s*([0-9.eE+-]+)", text)}
    target = re.search(r"TARGET_UA_GHZ_PER_V\s*=\s*([0-9.eE+-]+)", text)
    if not icp or target is None or sorted(icp) != list(range(len(icp))):
        raise ValueError(f"{path}: no complete I_cp table and target")
    return Table(tuple(icp[c] * 1e-9 for c in range(len(icp))), float(target.group(1)) * 1e-6 * 1e9)


def counts(params, range_code, band, vctrl):
    """Divider edges counted over the window at N = 26, floored as a counter
    would, with the bias settled."""
    frequency = float(params.frequency(range_code, band, vctrl))
    return math.floor(frequency * COUNT_CYCLES * params.t_ref / COUNT_MODULUS)


def kvco_estimate(params, range_code, band, table):
    low = counts(params, range_code, band, params.vmid - params.hold_step)
    high = counts(params, range_code, band, params.vmid + params.hold_step)
    per_count = COUNT_MODULUS / (COUNT_CYCLES * params.t_ref)
    return (high - low) * per_count / (table.vdd / TAP_DIVISOR)


def calibrate(params, range_code, band, table):
    """The I_cp code whose typical current times the counted K_vco comes
    nearest the target, on a log scale."""
    kvco = kvco_estimate(params, range_code, band, table)
    if kvco <= 0:
        raise ValueError(f"range {range_code} band {band}: counted K_vco is not positive")
    icp = np.asarray(table.icp)
    return int(np.argmin(np.abs(np.log(icp * kvco / table.target))))


def design_gain(table, r1, n):
    """I_cp K_vco R1 / N that the filter was sized for, rad/s."""
    return table.target * r1 / n


def gain_start(root=ROOT):
    """LMS start value of g in codes, from the RTL where it states one."""
    for name, value in rtl_depths(root).items():
        if name in ("GAIN_START", "GAIN_RESET", "LMS_GAIN_START"):
            return value / GAIN_ONE
    return GAIN_START_TYPICAL
