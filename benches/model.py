import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402
from model.measures import MeasureError, check_log, parse_figures, worst_low  # noqa: E402
from model.plant import BANDS, DTC_CODES, ICP_CODES, RANGES, TRIM_CENTRE, PlantParams  # noqa: E402
from model.sampled import (F_CENTRE, ideal_gain, linear_loop, lock_vctrl, search_band,  # noqa: E402
                           spur_run)

WORKERS = 3
TEMPERATURE_ENDS = (-40.0, 125.0)
SEEDS = range(1, 9)
SEED_SIGMA = 0.01             # V of threshold a device
SEED_CODE = 32                # pump code of the mismatch seeds
WINDOW_MARGIN = 0.2           # tuning window, V from each rail
SAMPLER_SPAN = 60e-12         # offset search, each side of REF
PFD_LEADS = (-8e-12, -2e-12, 2e-12, 8e-12)

# START STATES
# One ring node low and the next high, or the ring can sit at its balanced
# point. The DTC's run latch and the sampler's latch start reset.
RING_KICK = ".ic v(xring.node1)=0 v(xring.node2)={vdd}"
DTC_RESET = ".ic v(xdtc.run)=0 v(xdtc.sense)=0 v(divd)=0"


class BenchError(RuntimeError):
    pass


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
        try:
            env = os.environ
            return cls(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                       float(env["SIGNOFF_RSCALE"]), float(env["SIGNOFF_CSCALE"]),
                       Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                       Path(env["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this through signoff") from None
        except ValueError as error:
            raise BenchError(f"corner settings: {error}") from None

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def hold_step(self):
        return self.vdd / 14


# NGSPICE
def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset norefvalue\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def ngspice(corner, name, deck, names):
    """One deck in its own folder, one thread. Returns the figures asked for."""
    folder = corner.folder / name
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}: see {log_path}")
    try:
        check_log(text, name)
        return parse_figures(text, names)
    except MeasureError as error:
        raise BenchError(f"{error}: see {log_path}") from None


def parallel(jobs):
    """Runs (function, args) pairs, at most WORKERS at once, in order of the list."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


def head(corner, title, temp=None, parents=(), ramp=False):
    lines = [title, f".include {corner.header}"]
    if temp is not None and temp != corner.temp:
        # A later .temp replaces the header's.
        lines.append(f".temp {temp:g}")
    lines.append(f".include {corner.netlist}")
    lines += [f".include {ROOT / 'blocks' / parent}" for parent in parents]
    supply = "pwl(0 0 100n {vdd})" if ramp else "{vdd}"
    lines += [f"vsupply vdd 0 {supply}", ".options method=trap rshunt=1e12"]
    return lines


def bit_levels(corner, prefix, value, width):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {corner.vdd * ((value >> bit) & 1)}"
            for bit in reversed(range(width))]


def alter_bits(corner, prefix, value, width):
    return [f"alter v{prefix}{bit} dc={corner.vdd * ((value >> bit) & 1)}"
            for bit in reversed(range(width))]


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


# Bias outputs that a deck does not use end in diodes, as in their own block.
def bias_loads(*unused):
    return [f"Nload_{name} {name} {name} 0 0 nmos_lvt nfin=1 l=42n" for name in unused]


# OSCILLATOR
def vco_deck(corner, points, temp=None):
    lines = head(corner, "model: oscillator frequency over range, band and vctrl", temp)
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        "vfast fast 0 {vdd}",
        "xvtoi vctrl ib_vtoi ihdr_fixed ihdr_tune vdd 0 vtoi",
        f"xring ihdr_fixed ihdr_tune {bus('band', 4)} {bus('range', 2)} osc vdd 0 ring",
        "xrestore osc clk vdd 0 restore",
        "cload clk 0 4f",
        f"vctrl vctrl 0 {corner.vmid}",
        RING_KICK,
    ]
    lines += bias_loads("ib_cp", "ib_uga", "ib_dtc")
    lines += bit_levels(corner, "band", 0, 4) + bit_levels(corner, "range", 0, 2)
    lines += [".control", "set noaskquit"]
    for index, (range_code, band, vctrl) in enumerate(points):
        lines += alter_bits(corner, "band", band, 4) + alter_bits(corner, "range", range_code, 2)
        lines += [
            f"alter vctrl dc={vctrl:.6f}",
            "tran 2p 4n",
            "let first = -1",
            "let last = -1",
            f"meas tran first when v(clk)={corner.vmid} rise=6",
            f"meas tran last when v(clk)={corner.vmid} rise=16",
            "if first > 0 and last > first",
            "  let frequency = 10/(last - first)",
            f"  echo f{index} = $&frequency",
            "end",
            "destroy all",
        ]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_vco(corner, name, points, temp=None):
    names = [f"f{index}" for index in range(len(points))]
    values = ngspice(corner, name, vco_deck(corner, points, temp), names)
    return [values[n] for n in names]


def split(items, parts):
    return [items[k::parts] for k in range(parts)]


def measure_vco(corner):
    """Every range and band at vmid, then the tuning curve of the searched
    band and its neighbours, and of the searched band at the temperature
    ends. Bands measured at vmid only take the curve's shape of the nearest
    measured band."""
    vmid = corner.vmid
    grid = np.array([0.1, WINDOW_MARGIN, vmid - corner.hold_step, vmid,
                     vmid + corner.hold_step, corner.vdd - WINDOW_MARGIN, corner.vdd - 0.1])
    centre = [(r, b, vmid) for r in range(RANGES) for b in range(BANDS)]
    parts = split(list(range(len(centre))), WORKERS)
    results = parallel([(run_vco, (corner, f"vco_centre{k}", [centre[i] for i in part]))
                        for k, part in enumerate(parts)])
    at_vmid = np.zeros((RANGES, BANDS))
    for part, values in zip(parts, results):
        for i, value in zip(part, values):
            r, b, _ = centre[i]
            at_vmid[r, b] = value

    searched = min(((r, b) for r in range(RANGES) for b in range(BANDS)),
                   key=lambda rb: abs(at_vmid[rb] - F_CENTRE))
    r0, b0 = searched
    curve_bands = [(r0, b) for b in (b0 - 1, b0, b0 + 1) if 0 <= b < BANDS]
    jobs = [(run_vco, (corner, f"vco_curve{k}", [(r, b, v) for v in grid]))
            for k, (r, b) in enumerate(curve_bands)]
    ends = [t for t in TEMPERATURE_ENDS if t != corner.temp]
    jobs += [(run_vco, (corner, f"vco_temp{k}", [(r0, b0, v) for v in grid], t))
             for k, t in enumerate(ends)]
    # The centre of every band at the temperature ends too, for the band the search picks there.
    jobs += [(run_vco, (corner, f"vco_temp_centre{k}", centre, t)) for k, t in enumerate(ends)]
    results = parallel(jobs)
    curves = {rb: np.array(values) for rb, values in zip(curve_bands, results[:len(curve_bands)])}
    at_ends = {t: np.array(values) for t, values in zip(ends, results[len(curve_bands):len(curve_bands) + len(ends)])}
    centre_ends = {t: np.array(values).reshape(RANGES, BANDS)
                   for t, values in zip(ends, results[len(curve_bands) + len(ends):])}

    for rb, curve in list(curves.items()) + [((r0, b0), c) for c in at_ends.values()]:
        if np.any(np.diff(curve) <= 0):
            raise BenchError(f"range {rb[0]} band {rb[1]}: frequency does not rise with vctrl: "
                             f"{np.round(curve / 1e9, 4).tolist()} GHz")

    table = np.zeros((RANGES, BANDS, len(grid)))
    for r in range(RANGES):
        for b in range(BANDS):
            if (r, b) in curves:
                table[r, b] = curves[(r, b)]
            else:
                shape = curves[min(curves, key=lambda rb: abs(rb[1] - b))]
                table[r, b] = shape / shape[3] * at_vmid[r, b]
    return {"grid": grid, "table": table, "at_vmid": at_vmid, "searched": searched,
            "curve_bands": curve_bands, "at_ends": at_ends, "centre_ends": centre_ends}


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
    lines = head(corner, "model: pump current over code and vctrl", temp, parents=("cp.sp",))
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        "vfast fast 0 {vdd}",
        f"xcp up upb dn dnb {bus('icp', 6)} cp_en ib_cp ib_uga vctrl vdd 0 cp",
        f"vctrl vctrl 0 {corner.vmid}",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "vcp_en cp_en 0 {vdd}",
    ]
    lines += bias_loads("ib_vtoi", "ib_dtc") + bit_levels(corner, "icp", 0, 6)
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


def measure_cp(corner, code_ends=None):
    grid = np.linspace(0.1, corner.vdd - 0.1, 11)
    codes = list(range(ICP_CODES))
    parts = split(codes, WORKERS)
    jobs = [(run_cp, (corner, f"cp{k}", part, grid, None, SEEDS if k == 0 else ()))
            for k, part in enumerate(parts)]
    ends = [t for t in TEMPERATURE_ENDS if t != corner.temp]
    jobs += [(run_cp, (corner, f"cp_temp{k}", codes, grid, t)) for k, t in enumerate(ends)]
    results = parallel(jobs)
    up, dn = np.zeros((ICP_CODES, len(grid))), np.zeros((ICP_CODES, len(grid)))
    for part, values in zip(parts, results):
        for code in part:
            up[code] = [values[f"iup_{code}_{j}"] for j in range(len(grid))]
            dn[code] = [values[f"idn_{code}_{j}"] for j in range(len(grid))]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("a pump current is not positive over the grid")
    # Worst seed's UP/DN offset at vmid, on top of the nominal one (S2 of the review).
    first = results[0]
    middle = len(grid) // 2
    nominal = dn[SEED_CODE, middle] / up[SEED_CODE, middle]
    ratios = [first[f"seed_dn_{s}"] / first[f"seed_up_{s}"] for s in SEEDS]
    if min(ratios) <= 0:
        raise BenchError("a mismatch seed gives no current")
    worst = max(ratios, key=lambda ratio: abs(math.log(ratio)))
    temp_tables = {}
    for t, values in zip(ends, results[len(parts):]):
        temp_tables[t] = (np.array([[values[f"iup_{c}_{j}"] for j in range(len(grid))] for c in codes]),
                          np.array([[values[f"idn_{c}_{j}"] for j in range(len(grid))] for c in codes]))
    return {"grid": grid, "up": up, "dn": dn, "leak": first["leak"],
            "seed_ratio": worst / nominal, "seed_mismatch_pct": (worst - 1) * 100,
            "nominal_mismatch_pct": (nominal - 1) * 100, "at_ends": temp_tables}


# FILTER
def filter_values(corner):
    """R1, C1 and C2 of the filter as netlisted here, times the corner's scales."""
    text = corner.netlist.read_text()
    body = re.search(r"^\.subckt\s+lf\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError("the netlist holds no subckt lf")
    units = {"k": 1e3, "meg": 1e6, "p": 1e-12, "f": 1e-15, "n": 1e-9, "": 1.0}
    values = {}
    for name, scale in (("R1", corner.rscale), ("C1", corner.cscale), ("C2", corner.cscale)):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kpfn]?)\*[rc]scale\}}",
                          body.group(1), re.M | re.I)
        if not match:
            raise BenchError(f"cannot read {name} of the filter from the netlist")
        values[name] = float(match.group(1)) * units[match.group(2).lower()] * scale
    return values["R1"], values["C1"], values["C2"]


# DTC
def dtc_deck(corner, codes):
    lines = head(corner, "model: DTC delay of each code")
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd 0 bias",
        "vfast fast 0 {vdd}",
        f"xdtc div {bus('code', 8)} ib_dtc divd vdd 0 dtc",
        "cload divd 0 3f",
        "vdivsrc divsrc 0 pulse({vdd} 0 50p 20p 20p 1.5n 3.2n)",
        "Ndivp div divsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Ndivn div divsrc 0 0 nmos_lvt nfin=4 l=21n",
        DTC_RESET,
    ]
    lines += bias_loads("ib_cp", "ib_uga", "ib_vtoi") + bit_levels(corner, "code", 0, 8)
    lines += [".control", "set noaskquit"]
    for code in codes:
        lines += alter_bits(corner, "code", code, 8)
        lines += [
            "tran 1p 1.2n",
            "let start = -1",
            "let fire = -1",
            f"meas tran start when v(div)={corner.vmid} rise=1",
            f"meas tran fire when v(divd)={corner.vmid} rise=1",
            "if start > 0 and fire > start",
            "  let delay = fire - start",
            f"  echo d{code} = $&delay",
            "end",
            "destroy all",
        ]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_dtc(corner, name, codes):
    values = ngspice(corner, name, dtc_deck(corner, codes), [f"d{c}" for c in codes])
    return {c: values[f"d{c}"] for c in codes}


def measure_dtc(corner):
    parts = split(list(range(DTC_CODES)), WORKERS)
    delays = {}
    for values in parallel([(run_dtc, (corner, f"dtc{k}", part)) for k, part in enumerate(parts)]):
        delays.update(values)
    table = np.array([delays[c] for c in range(DTC_CODES)])
    if table[-1] <= table[0]:
        raise BenchError("DTC delay does not grow from code 0 to 255")
    return table[0], table - table[0]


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
              f"let low = {-SAMPLER_SPAN}", f"let high = {SAMPLER_SPAN}",
              "let edges = vector(14)",
              f"let edges[0] = 0", f"let edges[1] = {vdd}", "let edges[2] = 0.8n", f"let edges[3] = {vdd}",
              "let edges[4] = 0.82n", "let edges[5] = 0", "let edges[6] = 2.2n", "let edges[7] = 0",
              "let edges[8] = 2.22n", f"let edges[9] = {vdd}", f"let edges[11] = {vdd}", "let edges[13] = 0",
              "let flips = 0", "let tries = 0", "let cleared = 1",
              "while tries < 14",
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
              "let threshold = (low + high)/2",
              "if cleared > 0 and flips > 0 and flips < 14",
              "  echo threshold = $&threshold",
              "end",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_sampler(corner):
    """Offset at the trim centre (divd this late reads as on time) and the
    mean trim step from the ends of the trim."""
    trims = (0, TRIM_CENTRE, 63)
    results = parallel([(ngspice, (corner, f"sampler{trim}", sampler_deck(corner, trim), ["threshold"]))
                        for trim in trims])
    threshold = {trim: values["threshold"] for trim, values in zip(trims, results)}
    step = (threshold[63] - threshold[0]) / 63
    if step <= 0:
        raise BenchError(f"sampler trim does not delay REF: thresholds {threshold}")
    return -threshold[TRIM_CENTRE], step


# PFD
def pfd_deck(corner, leads):
    lines = head(corner, "model: PFD net pulse near lock")
    lines += [
        "xpfd ref divd up upb dn dnb vdd 0 pfd",
        "cup up 0 1f", "cdn dn 0 1f", "cupb upb 0 1f", "cdnb dnb 0 1f",
        "vrefsrc refsrc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        "vdivdsrc divdsrc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        "Nrefp ref refsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Nrefn ref refsrc 0 0 nmos_lvt nfin=4 l=21n",
        "Ndivdp divd divdsrc vdd vdd pmos_lvt nfin=4 l=21n",
        "Ndivdn divd divdsrc 0 0 nmos_lvt nfin=4 l=21n",
    ]
    lines += [".control", "set noaskquit", "let edges = vector(6)", "let edges[0] = 0",
              f"let edges[1] = {corner.vdd}", f"let edges[3] = {corner.vdd}", "let edges[5] = 0"]
    half = corner.vmid
    for index, lead in enumerate((0.0,) + tuple(leads)):
        lines += [
            f"let edges[2] = {1e-9 + lead:.6e}",
            f"let edges[4] = {1.02e-9 + lead:.6e}",
            "alter @vdivdsrc[pwl] = edges",
            "tran 0.5p 1.6n",
            "let up_rise = -1", "let up_fall = -1", "let dn_rise = -1", "let dn_fall = -1",
            f"meas tran up_rise when v(up)={half} rise=1",
            f"meas tran up_fall when v(up)={half} fall=1",
            f"meas tran dn_rise when v(dn)={half} rise=1",
            f"meas tran dn_fall when v(dn)={half} fall=1",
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
def bias_deck(corner):
    """The ring's fixed header current through bias and vtoi from a dead
    start, fast high through 2 us and then low, and with fast low throughout.
    The header is a copy of the ring's own into a held supply node."""
    lines = head(corner, "model: ring current settling from a dead bias", ramp=True)
    body = [
        "xbias{s} ib_cp{s} ib_vtoi{s} ib_uga{s} ib_dtc{s} vmid{s} fast{s} vdd 0 bias",
        "xvtoi{s} vctrl ib_vtoi{s} ihdr_fixed{s} ihdr_tune{s} vdd 0 vtoi",
        "Nheader{s} supply{s} ihdr_fixed{s} vdd vdd pmos_slvt nfin=640 l=42n",
        "vsense{s} supply{s} 0 {{vdd - 0.2}}",
        "Nload_cp{s} ib_cp{s} ib_cp{s} 0 0 nmos_lvt nfin=1 l=42n",
        "Nload_uga{s} ib_uga{s} ib_uga{s} 0 0 nmos_lvt nfin=1 l=42n",
        "Nload_dtc{s} ib_dtc{s} ib_dtc{s} 0 0 nmos_lvt nfin=1 l=42n",
    ]
    for s in ("a", "b"):
        lines += [line.format(s=s) for line in body]
    lines += [f"vctrl vctrl 0 {corner.vmid}",
              "vfasta fasta 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0)",
              "vfastb fastb 0 0",
              ".control", "set noaskquit",
              "tran 20n 60u",
              "let current_a = -i(vsensea)", "let current_b = -i(vsenseb)",
              "meas tran fast_early find current_a at=1.9u",
              "meas tran fast_settled find current_a at=2u",
              "meas tran released find current_a at=6u",
              "meas tran final find current_a at=60u",
              "meas tran slow_early find current_b at=20u",
              "meas tran slow_late find current_b at=60u",
              "echo fast_early = $&fast_early", "echo fast_settled = $&fast_settled",
              "echo released = $&released", "echo final = $&final",
              "echo slow_early = $&slow_early", "echo slow_late = $&slow_late",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_bias(corner):
    names = ["fast_early", "fast_settled", "released", "final", "slow_early", "slow_late"]
    v = ngspice(corner, "bias", bias_deck(corner), names)
    if v["final"] <= 0:
        raise BenchError("no ring current from the bias")
    # With fast high, the share settled at 2 us gives the time constant.
    settled = v["fast_settled"] / v["final"]
    if not 0 < settled < 1:
        tau_fast = 2e-6 / 10
    else:
        tau_fast = -2e-6 / math.log(1 - settled)
    # With fast low from the start, the fast run's final value is the target.
    share = v["slow_late"] / v["final"]
    tau_slow = -60e-6 / math.log(1 - share) if 0 < share < 1 else 2e-6 / 10
    release = v["released"] / v["fast_settled"] - 1
    return {"tau_fast": tau_fast, "tau_slow": tau_slow, "release_step": release,
            "settled_2us": settled}


# MODEL
def plant_params(corner, vco, cp, r1c1c2, dtc, sampler, pfd, bias, pump_tables=None, vco_table=None):
    up, dn = pump_tables if pump_tables is not None else (cp["up"], cp["dn"])
    r1, c1, c2 = r1c1c2
    t0, delays = dtc
    offset, trim_step = sampler
    pfd_gain, reset = pfd
    return PlantParams(
        vdd=corner.vdd, vco_vctrl=vco["grid"], vco_freq=vco["table"] if vco_table is None else vco_table,
        icp_vctrl=cp["grid"], icp_up=up, icp_dn=dn * cp["seed_ratio"],
        r1=r1, c1=c1, c2=c2, dtc_t0=t0, dtc_delay=delays, trim_step=trim_step,
        sampler_offset=offset, pfd_reset=reset, pfd_gain=pfd_gain,
        leakage=-cp["leak"], bias_tau_fast=bias["tau_fast"], bias_tau_slow=bias["tau_slow"],
        bias_release_step=bias["release_step"], corner=corner.name,
        source={"vco": "transistors: bias, vtoi, ring, restore; bands away from the searched one scaled from its curve",
                "cp": "transistors: bias and pump; DN scaled by the worst of 8 mismatch seeds",
                "filter": "netlist values times the corner's rscale and cscale",
                "dtc": "transistors: bias and DTC, all 256 codes",
                "sampler": "transistors: offset and trim step by bisection",
                "pfd": "transistors: net pulse at -+2 ps and the reset pulse",
                "bias": "transistors: bias, vtoi and a copy of the fixed header",
                "noise": "first-build stand-ins for the sampled model's own noise"})


def loop_cases(corner, vco, cp, params, table):
    """Calibrate at each temperature where measured, run at each: the
    margin and bandwidth of every pairing. Returns the corner's own case
    and the list of all."""
    temps = [corner.temp] + [t for t in TEMPERATURE_ENDS if t != corner.temp]
    curves, pumps = {corner.temp: None}, {corner.temp: (cp["up"], cp["dn"])}
    centres = {corner.temp: vco["at_vmid"]}
    for t in temps[1:]:
        curves[t] = vco["at_ends"][t]
        pumps[t] = cp["at_ends"][t]
        centres[t] = vco["centre_ends"][t]
    r0, b0 = vco["searched"]

    def params_at(t):
        vco_table = np.array(params.vco_freq)
        if curves[t] is not None:
            vco_table[r0, b0] = curves[t]
        up, dn = pumps[t]
        return plant_params(corner, vco, cp, (params.r1, params.c1, params.c2),
                            (params.dtc_t0, params.dtc_delay), (params.sampler_offset, params.trim_step),
                            (params.pfd_gain, params.pfd_reset),
                            {"tau_fast": params.bias_tau_fast, "tau_slow": params.bias_tau_slow,
                             "release_step": params.bias_release_step},
                            pump_tables=(up, dn), vco_table=vco_table)

    cases = []
    for calibrated_at in temps:
        found = min(((r, b) for r in range(RANGES) for b in range(BANDS)),
                    key=lambda rb: abs(centres[calibrated_at][rb] - F_CENTRE))
        if found != (r0, b0):
            # Only the corner's searched band has its curve at the other temperatures.
            continue
        at_calibration = params_at(calibrated_at)
        code = calibration.calibrate(at_calibration, r0, b0, table)
        for running_at in temps:
            running = params_at(running_at)
            loop = linear_loop(running, r0, b0, code)
            cases.append({"calibrated": calibrated_at, "running": running_at, "code": code,
                          "loop": loop})
    own = next(c for c in cases if c["calibrated"] == corner.temp and c["running"] == corner.temp)
    return own, cases


def cold_start(corner, params):
    script = ROOT / "benches" / "logic.py"
    if not script.exists():
        return None
    path = corner.folder / "plant.json"
    params.to_json(path)
    out = corner.folder / "cold_start"
    result = subprocess.run([sys.executable, str(script), "--cold-start", str(path), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    (corner.folder / "cold_start.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"cold start through the logic failed: see {corner.folder / 'cold_start.log'}")
    return parse_figures(result.stdout, ["lock_us"])["lock_us"]


def main():
    started = time.time()
    corner = Corner.from_environment()
    spiceinit(corner.folder)
    table = calibration.read_table()

    vco = measure_vco(corner)
    cp = measure_cp(corner)
    dtc = measure_dtc(corner)
    sampler = measure_sampler(corner)
    pfd = measure_pfd(corner)
    bias = measure_bias(corner)
    params = plant_params(corner, vco, cp, filter_values(corner), dtc, sampler, pfd, bias)
    params.to_json(corner.folder / "plant.json")

    r0, b0 = vco["searched"]
    own, cases = loop_cases(corner, vco, cp, params, table)
    code = own["code"]
    loop = own["loop"]
    margins = [c["loop"].phase_margin() for c in cases]
    bandwidths = [c["loop"].bandwidth() for c in cases]
    design = calibration.design_gain(table)

    start_gain = calibration.gain_start()
    spur = spur_run(params, r0, b0, code, start_gain, seed=1)
    lock_us = cold_start(corner, params)

    figures = {
        "pm_deg": worst_low(margins),
        "bw_mhz": loop.bandwidth() / 1e6,
        "bw_low_mhz": min(bandwidths) / 1e6,
        "bw_high_mhz": max(bandwidths) / 1e6,
        "spur_dbc": spur["spur_dbc"],
        "dtc_gain_err_pre_pct": spur["dtc_gain_err_pre_pct"],
        "dtc_gain_err_post_pct": spur["dtc_gain_err_post_pct"],
        "icp_code": code,
        "loop_gain_rel": loop.loop_gain / design,
        "kvco_ghz_per_v": loop.kvco / 1e9,
        "icp_ua": loop.icp / params.pfd_gain * 1e6,
        "pfd_gain": params.pfd_gain,
        "h_spur": float(loop.magnitude(params.f_ref / 64)),
        "cp_seed_mismatch_pct": cp["seed_mismatch_pct"],
        "sampler_offset_ps": params.sampler_offset * 1e12,
        "dtc_lsb_ps": params.dtc_lsb * 1e12,
        "band": b0,
        "range": r0,
        "lock_vctrl": lock_vctrl(params, r0, b0, F_CENTRE),
        "gain_ideal": ideal_gain(params, F_CENTRE),
    }
    if lock_us is not None:
        figures["lock_us"] = lock_us
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for case in cases:
        print(f"# calibrated at {case['calibrated']:g} C, running at {case['running']:g} C: code {case['code']}, "
              f"margin {case['loop'].phase_margin():.2f} deg, bandwidth {case['loop'].bandwidth() / 1e6:.3f} MHz")
    if lock_us is None:
        print("# lock_us not printed: benches/logic.py, the cold start through the logic, is not there")
    print(f"# {time.time() - started:.0f} s")
    (corner.folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
