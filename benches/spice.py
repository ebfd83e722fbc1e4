import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COMPLETE = "RUN COMPLETE"     # every deck echoes this last

# Failure messages of ngspice, matched without case on stdout and stderr.
MARKERS = ("too small", "aborted", "no such variable", "no such vector", "rror on line",
           "solution failed", "out of interval", "meas failed", "annot open", "is not available",
           "too many iterations", "fatal", "no simulations")
# A failed meas echoes its command on stdout and names itself on stderr.
FAILED_MEASURE = re.compile(r"^\s*(?:meas\s+\w+|error:\s*measure)\s+(\w+)", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
# ngspice's avg and integ lines carry their window after the value.
FIGURE_VALUE = re.compile(rf"\s*({NUMBER})(?:\s+\w+=\s*\S+)*\s*")
# meas prints seven significant digits and echo six by default.
REPEAT_TOLERANCE = 1e-5


class BenchError(RuntimeError):
    pass


# CORNER
@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that the sign-off command passes to a command bench."""
        values = {}
        for key in ("corner", "vdd", "temp", "rscale", "cscale", "header", "netlist", "dir"):
            name = f"SIGNOFF_{key.upper()}"
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set: run this through signoff")
            values[key] = os.environ[name]
        try:
            numbers = [float(values[key]) for key in ("vdd", "temp", "rscale", "cscale")]
        except ValueError as error:
            raise BenchError(f"corner settings: {error}") from None
        return cls(values["corner"], *numbers, Path(values["header"]), Path(values["netlist"]),
                   Path(values["dir"]))

    @property
    def vmid(self):
        return self.vdd / 2


# NGSPICE
def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"{osdi} not found")
    # norefvalue silences the progress lines that stderr would otherwise carry.
    return f"set num_threads=1\nset norefvalue\nosdi {osdi}\n"


def run(folder, deck, files=(), may_fail=()):
    """Runs one deck alone in folder, one thread, and returns its stdout.
    files are copied in beside the deck; may_fail names the measures that a
    search in the deck expects to fail."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for path in files:
        (folder / Path(path).name).write_bytes(Path(path).read_bytes())
    (folder / "run.sp").write_text(deck)
    log_path = folder / "run.log"
    error_path = folder / "run.err"

    # Warnings go to stderr unbuffered and can split a printed figure, so the
    # streams are kept apart and figures are read from stdout alone.
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=errors)
    text = log_path.read_text(errors="replace")
    check_log(text, f"{log_path} and {error_path.name}", result.returncode,
              error_path.read_text(errors="replace"), may_fail)
    return text


def check_log(log, where, returncode=0, errors="", may_fail=()):
    """Fails a run that exited non-zero, whose stdout (log) lacks the
    completion line, or whose stdout or stderr (errors) carries a failure."""
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}: see {where}")
    # An aborted ASAP7 run can exit with 0, so the log must reach its end.
    if COMPLETE not in (line.strip() for line in log.splitlines()):
        raise BenchError(f"ngspice did not complete: see {where}")
    # stderr first: it names the cause where stdout names the failed measures
    for line in (errors + "\n" + log).splitlines():
        lowered = line.lower()
        measure = FAILED_MEASURE.match(line)
        if measure and measure.group(1) in may_fail:
            continue
        marker = next((marker for marker in MARKERS if marker in lowered), None)
        if measure or marker or lowered.lstrip().startswith("error"):
            raise BenchError(f"ngspice: {line.strip()!r}: see {where}")
    return log


# FIGURES
def figures(text, names, where="the log"):
    """The figures `names` from lines 'name = number' of a log. A named
    figure that is missing, not a finite number, or printed again with
    another value fails."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        number = FIGURE_VALUE.fullmatch(match.group(2))
        value = float(number.group(1)) if number else math.nan
        if not math.isfinite(value):
            raise BenchError(f"{where}: unreadable figure {line.strip()!r}")
        # A deck may echo a measure after meas has printed it.
        if name in values and not math.isclose(values[name], value, rel_tol=REPEAT_TOLERANCE):
            raise BenchError(f"{where}: {name} printed as {values[name]:g} and {value:g}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: figures {missing} missing")
    return values


# WAVEFORMS
def waveforms(path, names):
    """A wrdata file of one time vector and `names`: wrdata writes a time
    column before every vector. Returns the time and a column a name."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable waveform file ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path}: expected {2 * len(names)} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: values not finite or time not rising")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# RAW FILES
def read_raw(path):
    """Plots of an ngspice ASCII raw file: a list of {vector: array}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise BenchError(f"{path}:{index + 1}: unexpected line {lines[index]!r}")
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise BenchError(f"{path}: raw header without variable or point count") from None
        if "complex" in header.get("Flags", ""):
            raise BenchError(f"{path}: complex plot, expected real")
        names = []
        for offset in range(count):
            fields = lines[index + 1 + offset].split() if index + 1 + offset < len(lines) else []
            if len(fields) < 2 or fields[0] != str(offset):
                raise BenchError(f"{path}: variable {offset} unreadable")
            name = fields[1]
            while name in names:
                name += "#"
            names.append(name)
        index += 1 + count
        if index >= len(lines) or lines[index].strip() != "Values:":
            raise BenchError(f"{path}: no Values: section")
        index += 1
        numbers = []
        while index < len(lines) and not lines[index].startswith("Title:"):
            fields = lines[index].split()
            index += 1
            if not fields:
                continue
            token = fields[-1]
            try:
                numbers.append(float(token))
            except ValueError:
                raise BenchError(f"{path}:{index}: {token!r} is not a number") from None
        if len(numbers) != count * points:
            raise BenchError(f"{path}: {len(numbers)} values, expected {count} x {points}")
        data = np.array(numbers).reshape(points, count)
        if not np.all(np.isfinite(data)):
            raise BenchError(f"{path}: values not finite")
        plots.append({name: data[:, column] for column, name in enumerate(names)})
    if not plots:
        raise BenchError(f"{path}: no plot")
    return plots
