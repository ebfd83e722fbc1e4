import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import loop  # noqa: E402


def supply(run_folder):
    match = re.search(r"^\.param vdd=([0-9.]+)", (run_folder / "header.spice").read_text(), re.M)
    if not match:
        raise SystemExit(f"no vdd in {run_folder / 'header.spice'}")
    return float(match.group(1))


def main(run_folder, output):
    run_folder = Path(run_folder)
    folder = run_folder / "settling"
    log = edges.with_analog_edges(edges.read_edges(folder / "edges.txt"),
                                  *loop.analog_edges(folder, supply(run_folder)))
    errors = edges.phase_errors(log, log.reference[3], loop.PERIOD)
    vctrl = np.loadtxt(folder / "vctrl.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=80)
    top.plot([t * 1e9 for t, _ in errors], [e * 1e12 for _, e in errors], ".", markersize=2)
    top.set_ylabel("divd - ref (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(vctrl[:, 0] * 1e9, vctrl[:, 1] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    top.set_title("settling run at " + run_folder.name)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
