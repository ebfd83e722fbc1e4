#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CONFIG = "signoff/dtcpll.toml"
ROOT = Path(__file__).resolve().parent.parent

# The shortest bench of each block
BENCHES = ("bias", "hold", "pfd", "cp", "vco", "div", "dtc", "sampler")

# Corners crossed beyond the three of the sign-off: slow and cold, fast and hot
# at the slow corner's supply, and the passives at one extreme against the
# transistors at the other.
CROSSINGS = (
    ("slow-cold", "ss", {"temp": -40}),
    ("fast-hot-low-supply", "ff", {"temp": 125, "vdd": 0.665}),
    ("slow-devices-low-passives", "ss", {"rscale": 0.8, "cscale": 0.8}),
    ("fast-devices-high-passives", "ff", {"rscale": 1.2, "cscale": 1.2}),
)

ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: (.*)$")
REFUSED = re.compile(r"never uses \{(\w+)\}")
PARAM = re.compile(r"^\.param (rscale|cscale)=\S+\s*$", re.MULTILINE)


def rows(text, bench=None):
    """Each row's verdict and its line of figures, from the sign-off's
    output. A bench that no row uses gives its printed figures instead;
    output with neither fails."""
    found = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            found[match.group(1)] = (match.group(2), match.group(3))
    if not found and bench:
        printed = [line.split(": ", 1)[1] for line in text.splitlines()
                   if line.startswith(f"{bench} ") and ": " in line and " = " not in line
                   and "=" in line.split(": ", 1)[1]]
        if printed:
            found["figures"] = ("printed", printed[0])
    if not found:
        raise BenchError("no row in the sign-off's output")
    return found


def refused_parameter(text):
    match = REFUSED.search(text)
    return match.group(1) if match else None


def cross_passives(deck, settings):
    """The deck with its passives' scales replaced: every `.param rscale=`
    and `.param cscale=` line the sign-off wrote."""
    lines = PARAM.findall(deck)
    if sorted(set(lines)) != ["cscale", "rscale"]:
        raise BenchError("the deck sets no rscale or cscale to replace")
    return PARAM.sub(lambda match: f".param {match.group(1)}={settings[match.group(1)]}", deck)


def signoff_sim(bench, corner, settings, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for key, value in settings.items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


def stand_in(bench, corner, settings, out):
    """Where the sign-off refuses a scale that the deck does not name, though
    its cells do, the deck of the plain corner is run again with the scales
    replaced. Its figures are printed, not judged."""
    plain = out / "plain"
    text = signoff_sim(bench, corner, {}, plain)
    decks = sorted(plain.glob(f"spec/{bench}/*/run.sp"))
    if not decks:
        raise BenchError(f"{bench} at {corner}: no deck to cross\n{text}")
    deck = cross_passives(decks[0].read_text(), settings)
    if ".endc" not in deck.lower():
        raise BenchError(f"{decks[0]}: no control block to mark its end in")
    head, _, tail = deck.rpartition(".endc")
    files = [path for path in decks[0].parent.iterdir() if path.is_file() and path.name != "run.sp"]
    return spice.run(out / "crossed", f"{head}echo {spice.COMPLETE}\n.endc{tail}", files)


def cross(bench, name, corner, settings, build):
    out = build / name / bench
    text = signoff_sim(bench, corner, settings, out)
    parameter = refused_parameter(text)
    if parameter in ("rscale", "cscale"):
        log = stand_in(bench, corner, settings, out)
        figures = {line.split("=")[0].strip(): line.split("=")[1].strip()
                   for line in log.splitlines() if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line)}
        return {"stand-in": ("printed", ", ".join(f"{key}={value}" for key, value in
                                                   figures.items()))}
    return rows(text, bench)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    build = Path(args.build)
    jobs = [(bench, *crossing) for crossing in CROSSINGS for bench in (args.bench or BENCHES)]

    def run(job):
        bench, name, corner, settings = job
        try:
            return job, cross(bench, name, corner, settings, build)
        except BenchError as error:
            return job, {"failed": ("failed", str(error).splitlines()[0])}

    failed = 0
    with ThreadPoolExecutor(args.workers) as pool:
        for (bench, name, corner, settings), found in pool.map(run, jobs):
            at = " ".join(f"{key}={value}" for key, value in settings.items())
            for row, (verdict, detail) in found.items():
                failed += verdict in ("missed", "failed")
                print(f"{name:28s} {corner} {at:22s} {bench:8s} {row:24s} {verdict:8s} {detail}",
                      flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
