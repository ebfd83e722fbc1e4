import math
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import edges  # noqa: E402
import spice  # noqa: E402
from spice import NUMBER, BenchError, Corner  # noqa: E402
from edges import FEMTO  # noqa: E402
from spice import figures as measures  # noqa: E402
from model.measures import MeasureError, filter_values as netlist_filter  # noqa: E402
from model.loop import BANDWIDTH_TARGET, Loop, bandwidth_code  # noqa: E402

# FREQUENCY PLAN
PERIOD = 3.2e-9
RATIO = 25.6
FRAC_WORD = 10066329          # a = 0.6
F_TARGET = RATIO / PERIOD     # 8.000 GHz
PRE_RUN_MODULUS = 25          # the core holds p at 9 while in reset
TRIM_MID = 32

# RUNS
STEP_WINDOW = 80              # cycles from the step compared with the model
# The run ends with the model's window, so lock is judged on its last 16
# cycles (65 to 80), where the landed 96-cycle runs had settled too.
SETTLING_CYCLES = STEP_WINDOW
SETTLING_STEP_PS = 100.0
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP_PS = 20.0
START_ERROR_LIMIT = 2e-4      # relative frequency error the transistor runs may start from
PRE_RUNS = 3                  # pre-runs allowed to reach it
VCO_PERIODS = 200             # VCO periods averaged in the transistor runs
PRE_RUN_PERIODS = 60          # and in a pre-run
RING_SETTLED = 4e-9           # the ring's start-up kick has died out
START_PERIODS_MIN = 16        # VCO periods a paired run holds before its pump turns on
WAKE_REFERENCE = 0.8e-9       # a lone early reference pulse, see reference_source
WAKE_WIDTH = 0.5e-9
FIRST_REFERENCE = 2.6e-9      # earliest edge of the reference train
PRE_RUN = 13e-9
WORKERS = 3                   # ngspice runs side by side, one thread each

# TIME STEPS
# Sources and bridges reach the blocks through real impedances and finite
# edges with breakpoints at them. Past a 3 ps step limit the settling run
# stopped on a time step too small as the sampler's sense amplifier fired,
# with or without the XSPICE parts (see the note on the loop's time step).
# The d_cosim delay must exceed the largest step, or d_cosim truncates the
# step and drops the inputs queued behind an output.
TRANSISTOR_MAX_STEP = 2e-12     # 62 steps a VCO period; 1 ps moves clk by 0.035 % and costs 1.5 x
LOGIC_DELAY = 5e-12
BRIDGE_EDGE = 15e-12
DRIVE_RESISTANCE = "1k"       # a small logic gate's output
REFERENCE_EDGE = 20e-12
REFERENCE_WIRE = "2f"
TRANSISTOR_RELTOL = 1e-4      # the paired runs differ by about 0.1 mV of vctrl
# At ff the all-transistor decks' operating point at reltol 1e-4 failed with
# vntol at 10 uV, even from a .nodeset solved at the default tolerances, and
# converged at 100 uV. A deck whose point fails is run once more at the next
# vntol, which the bench prints.
TRANSISTOR_VNTOL = (1e-5, 1e-4)
# Past 3 ps the settling run stopped on a time step too small as the pump
# first acted (4 ps) or 137.5 ps after the wake-up reference edge (5 and 6 ps).
# With the charge tolerance the ff pre-run still stopped at 4 ps, on the
# sampler's divd delay line.
SETTLING_MAX_STEP = 3e-12

# CHARGE TOLERANCE
# The sampler's sense amplifier holds well under 1 fC on its internal nodes,
# so at the default chgtol of 10 fC the truncation-error test never limits a
# step there, a step lands across its edges and the run stops on a time step
# too small. The test's floor is reltol x chgtol, and the settling decks
# (default reltol) take 1e-17 C. The all-transistor decks (reltol 1e-4) keep
# the default at every corner. At ff, where a +20 ps run stopped across the
# sense amplifier's clock edge, they get the sampler breakpoints below
# instead. With the breakpoints, 1e-15 C there took 3090 time points a
# reference cycle against 2270 and moved no loop figure beyond its scatter.
SETTLING_CHGTOL = 1e-17
SAMPLER_BREAK_CORNERS = ("ff",)

# START STATES
# The ring is started out of balance, or it can sit at its balanced point, the
# DTC's run latch starts reset and the sampler's output latch starts set to
# one side: left balanced, it stops the run on a time step too small. clk is
# held low so that restore's self-biased output does not leave the divider
# and the output buffer at their trip points. Every deck solves its operating
# point with these nodes held, so the bias and the filtered header gates
# start settled.
RING_KICK = ".ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0 v(clk)=0"
# With clk held low the first divider cell's tb and sb are dynamic nodes set
# only by leakage, and at ss and ff the operating point of every deck with the
# MMD failed to converge. Both start high, a state the cell can hold.
DIVIDER_START = ".ic v(xmmd.xfirst.tb)={vdd} v(xmmd.xfirst.sb)={vdd}"
DTC_RESET = ".ic v(xdtc.run)=0 v(xdtc.sense)=0 v(divd)=0"
SAMPLER_LATCH = ".ic v(xsampler.q)=0 v(xsampler.qb)={vdd}"
# With both inputs low the PFD flops' q_b nodes (up_b, dn_b) are dynamic, and
# at ff, cold, their leakage alone could not fix the operating point. Both
# flops start reset.
PFD_RESET = ".ic v(xpfd.up_b)={vdd} v(xpfd.dn_b)={vdd}"
TESTBENCH = ["tb/loop/monitor.sv", "tb/loop/behavioural_divider.sv",
             "tb/loop/top_settling.sv", "tb/loop/top_transistor.sv"]


# CELLS AND NETS
def subckt_ports(cell):
    text = (ROOT / "blocks" / f"{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"blocks/{cell}.sp has no subcircuit {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def bus_width(cell, prefix):
    return sum(1 for port in subckt_ports(cell) if re.fullmatch(rf"{prefix}\d+", port))


def instance(name, cell, **nets):
    """An instance whose ports take the nets of the same name, vss ground,
    unless `nets` names another."""
    ports = subckt_ports(cell)
    unknown = set(nets) - set(ports)
    if unknown:
        raise BenchError(f"{cell} has no port {sorted(unknown)}")
    return (f"x{name} " + " ".join(nets.get(port, "0" if port == "vss" else port) for port in ports)
            + f" {cell}")


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def bus_levels(prefix, value, width):
    """(bit, level) of a bus from its most significant bit down."""
    if value >= 2 ** width or value < 0:
        raise BenchError(f"{prefix} {value} does not fit in {width} bits")
    return list(zip(reversed(range(width)), bits(value, width)))


def level_sources(corner, prefix, value, width):
    """Logic levels from sources of their own, for the fits that sweep them
    with alter."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 {corner.vdd * level}"
            for bit, level in bus_levels(prefix, value, width)]


def level_ties(prefix, value, width):
    """Static logic levels tied to a rail through a gate's output resistance.
    A source of their own would add its branch current to the unknowns: a
    gate's charging current of picoamps, which after a source's corner could
    not converge to abstol at any step, so the run stopped on a time step too
    small naming the source's branch."""
    return [f"rtie_{prefix}{bit} {prefix}{bit} {'vdd' if level else '0'} {DRIVE_RESISTANCE}"
            for bit, level in bus_levels(prefix, value, width)]


def bus(prefix, width, suffix=""):
    return " ".join(f"{prefix}{bit}{suffix}" for bit in reversed(range(width)))


def defined_cells(corner):
    return set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.M | re.I))


def header(corner, cells, reltol=None, method="trap", vntol=None, chgtol=None):
    """Title-less head of a deck: corner, cells, supply and options. Cells
    that the sign-off netlist leaves out (the parents of listed cells) are
    included from blocks/."""
    known = defined_cells(corner)
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'blocks' / (cell + '.sp')}" for cell in cells if cell not in known]
    # fast low, as the loop runs: the bias's filtered lines stand at the DC
    # values that their leakage sets, which a short transient cannot reach
    # from anywhere else, so each deck starts them from its operating point.
    lines += ["vdd vdd 0 {vdd}", f"rtie_fast fast 0 {DRIVE_RESISTANCE}"]
    # XSPICE would cut trtol to 1 and with it every time step. The TSPC's
    # dynamic nodes have no DC path, so the operating point needs a 10 GOhm
    # shunt on every node (35 pA at vctrl); 1 TOhm was not enough at reltol 1e-4.
    options = f".options method={method} xtrtol=7 klu rshunt=1e10"
    if reltol:
        # At reltol 1e-4 the bias core's operating point converges only with
        # vntol raised to 10 uV.
        options += f" reltol={reltol:g} vntol={vntol or TRANSISTOR_VNTOL[0]:g}"
    if chgtol:
        options += f" chgtol={chgtol:g}"
    return lines + [options]


def bias_instance():
    return instance("bias", "bias")


def bias_loads(*used):
    """Diode loads on the bias's current outputs that a deck leaves unused.
    ib_vtoi is the fixed header's gate line, not a current, and stays unloaded."""
    return [f"Nload_{name} ib_{name} ib_{name} 0 0 nmos_lvt nfin=2 l=42n"
            for name in ("cp", "uga", "dtc") if name not in used]


def oscillator_instances(corner, band, coarse, swept=False):
    lines = [instance("vtoi", "vtoi", ib="ib_vtoi"),
             instance("ring", "ring"),
             instance("restore", "restore")]
    width = bus_width("ring", "range")
    if swept:
        lines += level_sources(corner, "band", band, bus_width("ring", "band"))
        lines += level_sources(corner, "range", coarse, width) if width else []
    else:
        lines += level_ties("band", band, bus_width("ring", "band"))
        lines += level_ties("range", coarse, width) if width else []
    return lines


# NGSPICE
_slots = threading.Semaphore(WORKERS)


def ngspice(corner, name, deck, files=(), may_fail=()):
    """Runs one deck in its own folder. Returns the log and the seconds taken.
    may_fail names the measures that the deck expects to fail."""
    with _slots:
        began = time.monotonic()
        text = spice.run(corner.folder / name, deck, files, may_fail)
        return text, time.monotonic() - began


OPERATING_POINT_FAILED = ("operating point could not be simulated", "transient op failed")


def run_at_vntol(corner, name, deck, files, tolerances):
    """Runs deck(folder, vntol) at each of `tolerances` in turn while its
    operating point fails, and gives up on any other failure. Returns the
    log, the seconds taken and the folder."""
    for index, vntol in enumerate(tolerances):
        folder = name if index == 0 else f"{name}_vntol{vntol:g}"
        try:
            text, seconds = ngspice(corner, folder, deck(folder, vntol), files)
            return text, seconds, corner.folder / folder
        except BenchError:
            if index + 1 == len(tolerances) or not failed_on(corner.folder / folder,
                                                             OPERATING_POINT_FAILED):
                raise
            print(f"{name}: the operating point failed at vntol "
                  f"{vntol or TRANSISTOR_VNTOL[0]:g} V; run again at {tolerances[index + 1]:g} V",
                  flush=True)


def failed_on(folder, markers):
    """Whether a failed run's logs name one of `markers` (lower case)."""
    text = ""
    for name in ("run.err", "run.log"):
        path = Path(folder) / name
        if path.is_file():
            text += path.read_text(errors="replace").lower()
    return any(marker in text for marker in markers)


def waveform_columns(path, count):
    """Columns of a wrdata file written with one time scale: time and `count`
    vectors. Returns the time list and one list a vector."""
    columns = [[] for _ in range(count + 1)]
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count + 1:
                raise BenchError(f"{path}:{number}: {len(fields)} columns, {count + 1} expected")
            try:
                for column, text in zip(columns, fields):
                    column.append(float(text))
            except ValueError:
                raise BenchError(f"{path}:{number}: unreadable line") from None
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    return columns[0], columns[1:]


def analog_edges(folder, vdd):
    """Rising crossings of ref and divd at VDD/2 from the run's waveform file."""
    times, (reference, delayed) = waveform_columns(folder / "edges_analog.txt", 2)
    return (edges.crossings(times, reference, vdd / 2),
            edges.crossings(times, delayed, vdd / 2))


# OSCILLATOR FIT
# The settling run replaces vtoi, ring and restore by an oscillator whose
# frequency against vctrl is this table, measured on the transistors here
# with fast low and the fixed header's line at its DC value, as the loop runs.
OSCILLATOR_FIRST_RISE = 8
OSCILLATOR_PERIODS = 16
BAND_PROBES = 3               # bands tried a round of the band search, one deck each
# A point too slow for its window fails its clk measures and is left out: at
# ss with fast low, the slow end of range 1 at vmid did.
OSCILLATOR_MAY_FAIL = ("first", "last")


@dataclass(frozen=True)
class Tuning:
    coarse: int
    band: int
    vctrl: float


@dataclass(frozen=True)
class HeaderLine:
    volts: float
    bias_point: tuple = ()    # (node, volts) of the bias block's own nodes, given as .nodeset


def nodeset_lines(point):
    return [".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in point[index:index + 8])
            for index in range(0, len(point), 8)]


def line_start(line, bias=True):
    """The fixed header's gate line, started where the line deck solved it,
    and the bias block's nodes as .nodeset unless the deck has a start point
    of its own."""
    if line is None:
        return []
    return [f".ic v(ib_vtoi)={line.volts:.6f}"] + (nodeset_lines(line.bias_point) if bias else [])


def oscillator_deck(corner, points, line=None):
    vmid = corner.vdd / 2
    lines = ["oscillator fit: vtoi, ring and restore"] + header(corner, ["vtoi", "ring", "restore"])
    lines += [bias_instance(), *bias_loads("vtoi"),
              *oscillator_instances(corner, 0, 0, swept=True),
              "cload clk 0 4f",
              f"vctrl vctrl 0 {vmid}",
              RING_KICK, *line_start(line),
              ".control", "set noaskquit"]
    band_width = bus_width("ring", "band")
    range_width = bus_width("ring", "range")
    full = (OSCILLATOR_FIRST_RISE + OSCILLATOR_PERIODS + 4) / 3.5e9
    measure = [
        "let first = 0",
        "let last = 0",
        "tran 1p $&stop 0 2p",
        f"meas tran first when v(clk)={vmid} rise={OSCILLATOR_FIRST_RISE}",
        f"meas tran last when v(clk)={vmid} rise={OSCILLATOR_FIRST_RISE + OSCILLATOR_PERIODS}",
    ]
    # A point runs no slower than the one before it, so its run stops a tenth
    # and 0.1 ns past the last rise read there. A point that misses its rises
    # in that time is run again over the whole length.
    lines.append(f"let stop = {full:.4g}")
    for index, point in enumerate(slowest_first(points)):
        lines += [f"alter vband{bit} dc={corner.vdd * level}"
                  for bit, level in zip(reversed(range(band_width)), bits(point.band, band_width))]
        lines += [f"alter vrange{bit} dc={corner.vdd * level}"
                  for bit, level in zip(reversed(range(range_width)),
                                        bits(point.coarse, range_width))]
        lines += [f"alter vctrl dc={point.vctrl}", *measure,
                  f"if last <= first and stop < {full:.4g}",
                  "  destroy all",
                  f"  let stop = {full:.4g}",
                  *[f"  {line}" for line in measure],
                  "end",
                  f"let stop = {full:.4g}",
                  "if first > 0 and last > first",
                  f"  let frequency = {OSCILLATOR_PERIODS}/(last-first)",
                  "  meas tran supply avg v(xring.supply) from=$&first to=$&last",
                  f"  echo f{index} = $&frequency",
                  f"  echo s{index} = $&supply",
                  "  let stop = 1.1*last + 0.1n",
                  "end",
                  f"if stop > {full:.4g}",
                  f"  let stop = {full:.4g}",
                  "end",
                  "destroy all"]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slowest_first(points):
    """Tuning points in the order in which they run. A higher band, a lower
    range and a lower vctrl run slower, and at the range search's end bands
    the band counts for more than the range."""
    return sorted(points, key=lambda point: (-point.band, point.coarse, point.vctrl))


def oscillator_points(corner, name, points, line=None, decks=WORKERS):
    """Frequency and the ring supply's running average at Tuning points,
    split over parallel decks. A point that gives no clock is left out."""
    shares = [points[index::decks] for index in range(decks)]
    jobs = [(f"{name}{part}", share) for part, share in enumerate(shares) if share]
    with ThreadPoolExecutor(len(jobs)) as pool:
        texts = list(pool.map(lambda job: ngspice(corner, job[0],
                                                  oscillator_deck(corner, job[1], line),
                                                  may_fail=OSCILLATOR_MAY_FAIL)[0], jobs))
    found = {}
    for (_, share), text in zip(jobs, texts):
        for index, point in enumerate(slowest_first(share)):
            frequency = re.search(rf"^f{index} = ({NUMBER})$", text, re.M)
            supply = re.search(rf"^s{index} = ({NUMBER})$", text, re.M)
            if frequency and supply:
                found[point] = (float(frequency.group(1)), float(supply.group(1)))
    return found


def choose_band(frequencies, target):
    """(range, band) whose frequency is nearest the target, among the ranges
    whose band span holds it; any range if none does."""
    ranges = sorted({coarse for coarse, _ in frequencies})
    holding = [coarse for coarse in ranges
               if min(f for (c, _), f in frequencies.items() if c == coarse) <= target
               <= max(f for (c, _), f in frequencies.items() if c == coarse)]
    candidates = {key: f for key, f in frequencies.items() if key[0] in (holding or ranges)}
    if not candidates:
        raise BenchError("no band oscillated")
    return min(candidates, key=lambda key: abs(candidates[key] - target))


def probe_bands(low, high, count):
    """Up to `count` bands strictly between `low` and `high`, evenly spread."""
    inner = high - low - 1
    if inner <= 0:
        return []
    if inner <= count:
        return list(range(low + 1, high))
    return sorted({low + round((high - low) * (index + 1) / (count + 1)) for index in range(count)})


def search_band(measure, ends, target, count=BAND_PROBES):
    """The band whose frequency is nearest the target, by narrowing the pair
    of bands that bracket it. `ends` holds {band: frequency} of the lowest
    and highest band; `measure(bands)` returns {band: frequency} for a round
    of probes. Frequency must move one way with the band code. Returns the
    band and every frequency read."""
    seen = dict(ends)
    low, high = min(ends), max(ends)
    rising = seen[high] > seen[low]
    if not (min(seen.values()) < target < max(seen.values())):
        return min(seen, key=lambda band: abs(seen[band] - target)), seen
    while high - low > 1:
        probes = probe_bands(low, high, count)
        found = measure(probes)
        missing = [band for band in probes if band not in found]
        if missing:
            raise BenchError(f"bands {missing} did not oscillate")
        seen.update(found)
        ordered = [seen[band] for band in sorted(seen)]
        if not all((after > before) == rising for before, after in zip(ordered, ordered[1:])):
            raise BenchError(f"band frequencies not monotonic: {sorted(seen.items())}")
        for before, after in zip([low] + probes, probes + [high]):
            if min(seen[before], seen[after]) <= target <= max(seen[before], seen[after]):
                low, high = before, after
                break
        else:
            raise BenchError(f"no pair of bands brackets {target / 1e9:.3f} GHz: "
                             f"{sorted(seen.items())}")
    return min((low, high), key=lambda band: abs(seen[band] - target)), seen


def lock_point(table, target):
    """vctrl at which a monotonic (vctrl, frequency) table reaches the target,
    and the table's slope K_vco there."""
    if len(table) < 3:
        raise BenchError(f"oscillator table too short: {table}")
    table = sorted(table)
    if not all(after[1] > before[1] for before, after in zip(table, table[1:])):
        raise BenchError(f"oscillator table not rising with vctrl: {table}")
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 <= target <= f1:
            kvco = (f1 - f0) / (v1 - v0)
            return v0 + (target - f0) / kvco, kvco
    raise BenchError(f"{target / 1e9:.3f} GHz lies outside the table "
                     f"{table[0][1] / 1e9:.3f} to {table[-1][1] / 1e9:.3f} GHz")


def interpolate(table, x):
    """Linear interpolation in a sorted (x, y) table, held at its ends."""
    table = sorted(table)
    if x <= table[0][0]:
        return table[0][1]
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return table[-1][1]


# FIXED HEADER LINE
# With fast low the line sits behind megaohms, where the headers' gate
# leakage sets its DC value and a transient of nanoseconds cannot move it.
# It is solved once, in an operating point with the ring's supply held at
# its running average, and every deck with the tuning path starts the line
# there (.ic, released in the transient).
def line_deck(corner, tuning, supply):
    lines = ["fixed header line at its DC value"] + header(corner, ["vtoi", "ring", "restore"])
    lines += [bias_instance(), *bias_loads("vtoi"),
              *oscillator_instances(corner, tuning.band, tuning.coarse),
              "cload clk 0 4f",
              f"vctrl vctrl 0 {tuning.vctrl:.5f}",
              RING_KICK, f".ic v(xring.supply)={supply:.6f}",
              ".control", "set noaskquit", "tran 1p 1p 0 1p",
              "let line = v(ib_vtoi)[0]", "let held = v(xring.supply)[0]",
              "echo line = $&line", "echo held = $&held",
              "set filetype=ascii", "write point.raw all",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The bias block's own nodes from the same point start the larger decks'
# operating points: at ff the divider deck's point failed at every vntol with
# the line's charger in the bias, and converged from them.
def solve_line(corner, name, tuning, supply):
    text, _ = ngspice(corner, name, line_deck(corner, tuning, supply))
    values = measures(text, ["line", "held"])
    if abs(values["held"] - supply) > 1e-3:
        raise BenchError(f"the ring's supply sat at {values['held']:.4f} V, not its average "
                         f"{supply:.4f} V, while the line was solved")
    bias = tuple((node, volts) for node, volts in first_point(corner.folder / name / "point.raw")
                 if node.startswith("xbias."))
    if not bias:
        raise BenchError(f"{name}: no node of the bias block in its operating point")
    return HeaderLine(values["line"], bias)


@dataclass
class OscillatorFit:
    coarse: int
    band: int
    table: list
    vctrl: float
    kvco: float
    line: HeaderLine
    line_held: HeaderLine     # the line with the ring held, as the band search saw it
    supply: float
    vmid_frequency: float     # the chosen band's frequency at vmid, with line_held


def choose_tuning(corner):
    """Range and band at vmid, the line from the held ring's operating point.
    Returns the band's Tuning at vmid, its frequency and its supply average."""
    vmid = corner.vdd / 2
    ranges = range(2 ** bus_width("ring", "range"))
    bands = range(2 ** bus_width("ring", "band"))
    ends = oscillator_points(corner, "range", [Tuning(c, b, vmid) for c in ranges
                                               for b in (bands[0], bands[-1])])
    coarse, _ = choose_band({(p.coarse, p.band): f for p, (f, _) in ends.items()}, F_TARGET)
    found = {p.band: value for p, value in ends.items() if p.coarse == coarse}
    if len(found) < 2:
        raise BenchError(f"range {coarse}: an end band did not oscillate at {vmid:.3f} V")

    def measure(probes):
        points = [Tuning(coarse, band, vmid) for band in probes]
        result = oscillator_points(corner, "band", points, decks=len(points))
        found.update({p.band: value for p, value in result.items()})
        return {p.band: value[0] for p, value in result.items()}

    band, _ = search_band(measure, {b: value[0] for b, value in found.items()}, F_TARGET)
    return Tuning(coarse, band, vmid), found[band][0], found[band][1]


def fit_table(corner, tuning, frequency, supply, line_held, decks=WORKERS):
    """The table on the line with the ring at its running average, then the
    line again at the lock vctrl's average."""
    window = [0.2 + step * (corner.vdd - 0.4) / 8 for step in range(9)]
    points = [Tuning(tuning.coarse, tuning.band, v) for v in [0.1] + window + [corner.vdd - 0.1]]
    found = oscillator_points(corner, "table", points, line_held, decks)
    table = sorted((p.vctrl, f) for p, (f, _) in found.items())
    vctrl, kvco = lock_point(table, F_TARGET)
    if not 0.2 <= vctrl <= corner.vdd - 0.2:
        raise BenchError(f"range {tuning.coarse} band {tuning.band} reaches "
                         f"{F_TARGET / 1e9:.3f} GHz only at {vctrl:.3f} V")
    supply = interpolate([(p.vctrl, s) for p, (_, s) in found.items()], vctrl)
    line = solve_line(corner, "line", Tuning(tuning.coarse, tuning.band, vctrl), supply)
    return OscillatorFit(tuning.coarse, tuning.band, table, vctrl, kvco, line, line_held, supply,
                         frequency)


# DTC GAIN
DTC_CODES = (0, 64, 128, 192, 255)


def dtc_deck(corner):
    lines = ["dtc fit: delay against code"] + header(corner, ["dtc"])
    lines += [bias_instance(), *bias_loads("dtc"),
              instance("dtc", "dtc", ib="ib_dtc"),
              "cload divd 0 3f",
              f"vdivsrc divsrc 0 pulse(0 {{vdd}} 2n {BRIDGE_EDGE} {BRIDGE_EDGE} 1.5n 3.2n)",
              f"rdiv divsrc div {DRIVE_RESISTANCE}",
              DTC_RESET]
    lines += level_sources(corner, "code", 0, 8)
    lines += [".control", "set noaskquit"]
    for code in DTC_CODES:
        lines += [f"alter vcode{bit} dc={corner.vdd * level}"
                  for bit, level in zip(reversed(range(8)), bits(code, 8))]
        lines += ["tran 1p 10n 0 1p",
                  f"meas tran div_edge when v(div)={corner.vdd / 2} rise=3",
                  f"meas tran divd_edge when v(divd)={corner.vdd / 2} rise=1 td=$&div_edge",
                  "let delay = divd_edge - div_edge",
                  f"echo delay{code} = $&delay",
                  "destroy all"]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dtc_gain(delays, vco_period):
    """Least-squares DTC line through {code: delay} and the gain word that
    the core takes: codes per VCO period in unsigned 8.6. Returns t0, the LSB
    and the word."""
    if len(delays) < 2:
        raise BenchError("the DTC line needs two codes at least")
    if not vco_period > 0:
        raise BenchError(f"VCO period {vco_period!r} is not positive")
    codes = sorted(delays)
    mean_code = sum(codes) / len(codes)
    mean_delay = sum(delays[c] for c in codes) / len(codes)
    spread = sum((c - mean_code) ** 2 for c in codes)
    lsb = sum((c - mean_code) * (delays[c] - mean_delay) for c in codes) / spread
    if not lsb > 0:
        raise BenchError(f"DTC LSB {lsb * 1e12:.3f} ps is not positive")
    word = round(vco_period / lsb * 64)
    if not 0 < word < 2 ** 14:
        raise BenchError(f"DTC gain {word / 64:.2f} codes a VCO period does not fit 8.6 bits")
    return mean_delay - lsb * mean_code, lsb, word


def fit_dtc(corner):
    text, _ = ngspice(corner, "dtc", dtc_deck(corner))
    values = measures(text, [f"delay{code}" for code in DTC_CODES])
    return dtc_gain({code: values[f"delay{code}"] for code in DTC_CODES}, 1 / F_TARGET)


# PUMP CURRENT
# Only the codes near the one that calibration will choose are read. A pilot
# code at vmid gives the DAC's unit (I_cp is code x unit), the fitted K_vco and
# the filter give the current for the target bandwidth, and PUMP_CODES codes
# about the code predicted from the two are read at the lock vctrl.
PUMP_SWEEP_START = 0.1
PUMP_SWEEP_POINTS = 4
PUMP_PILOT = 32
PUMP_CODES = 6
PUMP_SHIFTS = 3               # times the read codes may move when the choice sits at their edge


def pump_deck(corner, vctrl, codes):
    width = bus_width("cp", "icp")
    lines = ["pump fit: I_cp against code at the lock vctrl"] + header(corner, ["cp"])
    lines += [bias_instance(), *bias_loads("cp", "uga"),
              instance("cp", "cp", ib="ib_cp"),
              f"vctrl vctrl 0 {vctrl:.5f}",
              "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              "vcp_en cp_en 0 {vdd}"]
    lines += level_sources(corner, "icp", 0, width)
    lines += [".control", "set noaskquit"]
    # An operating point straight at the lock vctrl fails for some codes with
    # the integrating servo; a sweep up from PUMP_SWEEP_START carries each
    # point's solution to the next and ends on vctrl.
    step = (vctrl - PUMP_SWEEP_START) / PUMP_SWEEP_POINTS
    sweep = f"dc vctrl {PUMP_SWEEP_START} {vctrl + step / 2:.6f} {step:.6f}"
    for code in codes:
        lines += [f"alter vicp{bit} dc={corner.vdd * level}"
                  for bit, level in zip(reversed(range(width)), bits(code, width))]
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [f"alter vup dc={corner.vdd * up}", f"alter vupb dc={corner.vdd * (1 - up)}",
                      f"alter vdn dc={corner.vdd * dn}", f"alter vdnb dc={corner.vdd * (1 - dn)}",
                      sweep, "let current = i(vctrl)",
                      "let value = current[length(current) - 1]",
                      f"echo {side}{code} = $&value", "destroy all"]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(values, codes):
    """I_cp a code from the currents that the held vctrl source takes: UP
    pushes current into it (positive), DN pulls it out. The mean of the two.
    A code whose currents stay under a thousandth of the largest is the DAC
    switched off and is left out."""
    largest = max(abs(values[f"{side}{code}"]) for code in codes for side in ("up", "dn"))
    currents = {}
    for code in codes:
        up, dn = values[f"up{code}"], -values[f"dn{code}"]
        if max(abs(up), abs(dn)) < 1e-3 * largest:
            continue
        if not (up > 0 and dn > 0):
            raise BenchError(f"I_cp code {code}: UP {up * 1e6:.2f} uA and DN "
                             f"{dn * 1e6:.2f} uA must both flow the right way")
        currents[code] = (up + dn) / 2
    return currents


def read_pump(corner, name, vctrl, codes):
    codes = list(codes)
    text, _ = ngspice(corner, name, pump_deck(corner, vctrl, codes))
    names = [f"{side}{code}" for code in codes for side in ("up", "dn")]
    return pump_currents(measures(text, names), codes)


def pump_pilot(corner):
    currents = read_pump(corner, "pump_pilot", corner.vdd / 2, [PUMP_PILOT])
    if PUMP_PILOT not in currents:
        raise BenchError(f"I_cp code {PUMP_PILOT} gave no current")
    return currents[PUMP_PILOT] / PUMP_PILOT


def target_current(kvco, filter_rc, low, high):
    """I_cp from `low` to `high` that puts the loop's bandwidth on the
    calibration's target, by bisection on a log scale. Bandwidth rises with
    I_cp, and a type II loop with too little gain has none (it is unstable),
    which counts as too low. A target outside the span gives its nearer end."""
    def short(current):
        try:
            return Loop(kvco, current, *filter_rc, n=RATIO).bandwidth() < BANDWIDTH_TARGET
        except ValueError:
            return True

    if not low < high:
        raise BenchError(f"I_cp span {low!r} to {high!r} is empty")
    if not short(low):
        return low
    if short(high):
        return high
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if short(middle) else (low, middle)
    return math.sqrt(low * high)


def pump_window(predicted, count, last):
    """`count` consecutive codes about `predicted`, inside 1 to `last`."""
    first = min(max(1, predicted - (count - 1) // 2), max(1, last - count + 1))
    return list(range(first, min(last, first + count - 1) + 1))


def fit_pump(corner, vctrl, kvco, filter_rc, unit):
    """The code predicted, the currents read and the chosen code. While the
    choice sits at an edge of the codes read that is not the DAC's end, the
    unit is taken again from that edge code's current and the codes read
    about the new prediction."""
    last = 2 ** bus_width("cp", "icp") - 1
    predicted = round(target_current(kvco, filter_rc, unit, last * unit) / unit)
    first_prediction = predicted
    currents = {}
    for attempt in range(PUMP_SHIFTS + 1):
        codes = pump_window(predicted, PUMP_CODES, last)
        wanted = [code for code in codes if code not in currents]
        if wanted:
            currents.update(read_pump(corner, f"pump{attempt}", vctrl, wanted))
        chosen = choose_pump_code(kvco, {code: currents[code] for code in codes
                                         if code in currents}, filter_rc)
        if not ((chosen == codes[0] and chosen > 1) or (chosen == codes[-1] and chosen < last)):
            return first_prediction, currents, chosen
        unit = currents[chosen] / chosen
        predicted = round(target_current(kvco, filter_rc, unit, last * unit) / unit)
        if predicted == chosen:
            predicted += 1 if chosen == codes[-1] else -1
    raise BenchError(f"the chosen I_cp code {chosen} still sits at the edge of the codes read "
                     f"after {PUMP_SHIFTS} moves")


# LOOP GAIN
def filter_values(corner):
    try:
        return netlist_filter((ROOT / "blocks" / "lf.sp").read_text(), corner.rscale, corner.cscale)
    except MeasureError as error:
        raise BenchError(f"blocks/lf.sp: {error}") from None


def choose_pump_code(kvco, currents, filter_rc):
    try:
        return bandwidth_code(kvco, currents, *filter_rc, n=RATIO)
    except ValueError as error:
        raise BenchError(str(error)) from error


# DIVIDER FIT
# The behavioural divider copies the MMD's delay from the clk edge that ends a
# cycle, the time div stays high and the last clk edge that still reads p. One
# run gives them all: the MMD runs from the ring at the chosen band,
# plain cycles first, then on each following cycle the tester in d_cosim moves
# p from 9 to 10 from a set number of clk periods before the cycle's end until
# 1.5 periods after it. The plain cycles also give the ring's period with its
# real loads.
DIVIDER_OFFSETS = (1.5, 2.5, 3.5, 4.5, 5.5)    # clk periods before the cycle's last clk rise
DIVIDER_TEST_EDGE = 2           # div rising edge after DIVIDER_SETTLE whose next cycle is measured
DIVIDER_FIRST_TEST = 3          # div rising edge after DIVIDER_SETTLE that starts the first test
DIVIDER_SETTLE = 1e-9
DIVIDER_HOLD_AFTER = 2          # p = 10 ends 1.5 clk periods after the cycle's last clk rise
BEHAVIOURAL_HIGH = 12           # clk periods div stays high in the settling run
DIVIDER_TESTER = "tb/loop/divider_tester.sv"


def compile_tester(corner):
    output = corner.folder / "divider_tester.vvp"
    top = "divider_tester"
    parameters = [f"-P{top}.FIRST_CYCLE={DIVIDER_FIRST_TEST}",
                  f"-P{top}.TESTS={len(DIVIDER_OFFSETS)}",
                  f"-P{top}.FIRST_OFFSET={math.floor(DIVIDER_OFFSETS[0])}",
                  f"-P{top}.MODULUS={PRE_RUN_MODULUS}",
                  f"-P{top}.HOLD_AFTER={DIVIDER_HOLD_AFTER}",
                  f"-P{top}.START_FS={DIVIDER_SETTLE * 1e15:.1f}"]
    command = (["iverilog", "-g2012", "-s", top] + parameters + ["-o", str(output),
                                                                 str(ROOT / DIVIDER_TESTER)])
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr}")
    return output


def divider_deck(corner, tuning, bias_point, vvp, vntol=None):
    vdd = corner.vdd
    lines = ["divider fit: delay, high time and p read of the MMD"]
    # The transistor runs' own method and tolerances, so that the clk period
    # read here is theirs: at tt the ring ran 0.15 % faster at reltol 1e-4
    # than in the oscillator fit at the default, and about as much faster than
    # with Gear.
    lines += header(corner, ["vtoi", "ring", "restore", "mmd", "obuf"], TRANSISTOR_RELTOL,
                    vntol=vntol)
    lines += [bias_instance(), *bias_loads("vtoi"),
              *oscillator_instances(corner, tuning.band, tuning.coarse),
              instance("mmd", "mmd"),
              instance("obuf", "obuf"),
              "cclkp clkp 0 20f", "cclkn clkn 0 20f",
              "cdiv div 0 2f",
              f"vctrl vctrl 0 {tuning.vctrl:.5f}",
              RING_KICK, DIVIDER_START, *nodeset_lines(bias_point),
              f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
              "rise_delay=1e-12 fall_delay=1e-12)",
              f".model tester d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] "
              f"delay={LOGIC_DELAY}",
              "ain [clk div] [dclk ddiv] bridge_in",
              "atester [dclk ddiv] [draise] tester"]
    # The bits that p = 9 and 10 share are tied; the others follow the tester's
    # raise through a bridge whose undefined level is the bit's value at 9. A
    # bridge that leaves p undefined in the operating point (mid-rail, or 0)
    # made that point fail on the MMD's first cell.
    for bit, (base, raised) in enumerate(zip(reversed(bits(9, 4)), reversed(bits(10, 4)))):
        if base == raised:
            lines.append(f"rtie_p{bit} p{bit} {'vdd' if base else '0'} {DRIVE_RESISTANCE}")
            continue
        low, high = (0, vdd) if raised else (vdd, 0)
        lines += [f".model bridge_p{bit} dac_bridge(out_low={low} out_high={high} "
                  f"out_undef={low} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})",
                  f"aout{bit} [draise] [p{bit}_drive] bridge_p{bit}",
                  f"rp{bit} p{bit}_drive p{bit} {DRIVE_RESISTANCE}"]
    last_test = DIVIDER_FIRST_TEST + len(DIVIDER_OFFSETS) - 1
    stop = DIVIDER_SETTLE + (last_test + 2) * 26 / F_TARGET
    lines += [".control", "set noaskquit", f"tran 1p {stop:.4g} 0 2p"]
    for rise in range(1, DIVIDER_TEST_EDGE + 2):
        lines += [f"meas tran div{rise} when v(div)={vdd / 2} rise={rise} td={DIVIDER_SETTLE}",
                  f"echo div{rise} = $&div{rise}"]
    edge = DIVIDER_TEST_EDGE
    lines += [f"meas tran fall when v(div)={vdd / 2} fall=1 td=$&div{edge}",
              f"meas tran clk_before when v(clk)={vdd / 2} rise=1 td=$&div{edge - 1}",
              f"meas tran clk_after when v(clk)={vdd / 2} rise=21 td=$&div{edge - 1}",
              "let clock = (clk_after - clk_before)/20",
              "echo fall = $&fall", "echo clock = $&clock"]
    # the clk rising edges before the tested div edge, for its delay
    lines += ["let last_clk = 0", "let index = 1",
              "while index < 40",
              "  let crossing = 0",
              f"  meas tran crossing when v(clk)={vdd / 2} rise=$&index td=$&div{edge - 1}",
              f"  if crossing < div{edge}",
              "    let last_clk = crossing",
              "  end",
              "  let index = index + 1",
              "end",
              "echo last_clk = $&last_clk",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class DividerFit:
    delay: float            # s from the clk edge that ends a cycle to the div edge
    high_count: int         # clk periods that div stays high
    read_offset: float      # clk periods before the div edge of the last p read
    sample_count: int       # the behavioural divider's read, in periods after its edge
    clock: float = 0.0      # the ring's period with the MMD and obuf on clk


def divider_fit(reference, tested):
    """From the plain cycles' figures and, for each offset in clk periods before
    the tested div edge, the length of that cycle: the MMD's fit. p moves from
    9 to 10 (moduli 25 and 26); the cells read its bits at different edges, so
    a change close to the edge gives 25 or a mixed word (24, 27). The read is
    placed between the last offset not fully taken and the first taken, and
    every offset beyond must be taken too."""
    clock = reference["clock"]
    edge = reference[f"div{DIVIDER_TEST_EDGE}"]
    delay = edge - reference["last_clk"]
    if not (clock > 0 and 0 <= delay < clock * 1.01):
        raise BenchError(f"divider delay {delay * 1e12:.1f} ps against a clk period "
                         f"of {clock * 1e12:.1f} ps")
    outcome = []
    for offset in sorted(tested):
        periods = tested[offset]
        if abs(periods - round(periods)) > 0.25 or not 24 <= round(periods) <= 27:
            raise BenchError(f"p moved {offset} periods before the edge gave a cycle of "
                             f"{periods:.2f} periods")
        outcome.append((offset, round(periods) == 26))
    taken = [offset for offset, seen in outcome if seen]
    missed = [offset for offset, seen in outcome if not seen]
    if not taken or not missed or max(missed) > min(taken):
        raise BenchError(f"no single p read point in {outcome}")
    read_offset = (max(missed) + min(taken)) / 2
    high_count = round((reference["fall"] - edge) / clock)
    sample_count = PRE_RUN_MODULUS - round(read_offset - delay / clock)
    return DividerFit(delay, high_count, read_offset, sample_count, clock)


def tested_cycles(path, tests):
    """{test: (clk periods, time of the change of p, time of the div edge that
    began the cycle)} from the tester's log. Each of `tests` must have exactly
    one change and one end, the change inside its cycle."""
    changes, cycles = {}, {}
    began = None
    with open(path) as log:
        for number, line in enumerate(log, 1):
            fields = line.split()
            try:
                if fields[0] == "C" and len(fields) == 4:
                    time, count, test = int(fields[1]), int(fields[2]), int(fields[3])
                    kept, value = cycles, (count, began, time * FEMTO)
                    began = time * FEMTO
                elif fields[0] == "P" and len(fields) == 3:
                    time, test = int(fields[1]), int(fields[2])
                    kept, value = changes, time * FEMTO
                else:
                    raise ValueError
            except (IndexError, ValueError):
                raise BenchError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
            if test < 0:
                continue
            if test >= tests or test in kept:
                raise BenchError(f"{path}:{number}: test {test} unexpected")
            kept[test] = value
    missing = [test for test in range(tests) if test not in changes or test not in cycles]
    if missing:
        raise BenchError(f"{path}: tests {missing} did not run or did not end")
    outside = [test for test in range(tests) if cycles[test][1] is None
               or not cycles[test][1] < changes[test] < cycles[test][2]]
    if outside:
        raise BenchError(f"{path}: tests {outside} changed p outside their cycle")
    return {test: (cycles[test][0], changes[test], cycles[test][1]) for test in range(tests)}


def fit_divider(corner, tuning, bias_point):
    names = [f"div{rise}" for rise in range(1, DIVIDER_TEST_EDGE + 2)]
    names += ["fall", "clock", "last_clk"]
    vvp = compile_tester(corner)
    text, _, folder = run_at_vntol(
        corner, "divider", lambda _, vntol: divider_deck(corner, tuning, bias_point, vvp, vntol),
        [vvp], TRANSISTOR_VNTOL)
    reference = measures(text, names)
    tested = tested_cycles(folder / "divider.txt", len(DIVIDER_OFFSETS))
    # Each change's offset is read back against the edge that would end its
    # cycle at modulus 25, from the div edge that began it, both in the
    # tester's time: with the MMD's delay near a whole clk period the tester
    # can see div after the next clk rise, which moves its count by one.
    clock = reference["clock"]
    return divider_fit(reference, {(began + PRE_RUN_MODULUS * clock - change) / clock: count
                                   for count, change, began in tested.values()})


# CLOSED-LOOP DECKS
@dataclass
class LockPoint:
    coarse: int
    band: int
    vctrl: float
    kvco: float
    table: list
    pump_code: int
    icp: float
    gain: int
    t0: float
    lsb: float
    divider: DividerFit
    filter_rc: tuple = field(default=())
    line: HeaderLine = None   # the fixed header's gate line at its DC value
    start_vctrl: float = 0.0  # vctrl corrected by the divider run's clk period


def compile_logic(corner, top, lock):
    output = corner.folder / f"{top}.vvp"
    parameters = [f"-P{top}.FRAC={FRAC_WORD}", f"-P{top}.GAIN={lock.gain}"]
    if top == "top_settling":
        delay = max(0.0, lock.divider.delay - LOGIC_DELAY - BRIDGE_EDGE / 2)
        # div stays high for BEHAVIOURAL_HIGH periods, not the MMD's 16: with
        # 16 its fall lands within picoseconds of REF's fall, which launches
        # the code, and d_cosim then lost the div fall (see the note on the
        # lost divider fall). The DTC only needs div low before its next edge.
        parameters += [f"-P{top}.SAMPLE_COUNT={lock.divider.sample_count}",
                       f"-P{top}.HIGH_COUNT={BEHAVIOURAL_HIGH}",
                       f"-P{top}.DELAY_FS={delay * 1e15:.1f}"]
    sources = (ROOT / "rtl" / "sources.f").read_text().split() + TESTBENCH
    command = (["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", top] + parameters
               + ["-o", str(output)]
               + [str(ROOT / file) for file in sources])
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr}")
    return output


def reference_source(vdd, first, stop, leads=()):
    """A lone early reference pulse, a reference edge just before each divider
    edge of the start-up (`leads`), then the reference train from `first`.
    Left low until the train, the PFD and sampler stopped a run on a time
    step too small, so they are woken early; the core is still in reset and
    the pump off, so these pulses are not compared.

    Every divider edge must have its reference edge, or the PFD pairs each
    reference edge with the divider edge before it. With the lone pulse
    alone, a divider edge between it and the train set the DN flop with no
    reference to pair with: DN then stood high for most of a period when the
    pump was enabled, and the +20 ps run's vctrl fell 31 mV."""
    rises = reference_rises(first, stop, leads)
    if any(later - earlier < 2 * REFERENCE_EDGE for earlier, later in zip(rises, rises[1:])):
        raise BenchError(f"reference edges too close or out of order: {rises}")
    points = []
    for index, rise in enumerate(rises):
        width = WAKE_WIDTH if index == 0 else PERIOD / 2
        if index + 1 < len(rises):
            width = min(width, rises[index + 1] - rise - 2 * REFERENCE_EDGE)
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd),
                   (rise + width, vdd), (rise + width + REFERENCE_EDGE, 0.0)]
    return "vref_source ref_source 0 pwl(0 0 " + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"


def reference_rises(first, stop, leads=()):
    rises = [WAKE_REFERENCE] + sorted(leads)
    moment = first
    while moment < stop:
        rises.append(moment)
        moment += PERIOD
    return rises


# At ff the sense amplifier's nodes hold under 1 fC, so the step control lets
# a 2 ps step straddle the sampler's clock or data edge, and Newton then fails
# at every smaller step. A PWL corner every picosecond over the window in which
# both edges arrive after a reference edge forces short steps across them.
SAMPLER_WINDOW = (60e-12, 200e-12)
SAMPLER_BREAK_STEP = 1e-12


def sampler_breakpoints(rises, stop):
    """A source held at 0 V whose PWL corners fall every SAMPLER_BREAK_STEP
    over SAMPLER_WINDOW after each reference rise, up to `stop`."""
    count = round((SAMPLER_WINDOW[1] - SAMPLER_WINDOW[0]) / SAMPLER_BREAK_STEP)
    times = sorted({round((rise + SAMPLER_WINDOW[0] + k * SAMPLER_BREAK_STEP) * 1e15)
                    for rise in rises for k in range(count + 1)})
    times = [t * 1e-15 for t in times if 0 < t * 1e-15 < stop]
    if not times:
        raise BenchError("no sampler breakpoint before the run's stop")
    return "vbreak break 0 pwl(0 0 " + " ".join(f"{t:.15g} 0" for t in times) + ")"


def lead_references(delayed, first, step):
    """Reference edges `step` before each divider edge between the lone pulse
    and the train, as the train stands to its own divider edges."""
    return [edge - step for edge in delayed
            if WAKE_REFERENCE + WAKE_WIDTH + 2 * REFERENCE_EDGE < edge - step < first - PERIOD / 2]


@dataclass
class Timing:
    stop: float
    first_reference: float
    release: float
    pump_on: float
    leads: tuple = ()
    start_point: tuple = ()     # (node, volts) given as .nodeset


def charge_tolerance(corner, settling):
    if settling:
        return SETTLING_CHGTOL
    return None


def loop_deck(corner, run, timing, vctrl, lock, vvp, settling, point_only=False, vntol=None):
    vdd = corner.vdd
    icp_width = bus_width("cp", "icp")
    code_drive = bus("code", 8, "_drive")
    cells = ["pfd", "cp", "lf", "dtc", "sampler"]
    if not settling:
        cells += ["vtoi", "ring", "restore", "mmd", "obuf"]
    lines = [f"closed loop, {run} run"]
    lines += header(corner, cells, None if settling else TRANSISTOR_RELTOL, vntol=vntol,
                    chgtol=charge_tolerance(corner, settling))
    lines += [
        "* REFERENCE AND CONTROLS",
        reference_source(vdd, timing.first_reference, timing.stop, timing.leads),
        f"rref ref_source ref {DRIVE_RESISTANCE}",
        *([sampler_breakpoints(reference_rises(timing.first_reference, timing.stop, timing.leads),
                               timing.stop), f"rbreak break 0 {DRIVE_RESISTANCE}"]
          if not settling and corner.name in SAMPLER_BREAK_CORNERS else []),
        f"cref ref 0 {REFERENCE_WIRE}",
        f"vrst rst_drive 0 pwl(0 {vdd} 50p {vdd} 70p 0 {timing.release:.9g} 0 "
        f"{timing.release + 20e-12:.9g} {vdd})",
        f"rrst rst_drive rst {DRIVE_RESISTANCE}",
        f"vpump cp_en_drive 0 pwl(0 0 {timing.pump_on:.9g} 0 {timing.pump_on + 20e-12:.9g} {vdd})",
        f"rpump cp_en_drive cp_en {DRIVE_RESISTANCE}",
        *[f"rtie_{net} {net} 0 {DRIVE_RESISTANCE}" for net in ("vhold", "hold_hi", "hold_lo")],
    ]
    lines += level_ties("icp", lock.pump_code, icp_width)
    lines += level_ties("trim", TRIM_MID, 6)
    lines += [
        "* ANALOG BLOCKS",
        bias_instance(),
        instance("pfd", "pfd"),
        instance("cp", "cp", ib="ib_cp"),
        instance("lf", "lf"),
        instance("dtc", "dtc", ib="ib_dtc"),
        instance("sampler", "sampler"),
        "* LOGIC",
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE} "
        f"t_fall={BRIDGE_EDGE})",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] "
        f"delay={LOGIC_DELAY}",
    ]
    lines += [f"rcode{bit} code{bit}_drive code{bit} {DRIVE_RESISTANCE}" for bit in range(8)]
    if settling:
        table_v = " ".join(f"{v:.4f}" for v, _ in lock.table)
        table_f = " ".join(f"{f:.6e}" for _, f in lock.table)
        lines += [
            "* BEHAVIOURAL OSCILLATOR AND DIVIDER",
            "venable enable 0 pwl(0 0 100p 0 120p {vdd})",
            f".model oscillator d_osc(cntl_array=[{table_v}] freq_array=[{table_f}] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            "aoscillator vctrl dclk oscillator",
            "ain [ref rst enable divd] [dref drst denable ddivd] bridge_in",
            f"alogic [dref drst dclk denable ddivd] [ddiv {bus('dcode', 8)}] logic",
            f"aout [ddiv {bus('dcode', 8)}] [div_drive {code_drive}] bridge_out",
            f"rdiv div_drive div {DRIVE_RESISTANCE}",
        ]
    else:
        p_drive = bus("p", 4, "_drive")
        lines += [
            "* TRANSISTOR OSCILLATOR, DIVIDER AND OUTPUT",
            *oscillator_instances(corner, lock.band, lock.coarse),
            instance("mmd", "mmd"),
            instance("obuf", "obuf"),
            "cclkp clkp 0 20f", "cclkn clkn 0 20f",
            "ain [ref rst div divd] [dref drst ddiv ddivd] bridge_in",
            f"alogic [dref drst ddiv ddivd] [{bus('dp', 4)} {bus('dcode', 8)}] logic",
            f"aout [{bus('dp', 4)} {bus('dcode', 8)}] [{p_drive} {code_drive}] bridge_out",
            *[f"rp{bit} p{bit}_drive p{bit} {DRIVE_RESISTANCE}" for bit in range(4)],
            RING_KICK,
            DIVIDER_START,
            *line_start(lock.line, bias=not timing.start_point),
        ]
    last_reference = timing.first_reference + PERIOD * math.floor(
        (timing.stop - timing.first_reference) / PERIOD)
    quiet = min(last_reference + PERIOD / 4, timing.stop - 0.1e-9)
    lines += [
        DTC_RESET,
        SAMPLER_LATCH,
        PFD_RESET,
        f".ic v(vctrl)={vctrl:.6f} v(xlf.top)={vctrl:.6f}",
    ]
    lines += nodeset_lines(timing.start_point)
    max_step = SETTLING_MAX_STEP if settling else TRANSISTOR_MAX_STEP
    if point_only:
        step = TRANSISTOR_MAX_STEP
        return "\n".join(lines + [".control", "set noaskquit", "set filetype=ascii",
                                   f"tran 1p {step:.3g} 0 {step:.3g}", "write point.raw all",
                                   "echo RUN COMPLETE", ".endc", ".end"]) + "\n"
    lines += [
        ".save v(vctrl) i(vdd) v(ref) v(divd)" + ("" if settling else " v(clk)"),
        ".control", "set noaskquit", "set wr_singlescale", "set numdgt=12",
        f"tran 1p {timing.stop:.9g} 0 {max_step:.3g}",
        f"meas tran vctrl_start find v(vctrl) at={min(timing.pump_on, timing.stop):.9g}",
        f"meas tran vctrl_end find v(vctrl) at={quiet:.9g}",
        f"meas tran supply avg i(vdd) from={min(timing.pump_on, timing.stop - PERIOD):.9g} "
        f"to={timing.stop:.9g}",
        "echo vctrl_start = $&vctrl_start", "echo vctrl_end = $&vctrl_end",
        "echo supply = $&supply",
    ]
    if not settling:
        periods = VCO_PERIODS if timing.pump_on < timing.stop else PRE_RUN_PERIODS
        begin = timing.pump_on if timing.pump_on < timing.stop else RING_SETTLED
        lines += [f"meas tran vco_first when v(clk)={vdd / 2} rise=1 td={begin:.9g}",
                  f"meas tran vco_last when v(clk)={vdd / 2} rise={periods + 1} td={begin:.9g}",
                  "echo vco_first = $&vco_first", "echo vco_last = $&vco_last"]
    if not settling and timing.pump_on < timing.stop:
        periods = start_periods(timing.pump_on)
        lines += [f"meas tran start_first when v(clk)={vdd / 2} rise=1 td={RING_SETTLED:.9g}",
                  f"meas tran start_last when v(clk)={vdd / 2} rise={periods + 1} "
                  f"td={RING_SETTLED:.9g}",
                  "echo start_first = $&start_first", "echo start_last = $&start_last"]
    lines += ["wrdata edges_analog.txt v(ref) v(divd)",
              "wrdata vctrl.txt v(vctrl)",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def raw_point(path, index=0):
    """Node voltages at one point of an ascii raw file (the last for -1),
    leaving out the supply and the devices' internal nodes."""
    plot = spice.read_raw(path)[0]
    point = tuple((name[2:-1], float(values[index])) for name, values in plot.items()
                  if name.startswith("v(") and "#" not in name and name != "v(vdd)")
    if not point:
        raise BenchError(f"{path}: no node voltage")
    if not all(math.isfinite(volts) for _, volts in point):
        raise BenchError(f"{path}: a node voltage is not a number")
    return point


def first_point(path):
    return raw_point(path, 0)


# START POINT
# Each closed-loop deck solves its own operating point once (point_only), and
# its runs take that point as .nodeset. At ff the point failed straight at the
# lock vctrl, on the pump servo's replica and cascode nodes, as the pump fit's
# did. A deck whose point fails is then given the pump and bias as a sweep of
# a vctrl source up from PUMP_SWEEP_START leaves them, with the pump idle as
# the loop starts it (cp_en low, PFD reset), as .nodeset. At tt that .nodeset
# made the point fail where the plain one converged, so it is the second try.
def pump_start_deck(corner, lock, vctrl):
    width = bus_width("cp", "icp")
    step = (vctrl - PUMP_SWEEP_START) / PUMP_SWEEP_POINTS
    lines = ["pump start: bias and pump swept up to the lock vctrl"] + header(corner, ["cp"])
    lines += [bias_instance(), *bias_loads("cp", "uga"),
              instance("cp", "cp", ib="ib_cp"),
              f"vctrl vctrl 0 {vctrl:.5f}",
              "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              f"rtie_cp_en cp_en 0 {DRIVE_RESISTANCE}",
              *level_ties("icp", lock.pump_code, width),
              ".control", "set noaskquit", "set filetype=ascii",
              f"dc vctrl {PUMP_SWEEP_START} {vctrl + step / 2:.6f} {step:.6f}",
              "write sweep.raw all",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_start(corner, name, lock, vctrl):
    ngspice(corner, name, pump_start_deck(corner, lock, vctrl))
    point = raw_point(corner.folder / name / "sweep.raw", -1)
    kept = tuple((node, volts) for node, volts in point if node.startswith("xcp."))
    if not kept:
        raise BenchError(f"{name}: no pump node in the sweep")
    return kept


def start_point(corner, name, lock, vvp, vctrl, settling):
    timing = Timing(PRE_RUN, FIRST_REFERENCE, 2 * PRE_RUN, 2 * PRE_RUN)
    tries = [(name, None, False)]
    if not settling:
        tries.append((f"{name}_vntol{TRANSISTOR_VNTOL[1]:g}", TRANSISTOR_VNTOL[1], False))
    tries.append((f"{name}_swept", TRANSISTOR_VNTOL[-1] if not settling else None, True))
    for index, (folder, vntol, swept) in enumerate(tries):
        if swept:
            timing.start_point = pump_start(corner, f"{name}_pump", lock, vctrl)
        try:
            ngspice(corner, folder, loop_deck(corner, folder, timing, vctrl, lock, vvp, settling,
                                              point_only=True, vntol=vntol), [vvp])
            return first_point(corner.folder / folder / "point.raw")
        except BenchError as error:
            if index + 1 == len(tries) or not failed_on(corner.folder / folder,
                                                        OPERATING_POINT_FAILED):
                raise
            print(f"{folder}: the operating point failed ({error}); tried again as "
                  f"{tries[index + 1][0]}", flush=True)


def start_periods(pump_on):
    """Whole VCO periods between the ring's settling and the pump turning on."""
    periods = math.floor((pump_on - RING_SETTLED) * F_TARGET) - 1
    if periods < START_PERIODS_MIN:
        raise BenchError(f"only {periods} VCO periods before the pump turns on at "
                         f"{pump_on * 1e9:.3f} ns")
    return periods


def period_error(first, last, periods):
    """Relative error of the mean VCO period between two clk edges against
    1/F_TARGET, positive for a slow oscillator."""
    if not (math.isfinite(first) and math.isfinite(last) and last > first > 0 and periods > 0):
        raise BenchError(f"clk edges {first!r} and {last!r} over {periods!r} periods "
                         "give no period")
    return (last - first) / periods * F_TARGET - 1


def hold_period(name, error, limit=START_ERROR_LIMIT):
    """A paired run must start on its oscillator period within `limit`."""
    if not abs(error) <= limit:
        raise BenchError(f"{name} run: VCO period {error * 100:+.4f} % off 1/"
                         f"{F_TARGET / 1e9:.3f} GHz before its step, against "
                         f"{limit * 100:.2f} %")
    return error


def pre_run_frequency(values, periods):
    """VCO frequency from the first and last of `periods` + 1 clk rising edges."""
    first, last = values["vco_first"], values["vco_last"]
    if not (math.isfinite(first) and math.isfinite(last) and last > first > 0):
        raise BenchError(f"clk edges {first!r} and {last!r} give no frequency")
    if not periods > 0:
        raise BenchError(f"{periods!r} periods give no frequency")
    return periods / (last - first)


def placed_reference(delayed, step):
    """Reference timing that puts the third reference edge `step` before the
    first delayed divider edge late enough to leave two edges before it."""
    for edge in delayed:
        third = edge - step
        first = third - 2 * PERIOD
        if first >= FIRST_REFERENCE:
            return first, third
    raise BenchError("no delayed divider edge late enough in the pre-run")


@dataclass
class Run:
    name: str
    log: edges.EdgeLog
    values: dict
    start: float
    seconds: float
    cycles: float
    start_periods: int = 0    # VCO periods read before the pump turns on


def run_deck(corner, name, timing, vctrl, lock, vvp, settling):
    """A closed-loop run; an all-transistor one whose operating point fails is
    run again at the next vntol."""
    return run_at_vntol(
        corner, name, lambda folder, vntol: loop_deck(corner, folder, timing, vctrl, lock, vvp,
                                                      settling, vntol=vntol),
        [vvp], [None] if settling else TRANSISTOR_VNTOL)


def pre_run(corner, name, vctrl, lock, vvp, settling, point=()):
    timing = Timing(PRE_RUN, FIRST_REFERENCE, 2 * PRE_RUN, 2 * PRE_RUN, start_point=point)
    text, _, folder = run_deck(corner, name, timing, vctrl, lock, vvp, settling)
    names = ["vctrl_start", "vctrl_end", "supply"]
    if not settling:
        names += ["vco_first", "vco_last"]
    _, delayed = analog_edges(folder, corner.vdd)
    return measures(text, names), delayed


def run_stop(third, cycles):
    """End of a run whose step meets the divider edge at `third`: `cycles`
    reference cycles on, and 1 ns for the last divider edge to land."""
    return third + cycles * PERIOD + 1.0e-9


def closed_loop(corner, name, cycles, step, vctrl, lock, vvp, delayed, settling, point=()):
    """The run proper: the core leaves reset so that its first step meets the
    divider edge `step` late, the pump turning on between the two edges
    before it."""
    first, third = placed_reference(delayed, step * 1e-12)
    timing = Timing(run_stop(third, cycles), first, first - 0.4e-9,
                    third - PERIOD + 0.6e-9, tuple(lead_references(delayed, first, step * 1e-12)),
                    point)
    text, seconds, folder = run_deck(corner, name, timing, vctrl, lock, vvp, settling)
    names = ["vctrl_start", "vctrl_end", "supply"]
    if not settling:
        names += ["vco_first", "vco_last", "start_first", "start_last"]
    log = edges.read_edges(folder / "edges.txt")
    log = edges.with_analog_edges(log, *analog_edges(folder, corner.vdd))
    return Run(name, log, measures(text, names), third, seconds, timing.stop / PERIOD,
               start_periods(timing.pump_on) if not settling else 0)


# SETTLING RUN
def settling_run(corner, lock):
    vvp = compile_logic(corner, "top_settling", lock)
    point = start_point(corner, "settling_point", lock, vvp, lock.vctrl, True)
    _, delayed = pre_run(corner, "settling_pre", lock.vctrl, lock, vvp, True, point)
    return closed_loop(corner, "settling", SETTLING_CYCLES, SETTLING_STEP_PS, lock.vctrl, lock,
                       vvp, delayed, True, point)


def model_share(lock, cycles):
    loop = Loop(lock.kvco, lock.icp, *lock.filter_rc, n=RATIO)
    _, share = loop.phase_error_step(duration=(cycles - 1) * PERIOD, points=cycles)
    return list(share)


# TRANSISTOR RUNS
def transistor_runs(corner, lock):
    vvp = compile_logic(corner, "top_transistor", lock)
    vctrl = lock.start_vctrl
    point = start_point(corner, "start_point", lock, vvp, vctrl, False)
    for attempt in range(PRE_RUNS):
        values, delayed = pre_run(corner, f"transistor_pre{attempt}", vctrl, lock, vvp, False,
                                  point)
        frequency = pre_run_frequency(values, PRE_RUN_PERIODS)
        error = frequency / F_TARGET - 1
        print(f"transistor pre-run {attempt}: vctrl {vctrl:.5f} V, "
              f"{frequency / 1e9:.5f} GHz, error {error * 100:+.4f} %", flush=True)
        if abs(error) < START_ERROR_LIMIT:
            break
        vctrl += (F_TARGET - frequency) / lock.kvco
    else:
        raise BenchError(f"the transistor runs cannot start in lock: {error * 100:+.4f} % "
                         f"after {PRE_RUNS} pre-runs")
    with ThreadPoolExecutor(2) as pool:
        late, early = pool.map(
            lambda job: closed_loop(corner, job[0], TRANSISTOR_CYCLES, job[1], vctrl, lock, vvp,
                                    delayed, False, point),
            (("late", TRANSISTOR_STEP_PS), ("early", -TRANSISTOR_STEP_PS)))
    return late, early, error


def judge_transistor_run(run):
    edges.check_reference(run.log, PERIOD, run.start - 2.5 * PERIOD)
    period = (run.values["vco_last"] - run.values["vco_first"]) / VCO_PERIODS
    log = edges.counts_from_period(run.log, period)
    wrong, cycles = edges.count_errors(log, run.start + 0.5 * PERIOD)
    errors = [error * 1e12 for _, error in edges.phase_errors(log, run.start - 0.5 * PERIOD,
                                                                PERIOD)]
    if len(errors) < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"{run.name} run: {len(errors)} phase errors, "
                         f"{TRANSISTOR_CYCLES + 1} expected")
    return errors[:TRANSISTOR_CYCLES + 1], wrong == 0 and cycles >= TRANSISTOR_CYCLES, period


# BENCH
def fit(corner):
    """The corner's lock point. Figures are printed as each part is read."""
    # The divider run is the fits' longest part, so the table leaves it a slot
    # and the DTC fit waits until the table is read. Started at once, the DTC
    # fit held a slot that the range decks and then the divider run waited for.
    pool = ThreadPoolExecutor(3)
    unit_job = pool.submit(pump_pilot, corner)
    tuning, vmid_frequency, supply = choose_tuning(corner)
    print(f"fit: range {tuning.coarse}, band {tuning.band}, {vmid_frequency / 1e9:.4f} GHz at "
          f"vmid", flush=True)
    # The divider run needs only the band, so it runs beside the table, at
    # vmid. Its clk period, against the band search's at vmid, gives the ratio
    # by which the MMD and obuf on clk and the transistor runs' tolerances
    # move the ring, so the transistor runs start from a corrected vctrl.
    line_held = solve_line(corner, "line_held", tuning, supply)
    divider_job = pool.submit(fit_divider, corner, tuning, line_held.bias_point)
    oscillator = fit_table(corner, tuning, vmid_frequency, supply, line_held, WORKERS - 1)
    dtc_job = pool.submit(fit_dtc, corner)
    print(f"fit: vctrl {oscillator.vctrl:.4f} V for {F_TARGET / 1e9:.3f} GHz, K_vco "
          f"{oscillator.kvco / 1e9:.3f} GHz/V; fixed header line {oscillator.line.volts:.5f} V with the "
          f"ring's supply at its average {oscillator.supply:.4f} V "
          f"({(oscillator.line.volts - oscillator.line_held.volts) * 1e3:+.2f} mV from vmid's)", flush=True)
    print(f"range_code = {oscillator.coarse}")
    print(f"band_code = {oscillator.band}")
    print(f"kvco_ghzv = {oscillator.kvco / 1e9:.4f}")
    print(f"line_v = {oscillator.line.volts:.5f}", flush=True)

    filter_rc = filter_values(corner)
    unit = unit_job.result()
    predicted, currents, code = fit_pump(corner, oscillator.vctrl, oscillator.kvco, filter_rc, unit)
    print(f"fit: I_cp unit {unit * 1e6:.3f} uA at vmid, code {predicted} predicted, "
          f"codes {sorted(currents)} read, code {code} chosen ({currents[code] * 1e6:.2f} uA)")
    print(f"icp_code = {code}")
    print(f"icp_ua = {currents[code] * 1e6:.3f}", flush=True)
    t0, lsb, gain = dtc_job.result()
    print(f"fit: DTC t0 {t0 * 1e12:.1f} ps, LSB {lsb * 1e12:.3f} ps, g {gain / 64:.2f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}", flush=True)
    divider = divider_job.result()
    pool.shutdown()
    load_ratio = 1 / divider.clock / vmid_frequency
    start_vctrl = oscillator.vctrl + F_TARGET * (1 / load_ratio - 1) / oscillator.kvco
    print(f"fit: divider delay {divider.delay * 1e12:.1f} ps, high {divider.high_count} periods, "
          f"p read {divider.read_offset:.2f} periods before its edge; at vmid clk runs "
          f"{(load_ratio - 1) * 100:+.3f} % off the oscillator fit there, so the transistor runs "
          f"start at {start_vctrl:.5f} V", flush=True)
    return LockPoint(oscillator.coarse, oscillator.band, oscillator.vctrl, oscillator.kvco,
                     oscillator.table, code, currents[code], gain, t0, lsb, divider, filter_rc,
                     oscillator.line, start_vctrl)


def report_fit(lock):
    loop = Loop(lock.kvco, lock.icp, *lock.filter_rc, n=RATIO)
    print(f"fit: model loop {loop.bandwidth() / 1e6:.2f} MHz, {loop.phase_margin():.1f} deg",
          flush=True)


def child_minutes():
    """User and system CPU minutes of the bench's finished children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    failures = []
    try:
        lock = fit(corner)
        report_fit(lock)
        print(f"fit_minutes = {(time.monotonic() - began) / 60:.1f}", flush=True)

        pool = ThreadPoolExecutor(2)
        reports = {pool.submit(settling_run, corner, lock):
                   lambda result: report_settling(corner, lock, result),
                   pool.submit(transistor_runs, corner, lock):
                   lambda result: report_transistor(corner, *result)}
        pool.shutdown(wait=False)
        # each part reported as it ends; a failure is raised once both are in
        for job in as_completed(reports):
            try:
                reports[job](job.result())
            except (BenchError, edges.EdgeLogError, OSError, ValueError) as error:
                print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
                failures.append(error)
            sys.stdout.flush()
    finally:
        print(f"bench_minutes = {(time.monotonic() - began) / 60:.1f}")
        print(f"core_minutes = {child_minutes():.1f}", flush=True)
    if failures:
        raise failures[0]


def report_settling(corner, lock, settling):
    judged = edges.judge_lock(settling.log, settling.start - 0.5 * PERIOD, PERIOD)
    errors = [e * 1e12 for _, e in edges.phase_errors(settling.log,
                                                       settling.start - 0.5 * PERIOD, PERIOD)]
    if len(errors) < STEP_WINDOW:
        raise BenchError(f"settling run: {len(errors)} phase errors, {STEP_WINDOW} needed")
    step_error, offset = edges.step_error_pct(errors[:STEP_WINDOW], model_share(lock, STEP_WINDOW))
    print("settling run: behavioural oscillator and divider fitted above, every other "
          "analog block on transistors, RTL core in d_cosim")
    print(f"locked = {int(judged.locked)}")
    print(f"step_err_pct = {step_error:.2f}")
    print(f"settle_initial_ps = {judged.initial_ps:.2f}")
    print(f"settle_time_ns = {judged.settle_ns:.1f}")
    print(f"settle_final_mean_ps = {judged.final_mean_ps:.2f}")
    print(f"settle_final_spread_ps = {judged.final_spread_ps:.2f}")
    print(f"settle_drift_ps = {judged.drift_ps:.3f}")
    print(f"settle_count_errors = {judged.count_errors}")
    print(f"settle_static_offset_ps = {offset:.2f}")
    print(f"seconds_per_cycle_settling = {settling.seconds / settling.cycles:.2f}")


def report_transistor(corner, late, early, start_error):
    held = {}
    for run in (late, early):
        error = period_error(run.values["start_first"], run.values["start_last"],
                             run.start_periods)
        print(f"{run.name}_period_err_pct = {error * 100:.4f}", flush=True)
        held[run.name] = error
    late_errors, late_counts, late_period = judge_transistor_run(late)
    early_errors, early_counts, early_period = judge_transistor_run(early)
    sign = edges.correction_sign(late_errors, early_errors, late.values["vctrl_end"],
                                 early.values["vctrl_end"])
    power = -(late.values["supply"] + early.values["supply"]) / 2 * corner.vdd
    print("transistor runs: every analog block on transistors, RTL core in d_cosim, "
          f"{TRANSISTOR_CYCLES} cycles from +{TRANSISTOR_STEP_PS:g} and "
          f"-{TRANSISTOR_STEP_PS:g} ps, VCO periods of {late_period * 1e12:.3f} and "
          f"{early_period * 1e12:.3f} ps over the runs")
    print(f"count_ok = {int(late_counts and early_counts)}")
    print(f"sign_ok = {sign}")
    print(f"start_error_pct = {start_error * 100:.4f}")
    # The logic runs SSC from the core's release; within the ten cycles it is
    # still forming its step, so the word stays at the triangle's top.
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"pair_initial_ps = {late_errors[0] - early_errors[0]:.2f}")
    print(f"pair_final_ps = {late_errors[-1] - early_errors[-1]:.2f}")
    print(f"pair_vctrl_uv = {(late.values['vctrl_end'] - early.values['vctrl_end']) * 1e6:.2f}")
    print(f"seconds_per_cycle_late = {late.seconds / late.cycles:.2f}")
    print(f"seconds_per_cycle_early = {early.seconds / early.cycles:.2f}", flush=True)
    # A run that did not hold its own period before its step fails the bench,
    # once its figures are out.
    for name, error in held.items():
        hold_period(name, error)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.EdgeLogError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
