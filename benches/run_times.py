import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORE_MINUTES = re.compile(r"^\s*core_minutes\s*=\s*(\S+)\s*$", re.M)


class RunTimeError(ValueError):
    pass


@dataclass
class BenchRun:
    name: str
    start: float
    end: float
    core_minutes: float
    printed: bool          # core-minutes printed by the bench, not taken from its wall time

    @property
    def wall_minutes(self):
        return (self.end - self.start) / 60


def read_run(command, top):
    """One run's times. The sign-off writes X.log.cmd when a run starts (run
    for a deck, command for a command bench) and X.log last when it ends. A
    command bench prints its own core_minutes; a deck is one ngspice thread,
    so its core-minutes are at most its wall time."""
    folder, log = command.parent, command.with_suffix("")
    if not log.is_file():
        raise RunTimeError(f"{folder}: {command.name} without {log.name}")
    start, end = command.stat().st_mtime, log.stat().st_mtime
    if end < start:
        raise RunTimeError(f"{folder}: {log.name} is older than {command.name}")
    name = "/".join(folder.relative_to(top).parts)
    found = CORE_MINUTES.findall(log.read_text(errors="replace"))
    if len(found) > 1:
        raise RunTimeError(f"{folder}: core_minutes printed {len(found)} times")
    if found:
        try:
            core = float(found[0])
        except ValueError:
            raise RunTimeError(f"{folder}: core_minutes is {found[0]!r}") from None
        if not core >= 0:
            raise RunTimeError(f"{folder}: core_minutes is {core}")
        return BenchRun(name, start, end, core, True)
    return BenchRun(name, start, end, (end - start) / 60, False)


def read_runs(top):
    top = Path(top)
    commands = sorted(top.rglob("run.log.cmd")) + sorted(top.rglob("command.log.cmd"))
    runs = [read_run(path, top) for path in commands]
    if not runs:
        raise RunTimeError(f"{top}: no run folder")
    return runs


def report(runs):
    first = min(run.start for run in runs)
    lines = ["| bench and corner | starts (min) | wall (min) | core-minutes |", "|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: run.wall_minutes, reverse=True):
        core = f"{run.core_minutes:.1f}" if run.printed else f"<= {run.core_minutes:.1f}"
        lines.append(f"| {run.name} | {(run.start - first) / 60:.1f} | {run.wall_minutes:.1f} | {core} |")
    span = (max(run.end for run in runs) - first) / 60
    total = sum(run.core_minutes for run in runs)
    lines.append(f"benches: {len(runs)} runs over {span:.1f} minutes, {total:.0f} core-minutes at most")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time and core-minutes of each bench of a sign-off run")
    parser.add_argument("folder", help="the run's spec folder, for example build/signoff/dtcpll/spec")
    args = parser.parse_args(argv)
    try:
        print(report(read_runs(args.folder)))
    except (RunTimeError, OSError) as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
