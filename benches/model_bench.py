import importlib.util
import json
import math
import re
import multiprocessing
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dtc_seeds  # noqa: E402
import duty  # noqa: E402
import spice  # noqa: E402
from model import calibration  # noqa: E402
from model import noise as phase_noise  # noqa: E402
from model.loop import margin_differences  # noqa: E402
from model.measures import MeasureError, divd_input_copy, worst_low, worst_of_seeds  # noqa: E402
from model.measures import filter_values as measures_filter  # noqa: E402
from model.plant import (BANDS, DTC_CODES, HOLD_STEP_DIVISOR, ICP_CODES, RANGES, TRIM_CENTRE,  # noqa: E402
                         PlantParams)
from model.sampled import (F_CENTRE, SPUR_FRACTION, ideal_gain, linear_loop, lock_vctrl,  # noqa: E402
                           spur_run)
from spice import BenchError, Corner, figures  # noqa: E402

WORKERS = 2
F_SPUR_OUT = 312.5e6 * (25 + SPUR_FRACTION)
TEMPERATURE_ENDS = (-40.0, 125.0)
SEEDS = range(1, 9)            # pump mismatch
SPUR_SEEDS = tuple(range(1, 9))  # noise draws of the spur run
SEED_SIGMA = 0.01             # V of threshold a device
SEED_CODE = 32                # pump code of the mismatch seeds
WINDOW_MARGIN = 0.2           # tuning window, V from each rail
# Offset search, each side of REF, and its tries: 0.06 ps at the end of
# either. The wide search runs only when the narrow one ends at its edge.
SAMPLER_SEARCHES = ((7.5e-12, 8), (30e-12, 10))
PFD_LEADS = (-2e-12, 2e-12)
CP_POINTS = 7                 # pump grid over vctrl, 0.1 V from each rail; odd, so vmid is on it
DTC_STEP_LIMIT = 1e-12
DTC_MARGIN = 50e-12           # run past the last code's edge
TRIM_STEP_LIMIT = 0.5e-12

# The loop runs with fast low, where the bias outputs sit behind their filter
# resistors and carry the gate leakage's drop, so every deck with the bias in
# it runs that way too. The operating point starts the lines at their leaked
# DC value.
LOOP_STATE = "vfast fast 0 0"

# START STATES
# One ring node low and the next high, or the ring can sit at its balanced
# point. The DTC's run latch and the sampler's latch start reset.
RING_KICK = ".ic v(xring.node1)=0 v(xring.node2)={vdd}"
DTC_RESET = ".ic v(xdtc.run)=0 v(xdtc.sense)=0 v(divd)=0"


# NGSPICE
DECK_LOG = []


def timed(run):
    """spice.run with each deck's wall seconds kept for decks.log; the noise
    bench calls the same module, so its decks are counted too."""
    def wrapper(folder, deck, *args, **kwargs):
        with HEAVY:
            began = time.monotonic()
            try:
                return run(folder, deck, *args, **kwargs)
            finally:
                DECK_LOG.append((str(folder), time.monotonic() - began))
    return wrapper


spice.run = timed(spice.run)


def write_deck_log(corner):
    rows = sorted(DECK_LOG, key=lambda row: -row[1])
    text = "".join(f"{seconds:8.1f} s  {Path(folder).relative_to(corner.folder) if Path(folder).is_relative_to(corner.folder) else folder}\n"
                   for folder, seconds in rows)
    (corner.folder / "decks.log").write_text(text)


def ngspice(corner, name, deck, names, may_fail=()):
    """One deck in its own folder, one thread. Returns the figures asked for."""
    folder = corner.folder / name
    return figures(spice.run(folder, deck, may_fail=may_fail), names, folder / "run.log")


def parallel(jobs):
    """Runs (function, args) pairs, at most WORKERS at once, in order of the list."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


def head(corner, title, temp=None, parents=(), ramp=None, rshunt=1e12):
    lines = [title, f".include {corner.header}"]
    if temp is not None and temp != corner.temp:
        # A later .temp replaces the header's.
        lines.append(f".temp {temp:g}")
    lines.append(f".include {corner.netlist}")
    lines += [f".include {ROOT / 'blocks' / parent}" for parent in parents]
    supply = f"pwl(0 0 {ramp:g} {{vdd}})" if ramp else "{vdd}"
    lines += [f"vsupply vdd 0 {supply}", f".options method=trap rshunt={rshunt:g}"]
    return lines


def bit_levels(corner, prefix, value, width):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {corner.vdd * ((value >> bit) & 1)}"
            for bit in reversed(range(width))]


def alter_bits(corner, prefix, value, width):
    return [f"alter v{prefix}{bit} dc={corner.vdd * ((value >> bit) & 1)}"
            for bit in reversed(range(width))]


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


# Bias currents that a deck does not use end in diodes, as in their own block.
# ib_vtoi is the fixed header's gate line, and is left to its capacitors.
def bias_loads(*unused):
    return [f"Nload_{name} {name} {name} 0 0 nmos_lvt nfin=1 l=42n" for name in unused]


# OSCILLATOR
def run_order(points):
    """Order in which a deck runs its (range, band, vctrl) points, slowest
    first by design (a higher range, a lower band and a higher vctrl run
    faster), and for each point the last one before it that runs no faster,
    or None."""
    order = sorted(range(len(points)), key=lambda k: (points[k][0], -points[k][1], points[k][2]))
    slower = []
    for position, k in enumerate(order):
        r, b, v = points[k]
        earlier = [j for j in order[:position] if points[j][0] <= r and points[j][1] >= b and points[j][2] <= v]
        slower.append(earlier[-1] if earlier else None)
    return order, slower


def vco_deck(corner, points, temp=None, first_stop=4e-9):
    lines = head(corner, "model: oscillator frequency over range, band and vctrl", temp)
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        LOOP_STATE,
        "xvtoi vctrl ib_vtoi ihdr_fixed ihdr_tune vdd 0 vtoi",
        f"xring ihdr_fixed ihdr_tune {bus('band', 4)} {bus('range', 2)} osc vdd 0 ring",
        "xrestore osc clk vdd 0 restore",
        "cload clk 0 4f",
        f"vctrl vctrl 0 {corner.vmid}",
        RING_KICK,
    ]
    lines += bias_loads("ib_cp", "ib_uga", "ib_dtc")
    lines += bit_levels(corner, "band", 0, 4) + bit_levels(corner, "range", 0, 2)
    lines += [".control", "set noaskquit", f"let lasts = vector({len(points)})"]
    # A point's run ends a tenth and 0.1 ns past the twelfth rise of a point
    # that runs no faster; a run too short for it is repeated 2.5 times longer.
    order, slower = run_order(points)
    for index, reference in zip(order, slower):
        range_code, band, vctrl = points[index]
        lines += alter_bits(corner, "band", band, 4) + alter_bits(corner, "range", range_code, 2)
        lines += [
            f"alter vctrl dc={vctrl:.6f}",
            "let first = -1",
            "let last = -1",
            f"let stop = {first_stop:g}",
        ]
        if reference is not None:
            lines += [f"if lasts[{reference}] > 0",
                      f"  let stop = 1.1*lasts[{reference}] + 0.1n",
                      "end"]
        lines += [
            "while stop < 20n and last < 0",
            "  tran 2p $&stop",
            f"  meas tran first when v(clk)={corner.vmid} rise=4",
            f"  meas tran last when v(clk)={corner.vmid} rise=12",
            "  let const.first = first",
            "  let const.last = last",
            "  destroy all",
            "  let stop = 2.5*stop",
            "end",
            f"let lasts[{index}] = last",
            "if first > 0 and last > first",
            "  let frequency = 8/(last - first)",
            f"  echo f{index} = $&frequency",
            "end",
        ]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_vco(corner, name, points, temp=None, first_stop=4e-9):
    names = [f"f{index}" for index in range(len(points))]
    # Each point's run is lengthened until the twelfth rise comes, so its
    # first and last measures can fail on the way.
    values = ngspice(corner, name, vco_deck(corner, points, temp, first_stop), names, may_fail=("first", "last"))
    return [values[n] for n in names]


def split(items, parts):
    return [items[k::parts] for k in range(parts)]


CENTRE_BANDS = (0, 7, 15)          # band 7 is where the logic's search compares the ranges
SEARCH_BAND = 7


def fit_bands(bands, measured):
    """Frequency of every band at vmid from a few measured ones, measured[r]
    in the order of `bands`. The bank adds capacitance in equal steps, so
    1/f^2 is fitted as a line in the band code."""
    codes = np.asarray(bands, dtype=float)
    table = np.zeros((RANGES, BANDS))
    for r in range(RANGES):
        slope, offset = np.polyfit(codes, 1 / np.asarray(measured[r], dtype=float) ** 2, 1)
        fitted = offset + slope * np.arange(BANDS)
        if np.any(fitted <= 0) or slope <= 0:
            raise BenchError(f"range {r}: band frequencies do not follow a capacitor bank")
        table[r] = 1 / np.sqrt(fitted)
    return table


def vco_grid(corner):
    vmid = corner.vmid
    hold_step = corner.vdd / HOLD_STEP_DIVISOR
    return np.array([0.1, WINDOW_MARGIN, vmid - hold_step, vmid,
                     vmid + hold_step, corner.vdd - WINDOW_MARGIN, corner.vdd - 0.1])


def nearest(centre, target=F_CENTRE):
    """Range and band that the logic's search picks at vmid: the range whose
    middle band is nearest the target, then the nearest band in it."""
    r = min(range(RANGES), key=lambda k: abs(centre[k, SEARCH_BAND] - target))
    return r, min(range(BANDS), key=lambda b: abs(centre[r, b] - target))


def vco_table(grid, centre, curves):
    """Measured curves where there are any, elsewhere the nearest measured
    curve's shape scaled to the band's fitted centre."""
    table = np.zeros((RANGES, BANDS, len(grid)))
    middle = len(grid) // 2
    for r in range(RANGES):
        for b in range(BANDS):
            if (r, b) in curves:
                table[r, b] = curves[(r, b)]
            else:
                shape = curves[min(curves, key=lambda rb: (rb[0] != r, abs(rb[1] - b)))]
                table[r, b] = shape / shape[middle] * centre[r, b]
    return table


def check_curve(rb, temp, curve):
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"range {rb[0]} band {rb[1]} at {temp:g} C: frequency does not rise "
                         f"with vctrl: {np.round(np.asarray(curve) / 1e9, 4).tolist()} GHz")


# CHARGE PUMP
def cp_devices():
    """Paths of every transistor under the pump, for the mismatch seeds."""
    text = (ROOT / "blocks" / "cp.sp").read_text() + "\n" + (ROOT / "blocks" / "uga.sp").read_text()
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "NnXx":
            if words[0][0] in "Nn":
                subckts[current].append((words[0].lower(), None))
            else:
                model = next(w for w in reversed(words) if "=" not in w)
                subckts[current].append((words[0].lower(), model.lower()))

    def walk(name, prefix):
        paths = []
        for instance, model in subckts.get(name, []):
            if model is None:
                paths.append(f"n.{prefix}.{instance}")
            elif model in subckts:
                paths += walk(model, f"{prefix}.{instance}")
        return paths

    if "cp" not in subckts:
        raise BenchError("blocks/cp.sp holds no subckt cp")
    return walk("cp", "xcp")


def cp_deck(corner, codes, grid, temp=None, seeds=()):
    # With every unit off (code 0) the operating point at ff -40 C fails with
    # 1 TOhm of shunt, so this deck gives each node 10 GOhm, 70 pA at most.
    lines = head(corner, "model: pump current over code and vctrl", temp, parents=("cp.sp",), rshunt=1e10)
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        LOOP_STATE,
        f"xcp up upb dn dnb {bus('icp', 6)} cp_en ib_cp ib_uga vctrl vdd 0 cp",
        f"vctrl vctrl 0 {corner.vmid}",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "vcp_en cp_en 0 {vdd}",
    ]
    lines += bias_loads("ib_dtc") + bit_levels(corner, "icp", 0, 6)
    lines += [".control", "set noaskquit"]
    step = grid[1] - grid[0]
    up = ["alter vup dc={vdd}", "alter vupb dc=0", "alter vdn dc=0", "alter vdnb dc={vdd}"]
    down = ["alter vup dc=0", "alter vupb dc={vdd}", "alter vdn dc={vdd}", "alter vdnb dc=0"]
    idle = ["alter vup dc=0", "alter vupb dc={vdd}", "alter vdn dc=0", "alter vdnb dc={vdd}"]

    def levels(commands):
        return [c.replace("{vdd}", f"{corner.vdd}") for c in commands]

    for code in codes:
        lines += alter_bits(corner, "icp", code, 6)
        for name, sense, setting in (("up", "", up), ("dn", "-", down)):
            lines += levels(setting)
            lines += [f"dc vctrl {grid[0]:.6f} {grid[-1] + step / 2:.6f} {step:.6f}",
                      f"let current = {sense}i(vctrl)"]
            for j in range(len(grid)):
                lines += [f"let value = current[{j}]", f"echo i{name}_{code}_{j} = $&value"]
            lines += ["destroy all"]

    # Current into vctrl with the pump enabled and idle, the lock point's leakage.
    lines += levels(idle) + [f"alter vctrl dc={corner.vmid}", "op", "let leak = -i(vctrl)",
                             "echo leak = $&leak", "destroy all"]

    devices = cp_devices()
    for seed in seeds:
        rng = np.random.default_rng(1000 + seed)
        shifts = rng.normal(0, SEED_SIGMA, len(devices))
        lines += alter_bits(corner, "icp", SEED_CODE, 6)
        lines += [f"alter {path} delvtrand = {shift:.6f}" for path, shift in zip(devices, shifts)]
        for name, sense, setting in (("up", "", up), ("dn", "-", down)):
            lines += levels(setting) + ["op", f"let current = {sense}i(vctrl)",
                                        f"echo seed_{name}_{seed} = $&current", "destroy all"]
        lines += [f"alter {path} delvtrand = 0" for path in devices]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_cp(corner, name, codes, grid, temp=None, seeds=()):
    names = [f"i{kind}_{code}_{j}" for code in codes for kind in ("up", "dn") for j in range(len(grid))]
    names += ["leak"] + [f"seed_{kind}_{seed}" for seed in seeds for kind in ("up", "dn")]
    return ngspice(corner, name, cp_deck(corner, codes, grid, temp, seeds), names)


LEAKAGE = 50e-9               # a pump current this small is leakage, its sign meaningless


def cp_tables(values, codes, grid):
    """UP and DN currents, each positive in its own direction. Leakage-sized
    currents (code 0 has no unit on) are taken as zero."""
    up = np.array([[values[f"iup_{c}_{j}"] for j in range(len(grid))] for c in codes])
    dn = np.array([[values[f"idn_{c}_{j}"] for j in range(len(grid))] for c in codes])
    if np.any(up < -LEAKAGE) or np.any(dn < -LEAKAGE):
        raise BenchError("a pump current flows the wrong way over the grid")
    return np.clip(up, 0, None), np.clip(dn, 0, None)


def cp_seed_ratio(values, up, dn, grid):
    """The worst seed's DN/UP at vmid over the nominal one (S2 of the review)."""
    middle = len(grid) // 2
    nominal = dn[SEED_CODE, middle] / up[SEED_CODE, middle]
    ratios = [values[f"seed_dn_{s}"] / values[f"seed_up_{s}"] for s in SEEDS]
    if min(ratios) <= 0:
        raise BenchError("a mismatch seed gives no current")
    worst = max(ratios, key=lambda ratio: abs(math.log(ratio)))
    return worst / nominal, (worst - 1) * 100, (nominal - 1) * 100


# FILTER
def filter_values(corner):
    """R1, C1 and C2 of the filter as netlisted here, times the corner's scales."""
    try:
        return measures_filter(corner.netlist.read_text(), corner.rscale, corner.cscale)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# DTC
def divd_loads(corner):
    """divd into copies of the sampler's divd delay line and the PFD's divd
    inverters, as the loop loads it. The copies leave out REF's side of the
    sampler and the PFD's flip-flops, which divd never sees and which cost
    most of the time of a step."""
    try:
        text = corner.netlist.read_text()
        copies = divd_input_copy(text, "sampler") + divd_input_copy(text, "pfd")
    except (MeasureError, OSError) as error:
        raise BenchError(f"divd loads: {error}") from None
    return ["xsampler_input divd vdd 0 sampler_input", "xpfd_input divd vdd 0 pfd_input"] + copies


def dtc_circuit(corner):
    lines = head(corner, "model: DTC delay of each code")
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        LOOP_STATE,
        f"xdtc div {bus('code', 8)} ib_dtc divd vdd 0 dtc",
        "vdivsrc divsrc 0 pulse({vdd} 0 50p 20p 20p 1.5n 3.2n)",
        "Ndivp div divsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Ndivn div divsrc 0 0 nmos_lvt nfin=4 l=21n",
        DTC_RESET,
    ]
    return lines + divd_loads(corner) + bias_loads("ib_cp", "ib_uga") + bit_levels(corner, "code", 0, 8)


def bias_nodes(text):
    """Nodes inside the bias block, as xbias.NAME, from netlist text."""
    body = re.search(r"^\.subckt\s+bias\s+([^\n]*)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError("the netlist holds no subckt bias")
    ports = {word.lower() for word in body.group(1).split() if "=" not in word}
    nodes = set()
    for line in body.group(2).splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        nets = words[1:5] if kind == "n" else words[1:3] if kind in "rcvil" else words[1:-1] if kind == "x" else []
        nodes.update(net.lower() for net in nets)
    inside = sorted(f"xbias.{node}" for node in nodes - ports - {"0", "gnd"})
    if not inside:
        raise BenchError("the bias block has no inner node")
    return inside


def bias_start(corner, name):
    """An .ic line of the bias block's nodes, read at the start of a 2 ps
    transient of the DTC deck at code 0 (op leaves the run latch's .ic out
    and fails there too). The code moves none of these nodes."""
    try:
        nodes = bias_nodes(corner.netlist.read_text()) + ["ib_cp", "ib_vtoi", "ib_uga", "ib_dtc", "vmid"]
    except OSError as error:
        raise BenchError(f"bias nodes: {error}") from None
    deck = dtc_circuit(corner) + [".control", "set noaskquit", "tran 1p 2p"]
    for index, node in enumerate(nodes):
        deck += [f"let level = v({node})[0]", f"echo node{index} = $&level"]
    deck += ["echo RUN COMPLETE", ".endc", ".end"]
    values = ngspice(corner, f"{name}_bias", "\n".join(deck) + "\n", [f"node{k}" for k in range(len(nodes))])
    return ".ic " + " ".join(f"v({node})={values[f'node{k}']:.9g}" for k, node in enumerate(nodes))


def dtc_deck(corner, codes, start=None):
    lines = dtc_circuit(corner) + ([start] if start else [])
    # Codes run in rising order, so each run stops DTC_MARGIN after the last
    # code's edge; a run that ends before its edge is run again twice as long.
    lines += [".control", "set noaskquit", "let stop = 1.5n"]
    for code in codes:
        lines += alter_bits(corner, "code", code, 8)
        lines += [
            "let start = -1",
            "let fire = -1",
            "while fire < 0 and stop < 6n",
            f"  tran {DTC_STEP_LIMIT:g} $&stop",
            f"  meas tran start when v(div)={corner.vmid} rise=1",
            f"  meas tran fire when v(divd)={corner.vmid} rise=1",
            "  let const.start = start",
            "  let const.fire = fire",
            "  destroy all",
            "  if fire < 0",
            "    let stop = 2*stop",
            "  end",
            "end",
            "if start > 0 and fire > start",
            "  let delay = fire - start",
            f"  echo d{code} = $&delay",
            f"  let stop = fire + {DTC_MARGIN:g}",
            "end",
        ]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_FAILED = "transient op failed"
DELAY = re.compile(rf"^d(\d+) = ({spice.NUMBER})$")


def run_dtc(corner, name, codes):
    """Delays of the codes. With divd's loads at ff -40 C the transient
    operating point of one code or another fails at the bias block from the
    solver's own start (a different code from run to run, and a different
    one again with a nodeset or an .ic of the bias). Codes whose operating
    point failed, and only those, are run again from the bias block's
    nodes held by .ic and then guided by .nodeset; any other failure, or a
    code that fails every start, fails the bench."""
    values, missing, starts = {}, list(codes), [None, "ic", "nodeset"]
    for attempt, start in enumerate(starts):
        folder_name = name if attempt == 0 else f"{name}_{start}"
        line = None
        if start is not None:
            line = bias_start(corner, folder_name)
            line = line if start == "ic" else line.replace(".ic ", ".nodeset ", 1)
        try:
            found = ngspice(corner, folder_name, dtc_deck(corner, missing, line), [f"d{c}" for c in missing],
                            may_fail=("fire",))
            values.update({c: found[f"d{c}"] for c in missing})
            return values
        except BenchError:
            folder = corner.folder / folder_name
            errors = (folder / "run.err").read_text(errors="replace").lower()
            if OP_FAILED not in errors or attempt == len(starts) - 1:
                raise
            printed = {int(match.group(1)): float(match.group(2))
                       for match in map(DELAY.match, (folder / "run.log").read_text(errors="replace").splitlines())
                       if match}
            values.update({c: printed[c] for c in missing if c in printed})
            missing = [c for c in missing if c not in printed]
            print(f"# {folder_name}: the operating point of DTC code(s) {', '.join(map(str, missing))} failed; "
                  f"run again from the bias block's nodes ({starts[attempt + 1]})", flush=True)
    raise BenchError(f"DTC codes {missing} measured from no start")


# DTC MISMATCH SEEDS
# Every device of the DTC carries its own threshold draw, the bias block
# nominal. One run a seed, from the reset state: with div low the code steps
# through each count of the upper bits' segments and each lower bit alone,
# the DAC's reset level read at the end of each hold, then ends at code 255
# and div releases the ramp, which passes every lower code's level on its way
# down. Operating points of each code stopped on the bias block at tt for two
# seeds of eight, where the run's one operating point from the reset state
# did not. divd drives 3 fF in place of the sampler and the PFD; the load
# moves every code's delay alike, and the nominal's measured table puts it
# back (dtc_seeds.seed_table).
DTC_SEED_HOLD = 1.0e-9        # the code's own settling is within 0.8 ns
DTC_SEED_RELEASE = len(dtc_seeds.OP_CODES) * DTC_SEED_HOLD
DTC_SEED_EDGE = 20e-12
DTC_SEED_RAMP = 1.3e-9        # code 255 fires by 1.0 ns at ss -40 C
DTC_SEED_LOAD = 3e-15


def dtc_seed_deck(corner, seed_file=None, cell="dtc"):
    codes = dtc_seeds.OP_CODES
    release = DTC_SEED_RELEASE
    stop = release + DTC_SEED_RAMP
    lines = head(corner, "model: DTC start levels and one ramp on a mismatch seed")
    lines += [f".include {seed_file}"] if seed_file else []
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        LOOP_STATE,
        f"xdtc div {bus('code', 8)} ib_dtc divd vdd 0 {cell}",
        f"vdivsrc divsrc 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + DTC_SEED_EDGE:g} 0)",
        "Ndivp div divsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Ndivn div divsrc 0 0 nmos_lvt nfin=4 l=21n",
        f"cdivd divd 0 {DTC_SEED_LOAD:g}",
        DTC_RESET,
        ".options noopiter vntol=1e-5",
    ]
    for bit in reversed(range(8)):
        points, level = [(0.0, 0.0)], 0.0
        for index, code in enumerate(codes):
            new_level = corner.vdd * ((code >> bit) & 1)
            if new_level != level:
                edge = index * DTC_SEED_HOLD
                points += [(edge, level), (edge + DTC_SEED_EDGE, new_level)]
                level = new_level
        wave = " ".join(f"{time:.6g} {value:g}" for time, value in points)
        lines.append(f"vcode{bit} code{bit} 0 pwl({wave})")
    lines += bias_loads("ib_cp", "ib_uga")
    lines += [".control", "set noaskquit", "save v(div) v(xdtc.ramp) v(divd) v(xdtc.start)",
              f"tran {DTC_STEP_LIMIT:g} {stop:g} 0 {DTC_STEP_LIMIT:g}"]
    for index, code in enumerate(codes):
        lines.append(f"meas tran s{code} find v(xdtc.start) at={(index + 1) * DTC_SEED_HOLD - DTC_SEED_EDGE:g}")
    lines += ["wrdata ramp.txt v(div) v(xdtc.ramp) v(divd)", "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_dtc_seed(corner, seed):
    """Levels and delays of every code on one seed (0: the nominal)."""
    name = "dtc_nominal" if seed == 0 else f"dtc_seed{seed}"
    seed_file, cell = None, "dtc"
    if seed:
        text, cell = dtc_seeds.seed_netlist(duty.read_subcircuits(corner.netlist), seed)
        seed_file = corner.folder / f"{name}.sp"
        seed_file.write_text(text)
    values = ngspice(corner, name, dtc_seed_deck(corner, seed_file, cell),
                     [f"s{code}" for code in dtc_seeds.OP_CODES])
    levels, superposition = dtc_seeds.start_levels({code: values[f"s{code}"] for code in dtc_seeds.OP_CODES})
    time_axis, waves = spice.waveforms(corner.folder / name / "ramp.txt", ["div", "ramp", "divd"])
    after = time_axis >= DTC_SEED_RELEASE - DTC_SEED_HOLD / 2
    leads, delay = dtc_seeds.ramp_leads(time_axis[after], waves["div"][after], waves["ramp"][after],
                                        waves["divd"][after], corner.vmid, levels)
    return {"levels": levels, "delays": dtc_seeds.code_delays(levels, leads, delay),
            "superposition_v": superposition}


def dtc_seed_tables(measured, runs):
    """Each seed's 256 delays on the nominal's measured ones, and how far the
    method reads the nominal's own codes measured one by one."""
    top = measured_top(measured)
    nominal = runs[0]["delays"]
    departure = dtc_seeds.method_departure({code: measured[code] for code in range(top + 1)}, nominal)
    superposition = max(abs(run["superposition_v"]) for run in runs.values())
    report({"dtc_seeds_method_ps": departure * 1e12, "dtc_seeds_superposition_mv": superposition * 1e3})
    print(f"# DTC seeds: the method's departure from the nominal's codes 0 to {top} once a line is taken out, "
          "and code 255's level against its bits' sum, worst run", flush=True)
    return {seed: dtc_seeds.seed_table(measured, nominal, runs[seed]["delays"]) for seed in dtc_seeds.SEEDS}


def dtc_seed_cases(params, tables):
    """The plant with each seed's delays, run on the noise draw of the same number."""
    return {seed: (replace(params, dtc_t0=float(table[0]), dtc_delay=table - table[0]), seed)
            for seed, table in tables.items()}


def dtc_seed_figures(results, tables, figures):
    spurs = {seed: results[seed]["spur_dbc"] for seed in dtc_seeds.SEEDS}
    for seed in dtc_seeds.SEEDS:
        table = tables[seed]
        print(f"# DTC seed {seed}: spur {spurs[seed]:.2f} dBc, gain after LMS {results[seed]['gain_final']:.2f} "
              f"codes a period, steps 63 to 64 and 127 to 128 {dtc_seeds.step_lsb(table, 64):.2f} and "
              f"{dtc_seeds.step_lsb(table, 128):.2f} LSB, span {(table[-1] - table[0]) * 1e12:.1f} ps", flush=True)
    figures["dtc_seeds_spur_dbc"], figures["dtc_seeds_spur_seed"] = dtc_seeds.worst_seed(spurs)
    gains = [results[seed]["gain_final"] for seed in dtc_seeds.SEEDS]
    figures["dtc_seeds_gain_min"], figures["dtc_seeds_gain_max"] = min(gains), max(gains)
    figures["dtc_seeds_code_max"] = max(results[seed]["code_max"] for seed in dtc_seeds.SEEDS)
    report(figures, ["dtc_seeds_spur_dbc", "dtc_seeds_spur_seed", "dtc_seeds_gain_min", "dtc_seeds_gain_max",
                     "dtc_seeds_code_max"])


DTC_COARSE = 8               # every eighth code first
DTC_SPARE = 4                # then every code up to the larger gain and this many more


def dtc_fine_codes(coarse, frequency, start_gain=0.0):
    """Codes the model reads, to be measured one by one. The locked loop's
    code is floor(g r + d), r and d under 1, with the gain g between LMS's
    start and the code whose delay is one VCO period at `frequency`, so it
    never passes g. Every code up to the larger of the two and DTC_SPARE
    more, for the coarse codes' estimate of the period's code. All codes if
    the span is short of a period."""
    codes = np.array(sorted(coarse))
    delays = np.array([coarse[c] for c in codes]) - coarse[codes[0]]
    period = 1 / frequency
    if delays[-1] <= period:
        return list(range(DTC_CODES))
    reached = float(np.interp(period, delays, codes))
    top = max(reached, start_gain) + DTC_SPARE
    return list(range(min(DTC_CODES, int(math.ceil(top)) + 1)))


def measured_top(measured):
    """The last code of the run of codes measured one by one from code 0."""
    top = 0
    while top + 1 in measured:
        top += 1
    return top


def read_past_measured(highest, measured):
    """Fails when the spur runs read a DTC code above the codes measured one
    by one, where the table is only interpolated."""
    top = measured_top(measured)
    if highest > top:
        raise BenchError(f"the spur runs read DTC code {highest}, above code {top}, the last "
                         "of the codes measured one by one")
    return top


def dtc_table(measured):
    """Delays of all codes: measured ones as they are, the rest linear between
    measured neighbours."""
    codes = np.array(sorted(measured))
    if codes[0] != 0 or codes[-1] != DTC_CODES - 1:
        raise BenchError("the DTC's end codes must be measured")
    return np.interp(np.arange(DTC_CODES), codes, [measured[c] for c in codes])


# SAMPLER
def sampler_deck(corner, trim):
    """Bisection on divd's lateness against REF, from a real edge through an
    inverter each. A first REF edge with divd 200 ps early sets the latch to
    0, and the sign of the second edge is read 1 ns after it."""
    vdd = corner.vdd
    second = 1e-9 + 3.2e-9
    lines = head(corner, "model: sampler offset")
    lines += [
        f"xsampler ref divd {bus('trim', 6)} sign vdd 0 sampler",
        "Nsignp signload sign vdd vdd pmos_lvt nfin=1 l=21n",
        "Nsignn signload sign 0 0 nmos_lvt nfin=1 l=21n",
        f"vrefsrc refsrc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2.6n 0 2.62n {vdd} 4.2n {vdd} 4.22n 0)",
        f"vdivdsrc divdsrc 0 pwl(0 {vdd} 0.8n {vdd} 0.82n 0 2.2n 0 2.22n {vdd} 4.2n {vdd} 4.22n 0)",
        "Nrefp ref refsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Nrefn ref refsrc 0 0 nmos_lvt nfin=4 l=21n",
        "Ndivdp divd divdsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Ndivdn divd divdsrc 0 0 nmos_lvt nfin=4 l=21n",
        ".ic v(xsampler.q)=0 v(xsampler.qb)={vdd}",
    ]
    lines += bit_levels(corner, "trim", trim, 6)
    lines += [".control", "set noaskquit",
              "let edges = vector(14)",
              f"let edges[0] = 0", f"let edges[1] = {vdd}", "let edges[2] = 0.8n", f"let edges[3] = {vdd}",
              "let edges[4] = 0.82n", "let edges[5] = 0", "let edges[6] = 2.2n", "let edges[7] = 0",
              "let edges[8] = 2.22n", f"let edges[9] = {vdd}", f"let edges[11] = {vdd}", "let edges[13] = 0",
              "let found = 0"]
    for span, limit in SAMPLER_SEARCHES:
        lines += ["if found = 0",
                  f"let low = {-span}", f"let high = {span}",
                  "let flips = 0", "let tries = 0", "let cleared = 1",
                  f"while tries < {limit}",
                  "  let late = (low + high)/2",
                  f"  let edges[10] = {second:.6e} + late",
                  f"  let edges[12] = {second + 20e-12:.6e} + late",
                  "  alter @vdivdsrc[pwl] = edges",
                  "  let first_sign = -1",
                  "  let level = -1",
                  "  tran 1p 5.3n",
                  "  meas tran first_sign find v(sign) at=3.0n",
                  "  meas tran level find v(sign) at=5.25n",
                  "  destroy all",
                  f"  if first_sign < 0 or first_sign > {vdd / 2} or level < 0",
                  "    let cleared = 0",
                  "  end",
                  f"  if level > {vdd / 2}",
                  "    let high = late",
                  "    let flips = flips + 1",
                  "  else",
                  "    let low = late",
                  "  end",
                  "  let tries = tries + 1",
                  "end",
                  f"if cleared > 0 and flips > 0 and flips < {limit}",
                  "  let found = 1",
                  "end",
                  "end"]
    lines += ["let threshold = (low + high)/2",
              "if found > 0",
              "  echo threshold = $&threshold",
              "end",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_deck(corner):
    """The trim step from the sampler's own clock: two samplers, trim 0 and
    63, on one REF edge. The trim only delays REF ahead of the sense
    amplifier, so the decision point moves with the clock's edge."""
    vdd = corner.vdd
    lines = head(corner, "model: sampler trim step")
    for name, trim in (("low", 0), ("high", 63)):
        lines += [f"xsampler_{name} ref divd {' '.join(f'{name}_trim{bit}' for bit in reversed(range(6)))} "
                  f"sign_{name} vdd 0 sampler", f"csign_{name} sign_{name} 0 1f"]
        lines += [f"v{name}_trim{bit} {name}_trim{bit} 0 {vdd * ((trim >> bit) & 1)}" for bit in range(6)]
    lines += [
        f"vrefsrc refsrc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2.6n 0 2.62n {vdd})",
        "Nrefp ref refsrc vdd vdd pmos_lvt nfin=8 l=21n",
        "Nrefn ref refsrc 0 0 nmos_lvt nfin=8 l=21n",
        "vdivd divd 0 0",
        ".ic v(xsampler_low.q)=0 v(xsampler_low.qb)={vdd} v(xsampler_high.q)=0 v(xsampler_high.qb)={vdd}",
        ".control", "set noaskquit", f"tran {TRIM_STEP_LIMIT:g} 2n",
        "let low = -1", "let high = -1",
        f"meas tran low when v(xsampler_low.clock)={corner.vmid} cross=1 td=0.5n",
        f"meas tran high when v(xsampler_high.clock)={corner.vmid} cross=1 td=0.5n",
        "if low > 0 and high > low",
        "  let step = (high - low)/63",
        "  echo trim_step = $&step",
        "end",
        "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PFD
def pfd_deck(corner, leads):
    """Net pulse of the second edge pair, divd `lead` late. The supply ramps
    up first, as the flops have no single operating point at ff -40 C, and a
    first pair of equal edges leaves the PFD reset."""
    vdd = corner.vdd
    lines = head(corner, "model: PFD net pulse near lock", ramp=0.3e-9)
    lines += [
        "xpfd ref divd up upb dn dnb vdd 0 pfd",
        "cup up 0 1f", "cdn dn 0 1f", "cupb upb 0 1f", "cdnb dnb 0 1f",
        f"vrefsrc refsrc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2.6n 0 2.62n {vdd} 4.2n {vdd} 4.22n 0)",
        f"vdivdsrc divdsrc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2.6n 0 2.62n {vdd} 4.2n {vdd} 4.22n 0)",
        "Nrefp ref refsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Nrefn ref refsrc 0 0 nmos_lvt nfin=4 l=21n",
        "Ndivdp divd divdsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Ndivdn divd divdsrc 0 0 nmos_lvt nfin=4 l=21n",
    ]
    lines += [".control", "set noaskquit", "let edges = vector(14)"]
    points = [0, vdd, 1e-9, vdd, 1.02e-9, 0, 2.6e-9, 0, 2.62e-9, vdd, 4.2e-9, vdd, 4.22e-9, 0]
    lines += [f"let edges[{k}] = {value:.6e}" for k, value in enumerate(points)]
    half = corner.vmid
    for index, lead in enumerate((0.0,) + tuple(leads)):
        lines += [
            f"let edges[10] = {4.2e-9 + lead:.6e}",
            f"let edges[12] = {4.22e-9 + lead:.6e}",
            "alter @vdivdsrc[pwl] = edges",
            "tran 0.5p 4.8n",
            "let up_rise = -1", "let up_fall = -1", "let dn_rise = -1", "let dn_fall = -1",
            f"meas tran up_rise when v(up)={half} rise=1 td=3.5n",
            f"meas tran up_fall when v(up)={half} fall=1 td=3.5n",
            f"meas tran dn_rise when v(dn)={half} rise=1 td=3.5n",
            f"meas tran dn_fall when v(dn)={half} fall=1 td=3.5n",
            "if up_rise > 0 and up_fall > up_rise and dn_rise > 0 and dn_fall > dn_rise",
            "  let net = (up_fall - up_rise) - (dn_fall - dn_rise)",
            "  let width = up_fall - up_rise",
            f"  echo net{index} = $&net",
            f"  echo width{index} = $&width",
            "end",
            "destroy all",
        ]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pfd(corner):
    count = len(PFD_LEADS) + 1
    names = [f"net{i}" for i in range(count)] + ["width0"]
    values = ngspice(corner, "pfd", pfd_deck(corner, PFD_LEADS), names)
    net = {lead: values[f"net{i + 1}"] - values["net0"] for i, lead in enumerate(PFD_LEADS)}
    near = (net[2e-12] - net[-2e-12]) / 4e-12
    if not 0.5 < near < 2:
        raise BenchError(f"PFD gain near lock {near:.2f} is not a pulse-width gain")
    return near, values["width0"]


# BIAS SETTLING
BIAS_TIMES = [0.1e-6 * 1.25 ** k for k in range(28)]     # 0.1 to 41 us
SLOW_TIMES = [10e-6 * 1.25 ** k for k in range(24)]      # 10 us to 1.7 ms
BIAS_RELEASE = 60e-6
FAST_EDGE = 20e-12
BIAS_END = 70e-6
SLOW_END = 2e-3


def bias_deck(corner, fast):
    """From a supply ramp, the pump's bias current and the ring's fixed
    header current (a copy of the ring's own header into a held supply node),
    with fast high until BIAS_RELEASE or low throughout."""
    lines = head(corner, "model: bias and ring current settling from a dead start", ramp=100e-9)
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        "vsense_bias ib_cp cp_in 0",
        "Nload_cp cp_in cp_in 0 0 nmos_lvt nfin=1 l=42n",
        "xvtoi vctrl ib_vtoi ihdr_fixed ihdr_tune vdd 0 vtoi",
        "Nheader supply ihdr_fixed vdd vdd pmos_slvt nfin=640 l=42n",
        "vsense_ring supply 0 {vdd - 0.2}",
        f"vctrl vctrl 0 {corner.vmid}",
    ] + bias_loads("ib_uga", "ib_dtc")
    release = BIAS_RELEASE
    if fast:
        # fast falls on a logic edge, as the sequencer's flop drives it; a
        # 100 ns ramp stopped trap on the line charger's cut at tt.
        lines += [f"vfast fast 0 pwl(0 0 100n {corner.vdd} {release:.6e} {corner.vdd} {release + FAST_EDGE:.6e} 0)"]
        # A 2 ns step limit, a 100 ns release edge and a small charge tolerance: with
        # less, fast's release stops the run on a time step too small (10 ns is enough
        # at tt, not at ff -40 C).
        run = [".option chgtol=1e-17", f"tran 2n {BIAS_END:.6e} 0 2n"]
        samples = [("bias", t) for t in BIAS_TIMES] + [("ring", t) for t in BIAS_TIMES]
        samples += [("ring", BIAS_RELEASE - 0.1e-6), ("ring", BIAS_END - 0.1e-6),
                    ("bias", BIAS_RELEASE - 0.1e-6)]
    else:
        lines += ["vfast fast 0 0"]
        run = [".option chgtol=1e-17", f"tran 100n {SLOW_END:.6e} 0 1u"]
        samples = [("ring", t) for t in SLOW_TIMES + [SLOW_END - 1e-6]]
    lines += [".control", "set noaskquit"] + run
    lines += ["let bias = i(vsense_bias)", "let ring = i(vsense_ring)"]
    for k, (vector, t) in enumerate(samples):
        lines += [f"let m{k} = 0", f"meas tran m{k} find {vector} at={t:.6e}", f"echo s{k} = $&m{k}"]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(samples)


def rise_time(times, values, share=1 - math.exp(-1)):
    """Time at which a rising record first reaches `share` of its last value."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    level = values / values[-1]
    above = np.nonzero(level >= share)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError(f"the record does not rise through {share:.2f} inside its sampled times")
    k = above[0]
    return float(np.interp(share, level[k - 1:k + 1], times[k - 1:k + 1]))


def fit_lags(times, bias, ring):
    """Time constants of the bias (first lag) and the ring current behind it
    (second lag). The ring's settled value is fitted with its lag, as the
    last sample may still be short of it."""
    times = np.asarray(times, dtype=float)
    tau = rise_time(times, bias)
    ring = np.asarray(ring, dtype=float)

    def two_lags(lag):
        if abs(lag - tau) < 1e-3 * tau:
            lag = tau * 1.001
        return 1 - (tau * np.exp(-times / tau) - lag * np.exp(-times / lag)) / (tau - lag)

    def miss(lag):
        shape = two_lags(lag)
        settled = shape @ ring / (shape @ shape)
        return np.sum((settled * shape - ring) ** 2)

    lags = np.geomspace(tau / 100, 1e-3, 800)
    return tau, float(lags[int(np.argmin([miss(lag) for lag in lags]))])


def run_bias(corner, fast):
    deck, count = bias_deck(corner, fast)
    names = [f"s{k}" for k in range(count)]
    values = ngspice(corner, "bias_fast" if fast else "bias_slow", deck, names)
    return [values[n] for n in names]


def bias_figures(fast, slow):
    """Lags of the plant's bias and ring from the two runs. The release step
    is the ring current's, the one that moves the frequency."""
    count = len(BIAS_TIMES)
    bias, ring = fast[:count], fast[count:2 * count]
    before, final, bias_final = fast[2 * count:]
    if min(before, final, bias_final, slow[-1]) <= 0:
        raise BenchError("no current from the bias or into the ring's header")
    tau_fast, ring_tau = fit_lags(BIAS_TIMES + [BIAS_RELEASE - 0.1e-6], bias + [bias_final],
                                  ring + [before])
    tau_slow = rise_time(SLOW_TIMES + [SLOW_END - 1e-6], slow)
    return {"tau_fast": tau_fast, "tau_slow": tau_slow, "ring_tau": ring_tau,
            "release_step": final / before - 1,
            "ring_settled_2us": float(np.interp(2e-6, BIAS_TIMES, ring)) / before}


# MODEL
CODE_REACH = 1                # pump codes measured each side of a calibrated code


def chosen_codes(codes):
    """Every code that calibration chose: one a temperature, or one for each
    draw of the counts at a temperature."""
    chosen = []
    for value in codes.values():
        chosen += list(value.values()) if isinstance(value, dict) else [value]
    return chosen


def pump_codes(chosen):
    """Codes whose pump current the model reads: each calibrated code with
    its neighbours, one DAC step each side, and the mismatch seeds' code."""
    codes = {SEED_CODE}
    for code in chosen:
        codes.update(range(max(code - CODE_REACH, 0), min(code + CODE_REACH, ICP_CODES - 1) + 1))
    return sorted(codes)


def fill_codes(up, dn, measured, table):
    """Pump tables of all codes from the measured ones. A code not measured
    takes the nearest measured code's curves scaled by the logic's typical
    table; only the cold start's search passes through such codes."""
    full_up = np.zeros((ICP_CODES, up.shape[1]))
    full_dn = np.zeros((ICP_CODES, dn.shape[1]))
    rows = dict(zip(measured, range(len(measured))))
    carrying = [code for code in measured if table.icp[code] > 0]
    if not carrying:
        raise BenchError("no measured pump code carries current in the logic's table")
    for code in range(ICP_CODES):
        if code in rows:
            full_up[code], full_dn[code] = up[rows[code]], dn[rows[code]]
            continue
        near = min(carrying, key=lambda c: abs(c - code))
        ratio = table.icp[code] / table.icp[near]
        full_up[code], full_dn[code] = ratio * up[rows[near]], ratio * dn[rows[near]]
    return full_up, full_dn


def provisional_pump(table, grid):
    # Calibration reads only the oscillator, so the pump can wait for its codes.
    currents = np.array([table.current(code) for code in range(ICP_CODES)])
    return np.repeat(currents[:, None], len(grid), axis=1)


def plant_params(corner, blocks, vco_freq=None, pump=None):
    up, dn = pump if pump is not None else (blocks["up"], blocks["dn"])
    r1, c1, c2 = blocks["filter"]
    t0, delays = blocks["dtc"]
    offset, trim_step = blocks["sampler"]
    pfd_gain, reset = blocks["pfd"]
    bias = blocks["bias"]
    codes = blocks["pump_codes"]
    return PlantParams(
        vdd=corner.vdd, vco_vctrl=blocks["grid"],
        vco_freq=blocks["vco"] if vco_freq is None else vco_freq,
        icp_vctrl=blocks["cp_grid"], icp_up=up, icp_dn=dn * blocks["seed_ratio"],
        r1=r1, c1=c1, c2=c2, dtc_t0=t0, dtc_delay=delays, trim_step=trim_step,
        sampler_offset=offset, pfd_reset=reset, pfd_gain=pfd_gain, leakage=-blocks["leak"],
        bias_tau_fast=bias["tau_fast"], bias_tau_slow=bias["tau_slow"],
        bias_release_step=bias["release_step"], ring_tau=bias["ring_tau"], corner=corner.name,
        source={"vco": "transistors: bias, vtoi, ring and restore; three bands a range at vmid with "
                       "1/f^2 fitted over the bank, full curves of the searched band and its neighbours",
                "cp": (f"transistors: bias and pump over vctrl at codes {codes[0]} to {codes[-1]} "
                       f"({len(codes)} codes), the rest scaled from the nearest by the logic's typical "
                       "table; DN scaled by the worst of 8 mismatch seeds at code 32") if codes else
                      "the logic's typical table, before the pump is measured",
                "filter": "netlist values times the corner's rscale and cscale",
                "dtc": (f"transistors: bias and DTC, {blocks['dtc_codes']} codes: every code that the model "
                        "reads and every eighth above, linear between them"),
                "sampler": "transistors: offset by bisection at the middle trim, trim step from the "
                           "clock's edge at trims 0 and 63",
                "pfd": "transistors: net pulse at -+2 ps and the reset pulse",
                "bias": "transistors: bias, vtoi and a copy of the ring's fixed header",
                "noise": "first-build stand-ins until the noise bench has run"})


def noisy(params, noise_figures):
    """The plant with the noise bench's figures at its corner in place of the stand-ins."""
    source = dict(params.source)
    source["noise"] = (
        f"noise bench at this corner: DTC {noise_figures['dtc_jitter_ps']:.3f} ps an edge "
        f"(dtc_jitter_ps); sampler {noise_figures['sampler_jitter_ps']:.4f} ps (input noise to 10 GHz "
        f"over divd's slope, sampler_jitter_ps); VCO white FM at L(1 MHz) "
        f"{noise_figures['vco_l1mhz_8ghz_dbc']:.2f} dBc/Hz at 8 GHz (ring, tuning path and filter "
        "summed, vco_l1mhz_8ghz_dbc)")
    return replace(params, dtc_jitter=noise_figures["dtc_jitter_ps"] * 1e-12,
                   sampler_noise=noise_figures["sampler_jitter_ps"] * 1e-12,
                   vco_noise_dbc=noise_figures["vco_l1mhz_8ghz_dbc"], source=source)


# SHARED CORES
# Every ngspice run, the cold start and each spur seed holds one of these,
# so the bench never has more than HEAVY_RUNS heavy processes at once.
HEAVY_RUNS = 2
HEAVY = threading.BoundedSemaphore(HEAVY_RUNS)


def report(figures, names=None):
    """Prints figures as they are measured, so a bench that runs out of time
    still leaves them in its log."""
    for name in names or figures:
        print(f"{name} = {figures[name]:.6g}", flush=True)


def start_cold_start(corner, params):
    """The cold start through the logic in cocotb, in its own process holding
    one heavy slot. Returns a thread to join and a dict that it fills with the
    process, or None without the logic's bench."""
    script = ROOT / "benches" / "logic.py"
    if not script.exists():
        return None
    path = corner.folder / "plant.json"
    params.to_json(path)
    state = {}

    def run():
        with HEAVY, open(corner.folder / "cold_start.log", "w") as log:
            began = time.monotonic()
            process = subprocess.Popen([sys.executable, str(script), "--cold-start", str(path),
                                        "--out", str(corner.folder / "cold_start")],
                                       cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
            state["returncode"] = process.wait()
            DECK_LOG.append((str(corner.folder / "cold_start"), time.monotonic() - began))

    thread = threading.Thread(target=run)
    thread.start()
    return thread, state


def finish_cold_start(corner, started):
    if started is None:
        return None
    thread, state = started
    thread.join()
    text = (corner.folder / "cold_start.log").read_text(errors="replace")
    if state.get("returncode") != 0:
        raise BenchError(f"cold start through the logic failed: see {corner.folder / 'cold_start.log'}")
    return figures(text, ["lock_us"], corner.folder / "cold_start.log")["lock_us"]


def spur_seed(params, range_code, band, code, gain, seed):
    result = spur_run(params, range_code, band, code, gain, seed=seed)
    return {name: result[name] for name in ("spur_dbc", "dtc_gain_err_pre_pct", "dtc_gain_err_post_pct",
                                            "gain_final", "code_max")}


def start_spur_seeds(params, range_code, band, code, gain):
    """The spur run at each of the fixed seeds, two processes at most, each
    holding a heavy slot. Returns a function that waits and gives the
    results by seed."""
    return start_spur_cases({seed: (params, seed) for seed in SPUR_SEEDS}, range_code, band, code, gain,
                            "spur seed")


def start_spur_cases(cases, range_code, band, code, gain, label):
    """The spur run of each case, a key mapped to its plant and noise seed,
    as start_spur_seeds."""
    processes = ProcessPoolExecutor(max_workers=HEAVY_RUNS, mp_context=multiprocessing.get_context("spawn"))
    threads = ThreadPoolExecutor(max_workers=HEAVY_RUNS)

    def one(key):
        params, seed = cases[key]
        with HEAVY:
            began = time.monotonic()
            result = processes.submit(spur_seed, params, range_code, band, code, gain, seed).result()
            DECK_LOG.append((f"{label} {key}", time.monotonic() - began))
            return result

    futures = {key: threads.submit(one, key) for key in cases}

    def wait():
        try:
            return {seed: future.result() for seed, future in futures.items()}
        finally:
            threads.shutdown()
            processes.shutdown()
    return wait


def load_noise_bench():
    path = ROOT / "benches" / "noise.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location("noise_bench", path)
    noise_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(noise_bench)
    return noise_bench


def noise_estimate(noise_bench, corner, band, range_code, vctrl, code, on_time, on_kit):
    """The noise bench's sources at this corner's lock point, then once more
    with excess channel noise. on_kit gets the kit's result as soon as it is
    in, while the excess runs go on."""
    point = noise_bench.LockPoint(band=band, range=range_code, vctrl=vctrl, icp_code=code, on_time=on_time)
    # The pump is a level above the listed cells, so the noise bench gets it beside them.
    netlist = corner.folder / "cells_with_pump.spice"
    netlist.write_text(corner.netlist.read_text() + "\n" + (ROOT / "blocks" / "cp.sp").read_text())
    try:
        return noise_bench.measure(corner.folder / "noise", str(corner.header), str(netlist),
                                   corner.vdd, point, excess=True, on_kit=on_kit)
    except BenchError as error:
        raise BenchError(f"noise bench: {error}") from None


def crosscheck_case(corner, loop, profiles, excess_profiles, figures):
    """The loop and profiles that the cross-check read, for tests/cases."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return {
        "generated": (f"generated by benches/model_bench.py at corner {corner.name}, commit {commit}"
                      f"{' with local changes' if dirty else ''}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}"),
        "corner": corner.name,
        "loop": {"kvco": loop.kvco, "icp": loop.icp, "r1": loop.r1, "c1": loop.c1, "c2": loop.c2,
                 "n": loop.n, "t_ref": loop.t_ref},
        "profiles": phase_noise.profiles_to_json(profiles),
        "excess_profiles": phase_noise.profiles_to_json(excess_profiles),
        "figures": {name: figures[name] for name in ("pm_own_deg", "rj_ps", "rj_excess_ps", "xcheck_pm_diff_deg",
                                                     "xcheck_crossover_diff_pct", "xcheck_rj_diff_pct")},
    }


def main():
    started = time.time()
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    table = calibration.read_table()
    temps = [corner.temp] + [t for t in TEMPERATURE_ENDS if t != corner.temp]
    grid = vco_grid(corner)
    cp_grid = np.linspace(0.1, corner.vdd - 0.1, CP_POINTS)

    # BLOCKS AT THE CORNER
    # The longest decks go first, so the two workers finish together.
    centre_points = [(r, b, corner.vmid) for r in range(RANGES) for b in CENTRE_BANDS]
    coarse_codes = list(range(0, DTC_CODES, DTC_COARSE)) + [DTC_CODES - 1]
    jobs = [(ngspice, (corner, "sampler", sampler_deck(corner, TRIM_CENTRE), ["threshold"])),
            (run_dtc, (corner, "dtc_coarse", coarse_codes))]
    # The slowest centre point, range 0 band 15, needs 4.2 ns for its twelve rises at ss.
    jobs += [(run_vco, (corner, f"vco_centre{index}", centre_points, t, 4.6e-9)) for index, t in enumerate(temps)]
    jobs += [(measure_pfd, (corner,)), (run_bias, (corner, True)),
             (ngspice, (corner, "trim", trim_deck(corner), ["trim_step"])), (run_bias, (corner, False))]
    jobs += [(run_dtc_seed, (corner, seed)) for seed in (0,) + dtc_seeds.SEEDS]
    results = iter(parallel(jobs))

    threshold = next(results)["threshold"]
    delays = next(results)
    centres = {}
    for t in temps:
        values = np.array(next(results)).reshape(RANGES, len(CENTRE_BANDS))
        centres[t] = fit_bands(CENTRE_BANDS, values)
        centres[t][:, list(CENTRE_BANDS)] = values
    pfd = next(results)
    fast = next(results)
    trim_step = next(results)["trim_step"]
    if trim_step <= 0:
        raise BenchError(f"sampler trim does not delay REF: {trim_step:.3g} s a code")
    slow = next(results)
    bias = bias_figures(fast, slow)
    dtc_runs = {seed: next(results) for seed in (0,) + dtc_seeds.SEEDS}
    print(f"# blocks measured: {time.time() - started:.0f} s", flush=True)

    # TUNING CURVES NEAR THE CENTRE FREQUENCY, AND THE DTC'S CODES IN USE
    # The fitted pick gets a full curve and its neighbours a point at vmid,
    # then every band picked at one temperature gets its curve at the others.
    # The spur case searches for its own frequency at the corner's temperature.
    fine_codes = [c for c in dtc_fine_codes(delays, F_SPUR_OUT, calibration.gain_start()) if c not in delays]
    dtc_jobs = [(run_dtc, (corner, f"dtc{k}", part)) for k, part in enumerate(split(fine_codes, WORKERS))
                if part]
    targets = [(t, F_CENTRE) for t in temps] + [(corner.temp, F_SPUR_OUT)]
    curves = {t: {} for t in temps}
    measured = {t: set() for t in temps}
    picked = {key: nearest(centres[key[0]], key[1]) for key in targets}
    for round_index in range(5):
        needed = {t: {picked[(s, F_CENTRE)] for s in temps} for t in temps}
        needed[corner.temp].add(picked[(corner.temp, F_SPUR_OUT)])
        jobs = []
        for t, _ in targets:
            r, b = picked[(t, _)]
            for neighbour in (b - 1, b + 1):
                if 0 <= neighbour < BANDS and (r, neighbour) not in measured[t]:
                    jobs.append((t, (r, neighbour), [corner.vmid]))
                    measured[t].add((r, neighbour))
        for t in temps:
            for rb in needed[t] - set(curves[t]):
                jobs.append((t, rb, list(grid)))
                measured[t].add(rb)
        if not jobs:
            break
        # Full curves first, as the longest decks. These bands run near 8 GHz, so
        # 2 ns holds the twelve rises of a point.
        jobs.sort(key=lambda job: -len(job[2]))
        batch = [(run_vco, (corner, f"vco_round{round_index}_{k}", [(rb[0], rb[1], v) for v in points], t, 2e-9))
                 for k, (t, rb, points) in enumerate(jobs)]
        results = parallel(dtc_jobs + batch)
        for values in results[:len(dtc_jobs)]:
            delays.update(values)
        results, dtc_jobs = results[len(dtc_jobs):], []
        for (t, rb, points), values in zip(jobs, results):
            if len(points) == 1:
                centres[t][rb] = values[0]
            else:
                check_curve(rb, t, values)
                curves[t][rb] = np.array(values)
                centres[t][rb] = values[len(grid) // 2]
        picked = {key: nearest(centres[key[0]], key[1]) for key in targets}
    else:
        raise BenchError("the band search's pick kept moving with each measurement")
    for values in parallel(dtc_jobs):
        delays.update(values)
    delay = dtc_table(delays)
    if delay[-1] <= delay[0]:
        raise BenchError("DTC delay does not grow from code 0 to 255")
    seed_tables = dtc_seed_tables(delays, dtc_runs)
    print(f"# tuning curves measured: {time.time() - started:.0f} s", flush=True)

    provisional = provisional_pump(table, cp_grid)
    blocks = {"grid": grid, "cp_grid": cp_grid, "up": provisional, "dn": provisional, "seed_ratio": 1.0,
              "leak": 0.0, "pump_codes": [], "filter": filter_values(corner),
              "dtc": (delay[0], delay - delay[0]), "sampler": (-threshold, trim_step),
              "dtc_codes": len(delays),
              "pfd": pfd, "bias": bias, "vco": vco_table(grid, centres[corner.temp], curves[corner.temp])}

    # CALIBRATION AT EACH TEMPERATURE
    # Each hold-tap count reads its ideal rounded down or up, as the window's
    # phase falls, so every loop below is judged at both extreme draws.
    searched = {t: picked[(t, F_CENTRE)] for t in temps}
    tables = {t: vco_table(grid, centres[t], curves[t]) for t in temps}
    codes = {t: calibration.calibrate_draws(plant_params(corner, blocks, vco_freq=tables[t]), *searched[t], table)
             for t in temps}

    # NOISE BESIDE THE PUMP
    # The noise runs need only the lock point, so they start before the pump is
    # measured. The spur seeds and the cold start take the noise bench's
    # figures, and start once the kit's noise runs are in, beside the runs
    # with excess channel noise.
    lock_band = searched[corner.temp]
    lock_point = lock_vctrl(plant_params(corner, blocks), *lock_band, F_CENTRE)
    noise_bench = load_noise_bench()
    waiting, shared = {}, {}
    ready = threading.Event()

    def on_kit(result):
        ready.wait()
        if "own" not in shared:
            return
        own, params = shared["own"], shared["params"]
        measured = noisy(params, result["figures"])
        measured.to_json(corner.folder / "plant_noisy.json")
        waiting["seeds"] = start_spur_seeds(measured, *spur_band, spur_code, calibration.gain_start())
        waiting["dtc_seeds"] = start_spur_cases(dtc_seed_cases(measured, seed_tables), *spur_band, spur_code,
                                                calibration.gain_start(), "DTC seed")
        waiting["cold"] = start_cold_start(corner, measured)
        kit = phase_noise.rj_ps(result["profiles"], own)
        early = {"rj_ps": kit.total_ps, **{f"rj_{name}_ps": value for name, value in kit.by_source_ps.items()}}
        early["xcheck_rj_diff_pct"] = (kit.total_ps / phase_noise.sampled_rj_ps(result["profiles"], own) - 1) * 100
        for name in ("ring_fom_db", "ring_power_mw", "ring_l1mhz_dbc", "ring_l1mhz_8ghz_dbc",
                     "vco_l1mhz_8ghz_dbc", "tuning_hz_rthz", "tuning_l1mhz_dbc", "ring_flicker_corner_mhz",
                     "dtc_jitter_ps", "sampler_jitter_ps"):
            early[f"noise_{name}"] = result["figures"][name]
        figures.update(early)
        report(early)
        print("# ring_fom_db is on the whole supply: VDD times the headers' current", flush=True)
        print(f"# not in rj_ps, not measured: {'; '.join(result['not_measured'])}", flush=True)

    def noise_job():
        try:
            if noise_bench is not None:
                # The pump's noise is taken at the high draw's code, one DAC step
                # from the low draw's at most.
                shared["noise"] = noise_estimate(noise_bench, corner, lock_band[1], lock_band[0], lock_point,
                                                 codes[corner.temp]["high"], blocks["pfd"][1], on_kit)
        except Exception as error:  # noqa: BLE001  the main thread reports it and fails
            shared["noise_error"] = error

    noise_thread = threading.Thread(target=noise_job)
    noise_thread.start()

    try:
        # PUMP AT THE CODES IN USE
        spur_band = picked[(corner.temp, F_SPUR_OUT)]
        # The spur grows with the loop gain, so it runs at the high draw's code.
        spur_code = calibration.calibrate_draws(plant_params(corner, blocks), *spur_band, table)["high"]
        in_use = pump_codes(chosen_codes(codes) + [spur_code])
        # At the temperature ends the model reads only the calibrated codes,
        # the loop at every pairing of calibration and running temperature.
        at_ends = sorted(set(chosen_codes(codes)))
        ends = temps[1:]
        results = parallel([(run_cp, (corner, "cp", in_use, cp_grid, None, SEEDS))]
                           + [(run_cp, (corner, f"cp_temp{k}", at_ends, cp_grid, t)) for k, t in enumerate(ends)])
        pumps = {}
        for t, values, measured_codes in zip(temps, results, [in_use] + [at_ends] * len(ends)):
            up, dn = cp_tables(values, measured_codes, cp_grid)
            pumps[t] = fill_codes(up, dn, measured_codes, table)
        up, dn = pumps[corner.temp]
        seed_ratio, seed_pct, nominal_pct = cp_seed_ratio(results[0], up, dn, cp_grid)
        blocks.update({"up": up, "dn": dn, "seed_ratio": seed_ratio, "leak": results[0]["leak"],
                       "pump_codes": in_use})
        params = plant_params(corner, blocks)
        params.to_json(corner.folder / "plant.json")
        print(f"# pump at codes {', '.join(map(str, in_use))} at {corner.temp:g} C and "
              f"{', '.join(map(str, at_ends))} at {', '.join(f'{t:g}' for t in ends)} C: "
              f"{time.time() - started:.0f} s", flush=True)

        # LOOP AT EVERY PAIRING OF CALIBRATION AND RUNNING TEMPERATURE
        # The loop stays in the band found at calibration while the temperature moves.
        cases = []
        nominal_r1 = blocks["filter"][0] / corner.rscale
        # A band that no longer reaches the centre frequency at the other end loses
        # lock, and the logic searches again: that pairing has no loop to judge.
        unreachable = []
        for calibrated_at in temps:
            r, b = searched[calibrated_at]
            for running_at in temps:
                running = plant_params(corner, blocks, vco_freq=tables[running_at], pump=pumps[running_at])
                curve = running.vco_freq[r, b]
                if not curve[1] <= F_CENTRE <= curve[-2]:
                    unreachable.append((calibrated_at, running_at, r, b))
                    continue
                for draw, draw_code in codes[calibrated_at].items():
                    cases.append((calibrated_at, running_at, draw, draw_code,
                                  linear_loop(running, r, b, draw_code)))
        own_draws = {c[2]: c[4] for c in cases if c[0] == corner.temp and c[1] == corner.temp}
        design = calibration.design_gain(table, nominal_r1, own_draws["low"].n)
        worst = calibration.worst_draw({draw: loop.loop_gain for draw, loop in own_draws.items()}, design)
        own = own_draws[worst]
        r0, b0 = searched[corner.temp]
        code = codes[corner.temp][worst]

        figures = {
            "pm_deg": worst_low([c[4].phase_margin() for c in cases]),
            "bw_mhz": own.bandwidth() / 1e6,
            "bw_draw_low_mhz": own_draws["low"].bandwidth() / 1e6,
            "bw_draw_high_mhz": own_draws["high"].bandwidth() / 1e6,
            "pm_own_deg": own.phase_margin(),
            "bw_pfd_unity_mhz": linear_loop(params, r0, b0, code, pfd_gain=1.0).bandwidth() / 1e6,
            "bw_low_mhz": min(c[4].bandwidth() for c in cases) / 1e6,
            "bw_high_mhz": max(c[4].bandwidth() for c in cases) / 1e6,
            "icp_code": code,
            "loop_gain_rel": own.loop_gain / design,
            "loop_gain_rel_low": min(c[4].loop_gain for c in cases) / design,
            "loop_gain_rel_high": max(c[4].loop_gain for c in cases) / design,
            "kvco_ghz_per_v": own.kvco / 1e9,
            "icp_ua": own.icp / params.pfd_gain * 1e6,
            "pfd_gain": params.pfd_gain,
            "h_spur": float(own.magnitude(params.f_ref / 64)),
            "cp_mismatch_pct": nominal_pct,
            "cp_seed_mismatch_pct": seed_pct,
            "sampler_offset_ps": params.sampler_offset * 1e12,
            "trim_step_ps": params.trim_step * 1e12,
            "dtc_lsb_ps": params.dtc_lsb * 1e12,
            "ring_tau_us": params.ring_tau * 1e6,
            "bias_tau_fast_us": params.bias_tau_fast * 1e6,
            "bias_tau_slow_us": params.bias_tau_slow * 1e6,
            "temp_pairs_unlocked": len(unreachable),
            "band": b0,
            "range": r0,
            "gain_ideal": ideal_gain(params, F_CENTRE),
            "lock_vctrl": lock_point,
            "dtc_codes_measured": blocks["dtc_codes"],
        }
        pm_diff, crossover_diff = margin_differences(own)
        figures["xcheck_pm_diff_deg"] = pm_diff
        figures["xcheck_crossover_diff_pct"] = crossover_diff
        report(figures)
        print(f"# bw_mhz, icp_code and the loop figures are the {worst} draw's, the one furthest from "
              "the design gain")
        for calibrated_at, running_at, draw, case_code, loop in cases:
            print(f"# calibrated at {calibrated_at:g} C ({draw} draw), running at {running_at:g} C: code {case_code}, "
                  f"margin {loop.phase_margin():.2f} deg, bandwidth {loop.bandwidth() / 1e6:.3f} MHz")
        for calibrated_at, running_at, r, b in unreachable:
            print(f"# calibrated at {calibrated_at:g} C in range {r} band {b}, which does not reach "
                  f"{F_CENTRE / 1e9:.2f} GHz inside the window at {running_at:g} C: lock is lost and the search repeats")
        sys.stdout.flush()
        shared.update(own=own, params=params)
    finally:
        ready.set()
    noise_thread.join()
    noise, noise_error = shared.get("noise"), shared.get("noise_error")
    if noise is not None:
        excess = phase_noise.rj_ps(noise["excess_profiles"], own)
        figures["rj_excess_ps"] = excess.total_ps
        figures["noise_ring_fom_excess_db"] = noise["figures"]["excess_ring_fom_db"]
        figures.update({f"rj_excess_{name}_ps": value for name, value in excess.by_source_ps.items()})
        report(figures, ["rj_excess_ps", "noise_ring_fom_excess_db"]
               + [f"rj_excess_{name}_ps" for name in excess.by_source_ps])
        case = crosscheck_case(corner, own, noise["profiles"], noise["excess_profiles"], figures)
        (corner.folder / f"model_xcheck_{corner.name}.json").write_text(json.dumps(case, indent=1) + "\n")

    # Without the noise bench's figures the seeds and the cold start run on the stand-ins.
    if "seeds" not in waiting:
        print("# spur seeds and cold start on the plant's noise stand-ins: no noise figures", flush=True)
        waiting["seeds"] = start_spur_seeds(params, *spur_band, spur_code, calibration.gain_start())
        waiting["dtc_seeds"] = start_spur_cases(dtc_seed_cases(params, seed_tables), *spur_band, spur_code,
                                                calibration.gain_start(), "DTC seed")
        waiting["cold"] = start_cold_start(corner, params)
    seeds, seed_error = None, None
    try:
        seeds = waiting["seeds"]()
        worst = worst_of_seeds(seeds, SPUR_SEEDS)
        for seed in SPUR_SEEDS:
            print(f"# seed {seed}: spur {seeds[seed]['spur_dbc']:.2f} dBc, gain error after LMS "
                  f"{seeds[seed]['dtc_gain_err_post_pct']:.3f} %", flush=True)
        figures["spur_dbc"], figures["spur_seed"] = worst["spur_dbc"]
        figures["dtc_gain_err_post_pct"], figures["dtc_gain_err_post_seed"] = worst["dtc_gain_err_post_pct"]
        figures["dtc_gain_err_pre_pct"] = seeds[SPUR_SEEDS[0]]["dtc_gain_err_pre_pct"]
        report(figures, ["spur_dbc", "spur_seed", "dtc_gain_err_post_pct", "dtc_gain_err_post_seed",
                         "dtc_gain_err_pre_pct"])
        highest = max(seeds[seed]["code_max"] for seed in SPUR_SEEDS)
        top = read_past_measured(highest, delays)
        print(f"# the spur runs read DTC codes up to {highest}, measured one by one up to {top}", flush=True)
    except (MeasureError, RuntimeError, ValueError) as error:
        seed_error = BenchError(f"spur seeds: {error}")
    dtc_seed_error = None
    try:
        dtc_seed_figures(waiting["dtc_seeds"](), seed_tables, figures)
    except (MeasureError, dtc_seeds.MeasureError, RuntimeError, ValueError) as error:
        dtc_seed_error = BenchError(f"DTC mismatch seeds: {error}")
    try:
        lock_us, lock_error = finish_cold_start(corner, waiting["cold"]), None
    except BenchError as error:
        lock_us, lock_error = None, error
    if lock_us is not None:
        figures["lock_us"] = lock_us
        report(figures, ["lock_us"])

    write_deck_log(corner)
    if noise is None and noise_error is None:
        print("# rj_ps not printed: the noise estimate (benches/noise.py) is not in this build")
    if lock_us is None and lock_error is None:
        print("# lock_us not printed: the cold start through the logic (benches/logic.py) is not in this build")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["core_minutes"] = (usage.ru_utime + usage.ru_stime + own_usage.ru_utime + own_usage.ru_stime) / 60
    figures["wall_minutes"] = (time.time() - started) / 60
    report(figures, ["core_minutes", "wall_minutes"])
    (corner.folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    errors = [error for error in (noise_error, seed_error, dtc_seed_error, lock_error) if error is not None]
    for error in errors:
        print(f"model bench failed: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
