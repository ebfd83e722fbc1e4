import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = (("lo", 0.20), ("mid", None), ("hi", -0.20))
RANGES = 4


def band_curves(log_text, vdd):
    """Frequency at the window bottom, vmid and the window top of each range
    and band, from the vco deck's printed figures."""
    figures = dict(re.findall(r"^(f_\w+_ghz) = ([-+0-9.eE]+)", log_text, re.M))
    curves = {}
    for range_code in range(RANGES):
        for band in range(16):
            names = [f"f_{point}_r{range_code}_b{band}_ghz" for point, _ in POINTS]
            if not all(name in figures for name in names):
                raise ValueError(f"range {range_code} band {band}: the log lacks {names}")
            vctrl = [0.20, vdd / 2, vdd - 0.20]
            curves[range_code, band] = (vctrl, [float(figures[name]) for name in names])
    return curves


def main(output, vdd, *logs):
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=80)
    for log, style in zip(logs, ("-", "--")):
        curves = band_curves(Path(log).read_text(), vdd)
        for (range_code, band), (vctrl, frequency) in curves.items():
            axis.plot(vctrl, frequency, style, color=plt.cm.viridis(range_code / (RANGES - 1)), linewidth=0.8)
    axis.axhspan(7.0, 8.0, color="grey", alpha=0.2)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    runs = [Path(log).parent.name for log in logs]
    axis.set_title("ranges 0 (dark) to 3, bands 0 to 15: " + ", ".join(
        f"{run} {style}" for run, style in zip(runs, ("solid", "dashed"))), fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_tuning.py OUTPUT.png VDD RUN.LOG [RUN.LOG]")
    main(sys.argv[1], float(sys.argv[2]), *sys.argv[3:])
