import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

CORNERS = ("tt", "ss", "ff")


class PlotError(Exception):
    pass


def corner_folders(folders, bench, corner):
    run = datasheet.Run([Path(folder) for folder in folders])
    return datasheet.bench_folders(run, bench, corner)


def deck_supply(deck):
    match = re.search(r"^\.param vdd=([0-9.]+)", deck.read_text(), re.M)
    if not match:
        raise PlotError(f"no vdd in {deck}")
    return float(match.group(1))


def model_figure(folders, corner, name):
    folder = corner_folders(folders, "model", corner).get(None)
    if folder is None:
        return None
    path = folder / "figures.json"
    try:
        return json.loads(path.read_text())[name]
    except (OSError, ValueError, KeyError) as error:
        raise PlotError(f"{path}: no {name} ({error})") from None


def worst_corner(folders, name):
    """The corner whose model figure `name` is largest, or None without a model bench."""
    found = {corner: model_figure(folders, corner, name) for corner in CORNERS}
    found = {corner: value for corner, value in found.items() if value is not None}
    return max(found, key=found.get) if found else None


# PLOTS
def tuning(folders, out, corner):
    import plot_tuning

    ends = corner_folders(folders, "vco", corner)
    logs = [ends[temp] / "run.log" for temp in sorted(t for t in ends if t is not None)]
    if not logs:
        return None
    output = out / f"vco_tuning_{corner}.png"
    plot_tuning.main(str(output), deck_supply(logs[0].parent / "run.sp"), *map(str, logs))
    return output


def lock(folders, out, corner):
    import plot_lock

    folder = corner_folders(folders, "loop", corner).get(None)
    if folder is None:
        return None
    output = out / f"lock_{corner}.png"
    plot_lock.main(str(folder), str(output))
    return output


def phase_noise(folders, out):
    import plot_phase_noise

    corner = worst_corner(folders, "rj_ps")
    if corner is None:
        return None
    case = corner_folders(folders, "model", corner)[None] / f"model_xcheck_{corner}.json"
    output = out / f"phase_noise_{corner}.png"
    if plot_phase_noise.main([str(case), str(output)]) != 0:
        raise PlotError(f"phase noise plot failed on {case}")
    return output


def cold_start(folders, out):
    import plot_cold_start

    corner = worst_corner(folders, "lock_us")
    if corner is None:
        return None
    plant = corner_folders(folders, "model", corner)[None] / "plant.json"
    output = out / f"cold_start_{corner}.png"
    title = f"cold start at {corner}, model around the RTL"
    build = Path(__file__).resolve().parents[1] / "build" / "plots" / f"cold_start_{corner}"
    if plot_cold_start.main([str(plant), str(output), "--out", str(build),
                             "--title", title]) != 0:
        raise PlotError(f"cold start plot failed on {plant}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run")
    parser.add_argument("folders", nargs="+", help="a check run's folder, or signoff sim folders")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for folder in args.folders:
        if not (Path(folder) / "spec").is_dir():
            print(f"plots: {folder} is not a run folder", file=sys.stderr)
            return 1
    made = []
    try:
        for corner in CORNERS:
            made += [tuning(args.folders, out, corner), lock(args.folders, out, corner)]
        made += [phase_noise(args.folders, out), cold_start(args.folders, out)]
    except (PlotError, OSError, ValueError, SystemExit) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    made = [path for path in made if path is not None]
    if not made:
        print("plots: the run holds no vco, loop or model folder", file=sys.stderr)
        return 1
    for path in made:
        print(f"plots: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
