import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
SOURCES = [ROOT / line.strip() for line in (ROOT / "rtl" / "sources.f").read_text().splitlines() if line.strip()]
TOP = "dtcpll_logic"
SEED = 1

# Cases split into two worker processes of about equal length.
WORKERS = (
    "^test_logic\\.(dtc_range|band_search|bias_dead|calibration_fails|calibration_resolution|reset|registers"
    "|ssc_centre_clamp|slow_slip|ssc_corner/offset_ps=15\\.0)\\b",
    "^test_logic\\.(lms|ssc_low_gain|loop_close|ssc_corner/offset_ps=-15\\.0)\\b",
)
CASE_COUNT = 35   # cases the two workers must run between them
RANGE_SEEDS = 3   # seeds of the short-span DTC range case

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


def worker(out, only):
    """One worker's cases, its figures in its own folder; prints its cases and failures."""
    build = out / "logic"
    build.mkdir(parents=True, exist_ok=True)
    (out / "figures.json").unlink(missing_ok=True)
    cases, failures = run_module(build, "test_logic", {"LOGIC_OUT": str(out)}, only)
    print(f"worker_cases = {cases}")
    print(f"worker_failures = {failures}")


def worker_counts(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, _, number = line.partition(" = ")
        if name in ("worker_cases", "worker_failures"):
            try:
                found[name] = int(number)
            except ValueError:
                raise BenchError(f"{log}: unreadable line {line!r}") from None
    if len(found) != 2:
        raise BenchError(f"a worker stopped without its count of cases; log in {log}")
    return found["worker_cases"], found["worker_failures"]


def bench(out, only=None):
    started = time.time()
    filters = [only] if only else list(WORKERS)
    folders = [out / f"worker{index}" for index in range(len(filters))]
    processes = []
    for folder, pattern in zip(folders, filters):
        folder.mkdir(parents=True, exist_ok=True)
        log = open(folder / "worker.log", "w")
        processes.append(subprocess.Popen([sys.executable, __file__, "--worker", pattern, "--out", str(folder)],
                                          cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True))

    # Figures are printed as the workers record them, so a bench that runs
    # out of time still leaves what it measured.
    printed = {}
    while True:
        running = any(process.poll() is None for process in processes)
        for folder in folders:
            for name, number in read_figures(folder).items():
                if printed.get(name) != number:
                    printed[name] = number
                    print(f"{name} = {number}", flush=True)
        if not running:
            break
        time.sleep(5)

    cases = failures = 0
    for folder, process in zip(folders, processes):
        if process.returncode != 0:
            raise BenchError(f"worker in {folder} exited with status {process.returncode}; log in {folder / 'worker.log'}")
        worker_cases, worker_failures = worker_counts(folder / "worker.log")
        cases += worker_cases
        failures += worker_failures
    if not only and cases != CASE_COUNT:
        raise BenchError(f"the workers ran {cases} cases, not the {CASE_COUNT} of the bench")

    # A case that fails before it measures leaves its figure out. A missing
    # reset figure can't be read as zero unknowns, so the bench stops; a
    # missing range flag is the flag not raised, and its case is a failure.
    if not only and "reset_unknown" not in printed:
        raise BenchError("the reset case recorded no count of unknown outputs")
    # A seed whose short-span case recorded nothing counts as the flag not raised.
    flags = [number for name, number in printed.items() if name.startswith("range_flag_seed")]
    flags += [0] * (RANGE_SEEDS - len(flags))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    if "reset_unknown" in printed:
        print(f"reset_unknown = {int(printed['reset_unknown'])}")
    print(f"range_flag = {int(min(flags))}")
    if "lock_us" in printed:
        print(f"lock_us_typical = {printed['lock_us']}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    print(f"core_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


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
    parser.add_argument("--worker", metavar="REGEX", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.cold_start:
            cold_start(args.cold_start, out)
        elif args.worker:
            worker(out, args.worker)
        else:
            bench(out, args.only)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
