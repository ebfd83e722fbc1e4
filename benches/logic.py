import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
SOURCES = [ROOT / line.strip() for line in (ROOT / "rtl" / "sources.f").read_text().splitlines() if line.strip()]
TOP = "dtcpll_logic"
SEED = 1

for path in (str(TB), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)


class BenchError(Exception):
    pass


def require(tool):
    if not shutil.which(tool):
        raise BenchError(f"{tool} is not on PATH")


def runner_for(build):
    require("iverilog")
    require("vvp")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, build_args=["-Wall", f"-I{ROOT / 'rtl'}"],
                     timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    except (RuntimeError, OSError, SystemExit) as error:
        raise BenchError(f"the RTL did not build ({error}); log in {build / 'build.log'}") from None
    return runner


def run_module(build, module, env, only=None):
    """Runs one cocotb test module; returns (cases, failures)."""
    from cocotb_tools.runner import get_results

    runner = runner_for(build)
    try:
        results = runner.test(test_module=module, hdl_toplevel=TOP, test_dir=build, seed=SEED,
                              extra_env=env, results_xml=str(build / f"{module}.xml"),
                              test_filter=only)
    except SystemExit as stop:
        raise BenchError(f"cocotb stopped with exit status {stop.code}") from None
    except (RuntimeError, OSError) as error:
        raise BenchError(f"the simulation did not run: {error}") from None
    try:
        cases, failures = get_results(results)
    except (RuntimeError, OSError, ValueError) as error:
        raise BenchError(f"no results from {module}: {error}") from None
    if cases == 0:
        raise BenchError(f"{module} ran no case")
    return cases, failures


def read_figures(out):
    path = out / "figures.json"
    if not path.exists():
        return {}
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def bench(out, only=None):
    build = out / "logic"
    build.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").unlink(missing_ok=True)
    cases, failures = run_module(build, "test_logic", {"LOGIC_OUT": str(out)}, only)
    figures = read_figures(out)

    # A case that fails before it measures leaves its figure out. A missing
    # reset figure can't be read as zero unknowns, so the bench stops; a
    # missing range flag is the flag not raised, and its case is a failure.
    if "reset_unknown" not in figures:
        raise BenchError("the reset case recorded no count of unknown outputs")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown = {int(figures['reset_unknown'])}")
    print(f"range_flag = {int(figures.get('range_flag', 0))}")
    if "lock_us" in figures:
        print(f"lock_us_typical = {figures['lock_us']}")


def cold_start(params, out):
    from model.plant import PlantParams

    try:
        PlantParams.from_json(params)
    except (OSError, ValueError, TypeError) as error:
        raise BenchError(f"{params}: {error}") from None
    build = out / "cold_start"
    build.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").unlink(missing_ok=True)
    cases, failures = run_module(build, "test_cold_start",
                                 {"LOGIC_OUT": str(out), "LOGIC_PARAMS": str(Path(params).resolve())})
    figures = read_figures(out)
    if failures or "lock_us" not in figures:
        raise BenchError(f"no lock from cold start with {params}; log in {build}")
    print(f"lock_us = {figures['lock_us']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: the RTL in Icarus around the sampled plant.")
    parser.add_argument("--cold-start", metavar="PARAMS.json", help="one cold start with this plant, printing lock_us")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--only", metavar="REGEX", help="cases whose names match, while working")
    args = parser.parse_args(argv)
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.cold_start:
            cold_start(args.cold_start, out)
        else:
            bench(out, args.only)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
