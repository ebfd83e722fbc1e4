import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for path in (str(ROOT / "benches"), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)

import spice  # noqa: E402
from model import noise as phase_noise  # noqa: E402
from model.loop import bandwidth_code  # noqa: E402
from model.measures import MeasureError, divd_input_copy  # noqa: E402
from model.noise import Profile  # noqa: E402
from spice import BenchError, figures, read_raw, waveforms  # noqa: E402

F_REF = 312.5e6
F_TARGET = 7.98e9
WORKERS = 2

# .noise sweeps: 1 kHz to 1 GHz, ten points a decade
NOISE_SWEEP = "dec 10 1e3 1e9"
PROFILE_LOW = 1e3
PROFILE_HIGH = 1e9
TUNING_OFFSET = 1e6

# RING TRANSIENTS
# 200 steps a cycle at 8 GHz, as jitter runs need, and reltol 1e-5 in the
# kicked runs: a kick moves the edges by 0.1 to 1 ps. At tt, 0.5 ps gave the
# same ring L(1 MHz) and rj within 0.07 % for 17 % more time.
STEP = 0.625e-12
SETTLE_CYCLES = 24
KICKS = 24
# Kicks 4.618 cycles apart leave one or two clean edges on each side of a
# kick after three cycles of settling. An edge's scatter there is about
# 0.05 fs against a shift of about 200 fs at tt, so one edge is enough.
KICK_SPACING = 4.618          # cycles; the fraction is the golden ratio's, so the kick phases fill the cycle
REFERENCE_REACH = 1.03        # the unkicked run's length over the kicked runs', for a period 3 % over its guess
KICK_CHARGE = 2e-15           # about 2 % of a node's swing charge
KICK_WIDTH = 2e-12
BIAS_POINTS = 24              # frozen .noise points over one cycle
RING_NODES = ("osc", "xring.node1", "xring.node2")
SUPPLY_NODE = "xring.supply"
WHITE_PROBE = 8e9             # where the frozen .noise reads white noise: at the carrier
FLICKER_PROBE = 1e6

# SENSITIVITY
SENSITIVITY_CURRENT = 40e-6
SENSITIVITY_VCTRL = 0.01
SENSITIVITY_STOP = 4e-9
SENSITIVITY_FROM = 2e-9

# DTC
DTC_PERIOD = 3.2e-9

# SAMPLER
# The integration time of the sense amplifier is not measured, so its input
# noise is integrated up to 10 GHz, the noise bandwidth of a 50 ps integration.
SAMPLER_BANDWIDTH = 1e10


@dataclass(frozen=True)
class LockPoint:
    """Where the loop sits when locked. band and range None: the band nearest
    7.98 GHz at VDD/2, as the search picks it. vctrl None: where that band
    runs at 7.98 GHz, or the window's nearer end."""

    band: int | None = None
    range: int | None = None
    vctrl: float | None = None
    icp_code: int | None = None   # None: the code that puts the bandwidth nearest 4 MHz
    dtc_code: int = 128
    trim: int = 32
    on_time: float = 20e-12       # pump on-time a cycle at lock: the PFD reset pulse

    def control_voltage(self, vdd):
        return vdd / 2 if self.vctrl is None else self.vctrl


# NETLIST
@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    name: str          # as ngspice names it in a noise plot, n.xring.xstage1.nup
    kind: str
    nodes: tuple       # drain, gate, source, bulk for a transistor


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} not found")
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{path}: .subckt {tokens[1]} inside {current.name}")
            ports = [t.lower() for t in tokens[2:] if "=" not in t]
            current = Subcircuit(tokens[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{path}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise BenchError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def instance(subcircuits, cell, name, nets):
    """Instance line of cell with its ports taken by name from nets."""
    if cell not in subcircuits:
        raise BenchError(f"cell {cell} is not in the netlist")
    ports = subcircuits[cell].ports
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"no net for port(s) {missing} of {cell}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def flatten(subcircuits, cell, path, nets):
    """Devices of one instance as ngspice flattens them."""
    sub = subcircuits[cell]
    mapping = dict(zip(sub.ports, (nets[port] for port in sub.ports)))

    def node(name):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{path}.{name}"

    devices = []
    for line in sub.body:
        tokens = line.split()
        name = tokens[0].lower()
        letter = name[0]
        if letter == "x":
            positional = [t for t in tokens[1:] if "=" not in t]
            child = positional[-1].lower()
            if child not in subcircuits:
                raise BenchError(f"{cell}: instance {name} of unknown cell {child}")
            child_nets = dict(zip(subcircuits[child].ports, (node(t) for t in positional[:-1])))
            devices += flatten(subcircuits, child, f"{path}.{name}", child_nets)
        elif letter == "n":
            devices.append(Device(f"n.{path}.{name}", "n", tuple(node(t) for t in tokens[1:5])))
        elif letter == "r":
            devices.append(Device(f"r.{path}.{name}", "r", tuple(node(t) for t in tokens[1:3])))
    return devices


def device_noise(plot, devices, where):
    """Output noise densities of each device: (total, flicker), as densities."""
    result = {}
    for device in devices:
        key = f"onoise_{device.name}"
        if key not in plot:
            raise BenchError(f"{where}: no noise of {device.name}")
        flicker = plot.get(f"{key}_1overf", np.zeros_like(plot[key]))
        result[device.name] = (plot[key], flicker)
    return result


def group_psd(noise, names):
    """Sum of the PSDs of the devices named, per frequency."""
    total = 0.0
    for name in names:
        total = total + noise[name][0] ** 2
    return np.asarray(total, dtype=float)


# WAVEFORMS
def crossings(time, voltage, level, rising=True):
    above = voltage > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def mid_level(time, voltage, start):
    """Middle of a swing after start. The ring swings from vss to its supply,
    well below VDD, so VDD/2 can sit at the top of the swing."""
    window = voltage[time >= start]
    if window.size < 10:
        raise BenchError(f"no waveform after {start:.3g} s")
    return 0.5 * (float(window.max()) + float(window.min()))


def mean_frequency(edges, start, least=9):
    edges = edges[edges >= start]
    if edges.size < least:
        raise BenchError(f"only {edges.size} edges after {start:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# IMPULSE SENSITIVITY
def kick_times(period, start):
    return start + np.arange(KICKS) * KICK_SPACING * period


def ring_period(edges, start):
    """Median period of the edges after start."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < 10:
        raise BenchError(f"only {edges.size} ring edges after {start:.3g} s")
    return float(np.median(np.diff(edges)))


def kick_signs(count=KICKS):
    # Kicks alternate in sign so the phase they leave does not pile up over the run.
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def isf_from_edges(reference, kicked, kicks, charges, settle_cycles=3):
    """Phase in the cycle (0 to 1, from a reference rising edge) and
    sensitivity h in rad/C of each kick of the given charge. Charge in and
    an earlier edge make h > 0. Edges within settle_cycles after a kick are
    left out, and at least one clean edge must remain on each side."""
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(kicks))
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 20 or kicked.size < reference.size - 1:
        raise BenchError(f"{reference.size} reference and {kicked.size} kicked edges")
    count = min(reference.size, kicked.size)
    period = float(np.median(np.diff(reference)))
    delta = kicked[:count] - reference[:count]
    if np.max(np.abs(delta)) > period / 4:
        raise BenchError("kicked edges are more than a quarter period off the reference: "
                              "a kick too large, or an edge lost")
    times = reference[:count]
    bounds = np.concatenate(([times[0] - period], kicks, [times[-1] + period]))
    phases, sensitivity = [], []
    for k, kick in enumerate(kicks):
        before = (times > bounds[k] + settle_cycles * period) & (times < kick)
        after = (times > kick + settle_cycles * period) & (times < bounds[k + 2])
        if k == 0:
            before = (times > kick - 2 * settle_cycles * period) & (times < kick)
        if before.sum() < 1 or after.sum() < 1:
            raise BenchError(f"kick {k}: no clean edge on one side of it")
        shift = np.mean(delta[after]) - np.mean(delta[before])
        last = times[times <= kick]
        if last.size == 0:
            raise BenchError(f"kick {k} comes before the first edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
        sensitivity.append(-2 * math.pi * shift / period / charges[k])
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def periodic_interp(phases, values, x):
    return np.interp(np.asarray(x) % 1.0, phases, values, period=1.0)


# RING PHASE NOISE
def ring_spectrum(white, flicker_terms, f):
    """S_phi of the ring: white is the cycle mean of sum_d h^2 S_white (rad^2/s^2/Hz);
    flicker_terms are the cycle means of h sqrt(S_flicker) at FLICKER_PROBE, one a
    device, so each device's slow noise adds coherently over the cycle."""
    f = np.asarray(f, dtype=float)
    omega2 = (2 * math.pi * f) ** 2
    flicker = float(np.sum(np.square(flicker_terms)))
    return white / omega2 + flicker * (FLICKER_PROBE / f) / omega2, flicker


def flicker_corner(white, flicker):
    """Offset where the ring's 1/f^3 part meets its 1/f^2 part."""
    if white <= 0:
        raise BenchError("ring white noise is zero")
    return FLICKER_PROBE * flicker / white


# DECKS
def passive(token, params):
    """Value of a passive written {3.477k*rscale} or 3.477k."""
    token = token.strip("{}")
    factor = 1.0
    parts = token.split("*")
    for part in parts[1:]:
        if part not in params:
            raise BenchError(f"unknown parameter {part} in {token}")
        factor *= params[part]
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", parts[0].lower())
    if not match:
        raise BenchError(f"cannot read value {token}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale * factor


class Corner:
    def __init__(self, folder, header, netlist, vdd, point):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        if not self.header.is_file():
            raise BenchError(f"header {self.header} not found")
        self.vdd = float(vdd)
        self.point = point
        self.cells = read_netlist(self.netlist)
        for cell in ("bias", "vtoi", "ring", "restore", "cp", "uga", "lf", "dtc", "sampler"):
            if cell not in self.cells:
                raise BenchError(f"cell {cell} is not in {self.netlist}")
        text = self.header.read_text()
        match = re.search(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
        if not match:
            raise BenchError(f"{self.header}: no .temp line")
        self.temperature = float(match.group(1))
        self.params = {}
        for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I):
            self.params[name.lower()] = float(value)
        for name in ("rscale", "cscale"):
            if name not in self.params:
                raise BenchError(f"{self.header}: no .param {name}")
        self.nets = {"ib_cp": "ib_cp", "ib_vtoi": "ib_vtoi", "ib_uga": "ib_uga", "ib_dtc": "ib_dtc",
                     "vmid": "vmid", "fast": "0", "vdd": "vdd", "vss": "0", "vctrl": "vctrl",
                     "ihdr": "ihdr", "ihdr_fixed": "ihdr_fixed", "ihdr_tune": "ihdr_tune",
                     "osc": "osc", "clk": "clk"}
        self.nets.update({f"band{bit}": f"band{bit}" for bit in range(4)})
        self.nets.update({f"range{bit}": f"range{bit}" for bit in range(2)})

    @property
    def has_range(self):
        return "range0" in self.cells["ring"].ports

    def icp_bits(self):
        return len([port for port in self.cells["cp"].ports if re.fullmatch(r"icp\d", port)])

    def start(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", "vdd vdd 0 {vdd}"]

    def levels(self, prefix, value, width):
        return [f"v{prefix}{bit} {prefix}{bit} 0 {self.vdd * ((value >> bit) & 1)}" for bit in range(width)]

    def bias(self, loads):
        # ib_vtoi is the fixed header's gate line, a voltage, so it is never loaded.
        lines = [instance(self.cells, "bias", "xbias", self.nets)]
        lines += [f"nload_{net} {net} {net} 0 0 nmos_lvt nfin=2 l=42n" for net in loads]
        return lines

    def oscillator(self, band, range_code, vctrl):
        nets = dict(self.nets, ib="ib_vtoi")
        lines = self.bias(loads=("ib_cp", "ib_uga", "ib_dtc")) + [
            instance(self.cells, "vtoi", "xvtoi", nets),
            # the ring on its own source, which reads the headers' current
            "vdd_ring vdd_ring 0 {vdd}",
            instance(self.cells, "ring", "xring", dict(nets, vdd="vdd_ring")),
            instance(self.cells, "restore", "xrestore", nets),
            "cload clk 0 4f",       # divider and output buffer behind restore
            f"vctrl vctrl 0 dc {vctrl} ac 1",
        ]
        lines += self.levels("band", band, 4)
        if self.has_range:
            lines += self.levels("range", range_code, 2)
        return lines

    def oscillator_devices(self):
        nets = dict(self.nets, ib="ib_vtoi")
        return {"bias": flatten(self.cells, "bias", "xbias", self.nets),
                "vtoi": flatten(self.cells, "vtoi", "xvtoi", nets),
                "ring": flatten(self.cells, "ring", "xring", dict(nets, vdd="vdd_ring"))}

    def ring_start(self):
        # .ic without uic: bias and vtoi start at their operating point and
        # the ring's nodes start apart, so it never sits at its balanced point.
        return [f".ic v(xring.node1)=0 v(xring.node2)={self.vdd} v(osc)=0"]

    def filter_values(self):
        values = {}
        for line in self.cells["lf"].body:
            tokens = line.split()
            if tokens[0].lower() in ("r1", "c1", "c2"):
                values[tokens[0].lower()] = passive(tokens[3], self.params)
        if len(values) != 3:
            raise BenchError(f"R1, C1 and C2 not all found in lf: {sorted(values)}")
        return values["r1"], values["c1"], values["c2"]


def finish(lines):
    return "\n".join(lines + ["echo RUN COMPLETE", ".endc", ".end"]) + "\n"


# BAND SEARCH
COARSE_BANDS = (0, 5, 10, 15)


def band_sweep(corner, vctrl, pairs, name):
    """Frequency of each (range, band) at vctrl; a setting with fewer than
    four edges in 1.5 ns (under about 2.5 GHz) is left out."""
    lines = corner.start(f"noise bench: band sweep {name}") + corner.oscillator(0, 0, vctrl)
    lines += corner.ring_start() + [".options method=trap", ".control", "set noaskquit"]
    for range_code, band in pairs:
        lines += [f"alter vband{bit} dc={corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
        if corner.has_range:
            lines += [f"alter vrange{bit} dc={corner.vdd * ((range_code >> bit) & 1)}" for bit in range(2)]
        lines += ["tran 1p 2.2n 0 1p", f"wrdata band_{range_code}_{band}.txt v(osc)", "destroy all"]
    folder = corner.folder / f"bands_{name}"
    spice.run(folder, finish(lines))
    table = {}
    for range_code, band in pairs:
        time, columns = waveforms(folder / f"band_{range_code}_{band}.txt", ["osc"])
        edges = crossings(time, columns["osc"], mid_level(time, columns["osc"], 0.7e-9))
        if edges[edges >= 0.7e-9].size >= 4:
            table[(range_code, band)] = mean_frequency(edges, 0.7e-9, least=4)
    return table


def band_candidates(table, ranges):
    """Bands next to 7.98 GHz in each range, from the coarse points by
    interpolation of log f over the band code."""
    wanted = set()
    for range_code in ranges:
        known = sorted((band, f) for (r, band), f in table.items() if r == range_code)
        if len(known) < 2:
            continue
        bands = np.array([band for band, _ in known], dtype=float)
        logs = np.log([f for _, f in known])
        if np.any(np.diff(logs) >= 0):
            raise BenchError(f"range {range_code}: frequency not falling with the band: {known}")
        guess = float(np.interp(-math.log(F_TARGET), -logs, bands))
        for band in range(int(math.floor(guess)) - 1, int(math.ceil(guess)) + 2):
            if 0 <= band <= 15 and (range_code, band) not in table:
                wanted.add((range_code, band))
    return sorted(wanted)


def band_search(corner, vctrl, pool):
    """The range and band nearest 7.98 GHz at vctrl, and the frequencies seen."""
    ranges = [corner.point.range] if corner.point.range is not None else (
        [0, 1, 2, 3] if corner.has_range else [0])
    table = {}
    for stage, pairs in (("coarse", [(r, b) for r in ranges for b in COARSE_BANDS]), ("fine", None)):
        if pairs is None:
            pairs = band_candidates(table, ranges)
        jobs = [pairs[index::WORKERS] for index in range(WORKERS)]
        for found in [pool.submit(band_sweep, corner, vctrl, job, f"{stage}{index}")
                      for index, job in enumerate(jobs) if job]:
            table.update(found.result())
    if not table:
        raise BenchError(f"{corner.folder}: no band runs above 2.5 GHz")
    return min(table, key=lambda key: abs(table[key] - F_TARGET)), table


# LOCK VOLTAGE
WINDOW_MARGIN = 0.2


def lock_vctrl(corner, band, range_code):
    """vctrl where the band runs at 7.98 GHz, interpolated over the tuning
    window; the window's nearer end when the band does not reach it."""
    points = np.linspace(WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN, 5)
    lines = corner.start("noise bench: lock voltage") + corner.oscillator(band, range_code, points[0])
    lines += corner.ring_start() + [".options method=trap", ".control", "set noaskquit"]
    for index, vctrl in enumerate(points):
        lines += [f"alter vctrl dc={vctrl:.6f}", "tran 1p 2.5n 0 1p", f"wrdata point_{index}.txt v(osc)",
                  "destroy all"]
    folder = corner.folder / "lock"
    spice.run(folder, finish(lines))
    frequency = []
    for index in range(points.size):
        time, columns = waveforms(folder / f"point_{index}.txt", ["osc"])
        edges = crossings(time, columns["osc"], mid_level(time, columns["osc"], 0.7e-9))
        frequency.append(mean_frequency(edges, 0.7e-9, least=4))
    frequency = np.array(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{folder}: frequency not rising with vctrl: {frequency}")
    if not frequency[0] <= F_TARGET <= frequency[-1]:
        end = 0 if F_TARGET < frequency[0] else -1
        return float(points[end]), False, float(frequency[end])
    return float(np.interp(F_TARGET, frequency, points)), True, F_TARGET


# FREQUENCY SENSITIVITY
SENSITIVITY_CASES = ("nominal", "current_up", "current_down", "vctrl_up", "vctrl_down")


def sensitivity(corner, band, range_code, vctrl):
    """f, df/dI of the ring's supply current and K_vco, from five transients."""
    lines = corner.start("noise bench: frequency sensitivity") + corner.oscillator(band, range_code, vctrl)
    lines += [f"iinject 0 {SUPPLY_NODE} dc 0"] + corner.ring_start()
    lines += [".options method=trap", ".control", "set noaskquit"]
    settings = {"nominal": (0, vctrl), "current_up": (SENSITIVITY_CURRENT, vctrl),
                "current_down": (-SENSITIVITY_CURRENT, vctrl),
                "vctrl_up": (0, vctrl + SENSITIVITY_VCTRL), "vctrl_down": (0, vctrl - SENSITIVITY_VCTRL)}
    for name in SENSITIVITY_CASES:
        current, control = settings[name]
        lines += [f"alter iinject dc={current}", f"alter vctrl dc={control}",
                  f"tran {STEP} {SENSITIVITY_STOP} 0 {STEP}",
                  f"wrdata {name}.txt v(osc) v({SUPPLY_NODE}) i(vdd_ring)", "destroy all"]
    folder = corner.folder / "sensitivity"
    spice.run(folder, finish(lines))
    frequency, supply, current = {}, {}, {}
    for name in SENSITIVITY_CASES:
        time, columns = waveforms(folder / f"{name}.txt", ["osc", "supply", "current"])
        level = mid_level(time, columns["osc"], SENSITIVITY_FROM)
        frequency[name] = mean_frequency(crossings(time, columns["osc"], level), SENSITIVITY_FROM)
        window = time >= SENSITIVITY_FROM
        span = time[-1] - time[window][0]
        supply[name] = float(np.trapezoid(columns["supply"][window], time[window]) / span)
        current[name] = -float(np.trapezoid(columns["current"][window], time[window]) / span)
    dfdi = (frequency["current_up"] - frequency["current_down"]) / (2 * SENSITIVITY_CURRENT)
    kvco = (frequency["vctrl_up"] - frequency["vctrl_down"]) / (2 * SENSITIVITY_VCTRL)
    if dfdi <= 0 or kvco <= 0:
        raise BenchError(f"df/dI {dfdi:.3g} Hz/A or K_vco {kvco:.3g} Hz/V not positive")
    return {"f_vco": frequency["nominal"], "dfdi": dfdi, "kvco": kvco, "supply": supply["nominal"],
            "header_current": current["nominal"]}


# RING: REFERENCE AND KICKED RUNS
def isf_run(corner, band, range_code, vctrl, period, target, reach=1.0):
    """One transient; target None is the unkicked reference, which runs
    `reach` times as long as the kicked runs."""
    start = SETTLE_CYCLES * period
    kicks = kick_times(period, start)
    stop = reach * (kicks[-1] + (KICK_SPACING + 2) * period)
    lines = corner.start(f"noise bench: ring kicks into {target or 'nothing'}")
    lines += corner.oscillator(band, range_code, vctrl) + corner.ring_start()
    if target:
        points = ["0 0"]
        for kick, sign in zip(kicks, kick_signs()):
            height = sign * 2 * KICK_CHARGE / KICK_WIDTH
            points += [f"{kick - KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {height:.6e}",
                       f"{kick + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick 0 {target} pwl({' '.join(points)})")
    lines += [".options method=trap reltol=1e-5", ".control", "set noaskquit",
              f"tran {STEP} {stop:.6e} 0 {STEP}"]
    nodes = " ".join(f"v({node})" for node in RING_NODES + (SUPPLY_NODE,))
    name = (target or "reference").replace(".", "_")
    lines.append(f"wrdata {name}.txt {nodes}")
    folder = corner.folder / f"ring_{name}"
    spice.run(folder, finish(lines))
    time, columns = waveforms(folder / f"{name}.txt", ["osc", "node1", "node2", "supply"])
    return {"time": time, "columns": columns, "kicks": kicks}


# RING: DEVICE NOISE AT THE CYCLE'S BIAS POINTS
def frozen_noise(corner, band, range_code, vctrl, reference, isf):
    """Each ring device's noise, weighted by the sensitivity of the nodes it
    drives, at BIAS_POINTS points of one cycle. The ring's nodes and supply are
    held by sources at their values from the reference run, and the output is
    sum_j h_j(t) i(hold_j), so a device that drives two nodes is weighted by
    the difference of their sensitivities."""
    edges = reference["edges"]
    period = float(np.median(np.diff(edges)))
    first = edges[np.searchsorted(edges, reference["kicks"][KICKS // 2])]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = first + phases * period
    held = RING_NODES + (SUPPLY_NODE,)
    columns = [reference["columns"][key] for key in ("osc", "node1", "node2", "supply")]
    voltages = np.array([[np.interp(t, reference["time"], column) for column in columns] for t in times])
    weights = np.array([[periodic_interp(*isf[node], x) for node in held] for x in phases])

    lines = corner.start("noise bench: ring device noise over one cycle")
    lines += corner.oscillator(band, range_code, vctrl)
    names = [f"vhold{index}" for index in range(len(held))]
    for index, node in enumerate(held):
        lines.append(f"{names[index]} {node} 0 dc {voltages[0, index]:.6f}")
    previous = "0"
    for index in range(len(held)):
        lines.append(f"hweight{index} weight{index} {previous} {names[index]} 1")
        previous = f"weight{index}"
    lines += [".options sparse", ".control", "set noaskquit", "set filetype=ascii"]
    for k in range(BIAS_POINTS):
        for index in range(len(held)):
            lines += [f"alter {names[index]} dc={voltages[k, index]:.6f}",
                      f"alter hweight{index} gain={weights[k, index]:.6e}"]
        lines += [f"noise v({previous}) vctrl lin 2 {FLICKER_PROBE:g} {WHITE_PROBE:g} 1",
                  f"write point{k}.txt noise1.all", "destroy all"]
    folder = corner.folder / "ring_frozen"
    spice.run(folder, finish(lines))

    devices = [device for device in corner.oscillator_devices()["ring"] if is_stage(device)]
    sensitivity_of = dict(zip(held, range(len(held))))
    white = np.zeros(BIAS_POINTS)
    coherent = {device.name: np.zeros(BIAS_POINTS) for device in devices}
    bounded = set()
    for k in range(BIAS_POINTS):
        plot = read_raw(folder / f"point{k}.txt")[0]
        noise = device_noise(plot, devices, folder / f"point{k}.txt")
        for device in devices:
            total, flicker = noise[device.name]
            white[k] += max(total[1] ** 2 - flicker[1] ** 2, 0.0)
            magnitude = flicker[0]
            sign = 1.0
            if device.kind == "n":
                drain, source = device.nodes[0], device.nodes[2]
                ends = []
                for node in (drain, source):
                    if node in sensitivity_of:
                        ends.append(weights[k, sensitivity_of[node]])
                    elif node in ("0", "vdd", "vdd_ring"):
                        ends.append(0.0)
                    else:
                        ends.append(None)
                if None in ends:
                    bounded.add(device.name)
                else:
                    sign = 1.0 if ends[0] - ends[1] >= 0 else -1.0
            coherent[device.name][k] = sign * magnitude
    flicker_terms = np.array([np.mean(values) if name not in bounded else np.mean(np.abs(values))
                              for name, values in coherent.items()])
    return {"white": float(np.mean(white)), "flicker_terms": flicker_terms,
            "bounded": sorted(bounded), "phases": phases, "voltages": voltages}


def is_stage(device):
    return device.name.split(".")[2].startswith("xstage") if device.name.count(".") >= 3 else False


def is_header(device):
    return device.name.split(".")[1] == "xring" and not is_stage(device)


# TUNING PATH
def tuning_noise(corner, band, range_code, vctrl, supply, node_means):
    """Noise current of bias, vtoi and headers into the ring's supply, the
    supply held at its mean over the cycle. The ring's nodes are held too,
    and its stages' own noise is left out here: the kicks account for it."""
    lines = corner.start("noise bench: tuning path into the ring supply")
    lines += corner.oscillator(band, range_code, vctrl)
    for index, node in enumerate(RING_NODES):
        lines.append(f"vnode{index} {node} 0 dc {node_means[index]:.6f}")
    lines += [f"vsupply_hold {SUPPLY_NODE} 0 dc {supply:.6f}", "hsupply supply_current 0 vsupply_hold 1",
              ".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              f"noise v(supply_current) vctrl {NOISE_SWEEP} 1", "write tuning.txt noise1.all"]
    folder = corner.folder / "tuning"
    spice.run(folder, finish(lines))
    plot = read_raw(folder / "tuning.txt")[0]
    devices = corner.oscillator_devices()
    groups = {"bias": devices["bias"], "vtoi": devices["vtoi"],
              "headers": [device for device in devices["ring"] if is_header(device)]}
    psd = {}
    for group, members in groups.items():
        if not members:
            raise BenchError(f"no devices in group {group}")
        psd[group] = group_psd(device_noise(plot, members, folder), [d.name for d in members])
    return {"frequency": plot["frequency"], "current_psd": psd, "vctrl_referred": plot["inoise_spectrum"]}


# FILTER
def filter_noise(corner, vctrl):
    """Noise at vctrl from the filter with the pump off (open circuit) and the
    hold buffer idle. A 1 TOhm noiseless resistor sets vctrl's DC level."""
    nets = dict(corner.nets, vhold="0", hold_hi="0", hold_lo="0")
    lines = corner.start("noise bench: filter noise at vctrl")
    lines += [instance(corner.cells, "lf", "xlf", nets), f"vmid vmid 0 dc {corner.vdd / 2}",
              f"vlevel level 0 dc {vctrl} ac 1", "rlevel level vctrl 1e12 noisy=0",
              ".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              f"noise v(vctrl) vlevel {NOISE_SWEEP} 1", "write filter.txt noise1.all"]
    folder = corner.folder / "filter"
    spice.run(folder, finish(lines))
    plot = read_raw(folder / "filter.txt")[0]
    devices = flatten(corner.cells, "lf", "xlf", nets)
    noise = device_noise(plot, devices, folder)
    r1 = [device.name for device in devices if device.name == "r.xlf.r1"]
    if not r1:
        raise BenchError("no R1 in lf")
    return {"frequency": plot["frequency"], "total": plot["onoise_spectrum"] ** 2,
            "r1": group_psd(noise, r1)}


# PUMP
def pump_lines(corner, title, vctrl, code):
    nets = dict(corner.nets, up="up", upb="upb", dn="dn", dnb="dnb", cp_en="vdd", ib="ib_cp",
                ib_uga="ib_uga", **{f"icp{bit}": f"icp{bit}" for bit in range(6)})
    lines = corner.start(title) + corner.bias(loads=("ib_dtc",))
    lines += [instance(corner.cells, "cp", "xcp", nets),
              f"vup up 0 {corner.vdd}", "vupb upb 0 0", f"vdn dn 0 {corner.vdd}", "vdnb dnb 0 0",
              f"vout vctrl 0 dc {vctrl} ac 1", "hpump pump_current 0 vout 1"]
    lines += corner.levels("icp", code, corner.icp_bits())
    devices = flatten(corner.cells, "bias", "xbias", corner.nets) + flatten(corner.cells, "cp", "xcp", nets)
    return lines, devices


def pump_table(corner, vctrl):
    """I_cp of every code, UP alone into vctrl held at the lock voltage."""
    bits = corner.icp_bits()
    folder = corner.folder / "pump_codes"
    lines, _ = pump_lines(corner, "noise bench: charge pump current by code", vctrl, 0)
    lines[lines.index("vdnb dnb 0 0")] = f"vdnb dnb 0 {corner.vdd}"
    lines[lines.index(f"vdn dn 0 {corner.vdd}")] = "vdn dn 0 0"
    lines += [".control", "set noaskquit"]
    for code in range(2 ** bits):
        lines += [f"alter vicp{bit} dc={corner.vdd * ((code >> bit) & 1)}" for bit in range(bits)]
        lines += ["op", "let up_current = i(vout)", f"echo up_{code} = $&up_current", "destroy all"]
    names = [f"up_{code}" for code in range(2 ** bits)]
    values = figures(spice.run(folder, finish(lines)), names, folder)
    table = {code: values[name] for code, name in enumerate(names)}
    if min(table.values()) <= 0:
        raise BenchError(f"{folder}: a code's UP current is not positive: {table}")
    return table


def pump(corner, vctrl, code):
    """I_cp at the code (UP alone, DN alone), then the noise of the output
    current with UP and DN both on, vctrl held."""
    folder = corner.folder / "pump"
    lines, devices = pump_lines(corner, "noise bench: charge pump noise with UP and DN on", vctrl, code)
    lines += [".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              "alter vdn dc=0", f"alter vdnb dc={corner.vdd}", "op",
              "let up_current = i(vout)", "echo up_current = $&up_current", "destroy all",
              f"alter vdn dc={corner.vdd}", "alter vdnb dc=0", "alter vup dc=0", f"alter vupb dc={corner.vdd}",
              "op", "let down_current = -i(vout)", "echo down_current = $&down_current", "destroy all",
              f"alter vup dc={corner.vdd}", "alter vupb dc=0",
              f"noise v(pump_current) vout {NOISE_SWEEP} 1", "write pump.txt noise1.all"]
    values = figures(spice.run(folder, finish(lines)), ["up_current", "down_current"], folder)
    up, down = values["up_current"], values["down_current"]
    if up <= 0 or down <= 0:
        raise BenchError(f"pump code {code}: UP {up:.3g} A, DN {down:.3g} A, expected both positive")
    plot = read_raw(folder / "pump.txt")[0]
    noise = device_noise(plot, devices, folder)
    total = sum(noise[d.name][0] ** 2 for d in devices)
    flicker = sum(noise[d.name][1] ** 2 for d in devices)
    return {"frequency": plot["frequency"], "white": np.maximum(total - flicker, 0.0), "flicker": flicker,
            "code": code, "icp": 0.5 * (up + down), "mismatch": (up - down) / (0.5 * (up + down))}


# DTC
def dtc_lines(corner, title, div_source, loads=False):
    nets = dict(corner.nets, div="div", ib="ib_dtc", divd="divd", **{f"code{bit}": f"code{bit}" for bit in range(8)})
    lines = corner.start(title) + corner.bias(loads=("ib_cp", "ib_uga"))
    lines += [instance(corner.cells, "dtc", "xdtc", nets), div_source]
    if loads:
        # The run latch starts reset, as in the loop, and rshunt gives the
        # copies' floating internal nodes a path to ground.
        lines += divd_loads(corner) + [".options rshunt=1e12", ".ic v(xdtc.run)=0 v(xdtc.sense)=0 v(divd)=0"]
    else:
        # The sampler's copy reaches no operating point with the sparse
        # solver that .noise needs, so the .noise runs keep a capacitor on
        # divd. They hold the ramp or sit in reset, where divd's load does
        # not reach the ramp or the threshold.
        lines += ["cdivd divd 0 3f"]
    lines += corner.levels("code", corner.point.dtc_code, 8)
    return lines


def divd_loads(corner):
    """divd into copies of the sampler's divd delay line and the PFD's divd
    inverters, the loads it drives in the loop."""
    try:
        text = corner.netlist.read_text()
        copies = divd_input_copy(text, "sampler") + divd_input_copy(text, "pfd")
    except MeasureError as error:
        raise BenchError(f"divd loads: {error}") from None
    return ["xsampler_input divd vdd 0 sampler_input", "xpfd_input divd vdd 0 pfd_input"] + copies


def dtc_transient(corner):
    """Ramp slope and length and divd's slope from one transient with divd's
    loads, and the threshold inverter's trip point. The noise parameters do
    not move them, so the run with excess channel noise takes them from the
    kit's run."""
    folder = corner.folder / "dtc"
    vdd = corner.vdd
    # The edge of code 128 comes at most 0.7 ns after div's, which falls at 1.8 ns.
    source = f"vdiv div 0 dc 0 ac 1 pulse(0 {vdd} 0.2n 20p 20p 1.6n {DTC_PERIOD})"
    lines = dtc_lines(corner, "noise bench: DTC ramp with divd's loads", source, loads=True)
    lines += [".options method=trap", ".control", "set noaskquit",
              "tran 0.5p 1.6n 0 0.5p", "wrdata ramp.txt v(div) v(xdtc.ramp) v(divd)"]
    spice.run(folder / "ramp", finish(lines))

    lines = dtc_lines(corner, "noise bench: DTC ramp current and threshold", f"vdiv div 0 dc {vdd}")
    lines += [f"vramp xdtc.ramp 0 dc {vdd / 2} ac 1", "hramp ramp_current 0 vramp 1",
              ".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              f"dc vramp 0 {vdd} 1m", "wrdata trip.txt v(xdtc.sense)", "destroy all"]
    spice.run(folder / "trip", finish(lines))
    volts, columns = waveforms(folder / "trip" / "trip.txt", ["sense"])
    trip = crossings(volts, columns["sense"], vdd / 2, rising=False)
    if trip.size != 1:
        trip = crossings(volts, columns["sense"], vdd / 2, rising=True)
    if trip.size != 1:
        raise BenchError(f"{folder}: the threshold inverter crosses VDD/2 {trip.size} times")
    threshold = float(trip[0])

    time, columns = waveforms(folder / "ramp" / "ramp.txt", ["div", "ramp", "divd"])
    start = crossings(time, columns["div"], vdd / 2)
    cross = crossings(time, columns["ramp"], threshold, rising=False)
    if start.size < 1:
        raise BenchError(f"{folder}: no div edge")
    cross = cross[cross > start[0]]
    if cross.size < 1:
        raise BenchError(f"{folder}: the ramp never reached the threshold {threshold:.3f} V")
    slope = float(np.interp(cross[0], time[1:], np.diff(columns["ramp"]) / np.diff(time)))
    ramp_time = float(cross[0] - start[0])
    if slope >= 0:
        raise BenchError(f"{folder}: ramp slope {slope:.3g} V/s at the threshold, expected falling")
    output = crossings(time, columns["divd"], vdd / 2)
    output = output[output > start[0]]
    if output.size < 1:
        raise BenchError(f"{folder}: no divd edge after the div edge")
    output_slope = float(np.interp(output[0], time[1:], np.diff(columns["divd"]) / np.diff(time)))
    if output_slope <= 0:
        raise BenchError(f"{folder}: divd slope {output_slope:.3g} V/s at VDD/2, expected rising")

    return {"slope": abs(slope), "ramp_time": ramp_time, "threshold": threshold, "output_slope": output_slope}


def dtc(corner, transient):
    """The noise of the ramp current and of the threshold with the ramp held
    at the trip point, and the start level's noise in reset, beside the
    transient's figures (dtc_transient)."""
    folder = corner.folder / "dtc"
    vdd = corner.vdd
    threshold = transient["threshold"]
    source = f"vdiv div 0 dc 0 ac 1 pulse(0 {vdd} 0.2n 20p 20p 1.6n {DTC_PERIOD})"
    lines = dtc_lines(corner, "noise bench: DTC start level", source)
    lines += [".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              "noise v(xdtc.ramp) vdiv dec 10 1e3 1e12 1", "write start.txt noise1.all"]
    spice.run(folder / "start", finish(lines))

    lines = dtc_lines(corner, "noise bench: DTC ramp current and threshold", f"vdiv div 0 dc {vdd}")
    lines += [f"vramp xdtc.ramp 0 dc {threshold:.6f} ac 1", "hramp ramp_current 0 vramp 1",
              ".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              "op", "let ramp_current = i(vramp)", "echo ramp_current = $&ramp_current",
              "noise v(ramp_current) vramp dec 10 1e3 1e12 1", "write current.txt noise1.all", "destroy all",
              "noise v(xdtc.sense) vramp dec 10 1e3 1e12 1", "write threshold.txt noise1.all"]
    current = abs(figures(spice.run(folder / "held", finish(lines)), ["ramp_current"], folder)["ramp_current"])

    devices = (flatten(corner.cells, "bias", "xbias", corner.nets)
               + flatten(corner.cells, "dtc", "xdtc", dict(corner.nets, div="div", ib="ib_dtc", divd="divd",
                                                           **{f"code{bit}": f"code{bit}" for bit in range(8)})))
    spectra = {}
    for name, run in (("current", "held"), ("threshold", "held"), ("start", "start")):
        path = folder / run / f"{name}.txt"
        plot = read_raw(path)[0]
        noise = device_noise(plot, devices, path)
        bias = group_psd(noise, [d.name for d in devices if d.name.split(".")[1] == "xbias"])
        total = plot["onoise_spectrum"] ** 2
        if name == "threshold":
            gain = plot["onoise_spectrum"][0] / plot["inoise_spectrum"][0]
            total, bias = total / gain ** 2, bias / gain ** 2
        spectra[name] = (plot["frequency"], bias, np.maximum(total - bias, 0.0))
    return {**transient, "current": current, "spectra": spectra}


def dtc_timing(result):
    """Timing noise of one DTC edge before sampling, S_y(f) in s^2/Hz, by part.
    The ramp integrates its current noise over the ramp (a sinc window), the
    start level and the threshold move the crossing by their voltage over the
    slope. The bias moves both the start level and the ramp current, so its
    two shares are added in amplitude, which bounds their correlation."""
    slope, ramp_time, current = result["slope"], result["ramp_time"], result["current"]
    frequency, ramp_bias, ramp_own = result["spectra"]["current"]
    window = (ramp_time / current) ** 2 * np.sinc(frequency * ramp_time) ** 2
    for name in ("start", "threshold"):
        if not np.allclose(result["spectra"][name][0], frequency):
            raise BenchError("DTC noise sweeps differ")
    _, start_bias, start_own = result["spectra"]["start"]
    _, threshold_bias, threshold_own = result["spectra"]["threshold"]
    parts = {
        "ramp": window * ramp_own,
        "start": start_own / slope ** 2,
        "threshold": (threshold_own + threshold_bias) / slope ** 2,
        "bias": (np.sqrt(window * ramp_bias) + np.sqrt(start_bias) / slope) ** 2,
    }
    return frequency, parts


def sampled(frequency, psd, f, rate=F_REF):
    """Single-sided PSD on f of a process sampled once a cycle at rate: the
    sum of its aliases, sum_n S(|f - n rate|)."""
    f = np.asarray(f, dtype=float)
    total = np.zeros_like(f)
    log_f, log_s = np.log(frequency), np.log(np.maximum(psd, 1e-300))
    reach = int(frequency[-1] / rate) + 2
    for n in range(-reach, reach + 1):
        shifted = np.abs(f - n * rate)
        inside = (shifted >= frequency[0]) & (shifted <= frequency[-1])
        total[inside] += np.exp(np.interp(np.log(shifted[inside]), log_f, log_s))
    return total


def integrate(frequency, psd):
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency)))


# SAMPLER
def sampler(corner):
    """Input-referred noise density of the sense amplifier while it
    integrates: clock high, data held at the threshold, both outputs held at
    their balanced level, output the difference of their currents."""
    folder = corner.folder / "sampler"
    nets = dict(corner.nets, ref="vdd", divd="divd", sign="sign", **{f"trim{bit}": f"trim{bit}" for bit in range(6)})
    lines = corner.start("noise bench: sampler input noise")
    lines += [instance(corner.cells, "sampler", "xsampler", nets), f"vdivd divd 0 {corner.vdd}", "csign sign 0 2f"]
    lines += corner.levels("trim", corner.point.trim, 6)
    lines += [f"vdata xsampler.data 0 dc {corner.vdd / 2} ac 1",
              f"vplus xsampler.outp 0 dc {corner.vdd / 2}", f"vminus xsampler.outm 0 dc {corner.vdd / 2}",
              "hplus plus 0 vplus 1", "hminus difference plus vminus -1",
              ".options sparse", ".control", "set noaskquit", "set filetype=ascii",
              "op", "let threshold = v(xsampler.threshold)", "echo threshold = $&threshold",
              "alter vdata dc=$&threshold",
              f"noise v(difference) vdata dec 10 1e3 {SAMPLER_BANDWIDTH:g} 1", "write sampler.txt noise1.all"]
    figures(spice.run(folder, finish(lines)), ["threshold"], folder)
    plot = read_raw(folder / "sampler.txt")[0]
    frequency, density = plot["frequency"], plot["inoise_spectrum"]
    white = at(frequency, density ** 2, 1e9)
    above = frequency[density ** 2 <= 2 * white]
    if above.size == 0:
        raise BenchError(f"{folder}: no white floor in the sampler's input noise")
    return {"density": math.sqrt(white), "corner": float(above[0]),
            "rms": math.sqrt(integrate(frequency, density ** 2))}


# MEASURE
def in_band(frequency, values, low=PROFILE_LOW, high=PROFILE_HIGH):
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return frequency[keep], values[keep]


def at(frequency, values, where):
    return float(np.exp(np.interp(math.log(where), np.log(frequency), np.log(np.maximum(values, 1e-300)))))


def excess_header(header, folder, factor=2):
    """A copy of the corner's header whose model card sets NTNOI on every
    model. The kit's cards set no noise parameter, so BSIM-CMG runs its
    charge-based channel noise at NTNOI = 1, without the excess noise of short
    channels. The kit's own files are left as they are: the card is copied
    into folder with one line added after each .model."""
    header = Path(header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines, cards = [], 0
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            card = Path(words[1].strip("'\""))
            text = card.read_text() if card.is_file() else ""
            if re.search(r"^\s*\.model\s+\S+\s+bsimcmg", text, re.M | re.I):
                copied = folder / f"excess_{card.name}"
                added = re.sub(r"^(\s*\.model\s+\S+\s+bsimcmg\S*.*)$", rf"\1\n+ntnoi = {factor:g}", text,
                               flags=re.M | re.I)
                if re.search(r"^\s*\+.*\bntnoi\s*=", text, re.M | re.I):
                    raise BenchError(f"{card}: the card already sets ntnoi")
                copied.write_text(added)
                line = f".include {copied}"
                cards += 1
        lines.append(line)
    if cards != 1:
        raise BenchError(f"{header}: expected one BSIM-CMG model card, found {cards}")
    path = folder / "header_excess.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def ring_fom(l_dbc_1mhz, f_vco, power):
    """Figure of merit of an oscillator, dB: -L(df) + 20 log(f/df) - 10 log(P/1 mW), at df = 1 MHz."""
    if power <= 0:
        raise BenchError(f"ring power {power:.3g} W is not positive")
    return -l_dbc_1mhz + 20 * math.log10(f_vco / 1e6) - 10 * math.log10(power / 1e-3)


NOT_MEASURED = ["PFD and its reference buffer", "divider", "restore and output buffer",
                "header noise upconverted around the carrier's harmonics", "reference (ideal by definition)"]


def noise_runs(pool, corner, band, range_code, vctrl, code, means, reference, isf, transient):
    """The runs that read device noise, each a future; the kicks,
    sensitivities and DTC transient (a future) that weight them do not
    depend on the noise parameters."""
    return {"pumped": pool.submit(pump, corner, vctrl, code),
            "tuned": pool.submit(tuning_noise, corner, band, range_code, vctrl, means["supply"],
                                 [means["osc"], means["node1"], means["node2"]]),
            "frozen": pool.submit(frozen_noise, corner, band, range_code, vctrl, reference, isf),
            "filtered": pool.submit(filter_noise, corner, vctrl),
            "converter": pool.submit(lambda: dtc(corner, transient.result())),
            "comparator": pool.submit(sampler, corner)}


def measure(corner_dir, header, netlist, vdd, point=None, excess=False, on_kit=None):
    """Noise of every source at one corner's lock point, in corner_dir.

    Returns a dict: figures (name to value, for print_figures), profiles (one
    model.noise.Profile a source, for model.noise.rj_ps with the corner's
    loop), loop (the model.loop.Loop that the figures' rj_* assumed: the
    measured K_vco, the pump at point.icp_code or at the code nearest 4 MHz,
    the netlist's filter), point (band and range resolved), bounded_flicker
    (ring devices whose flicker is bounded, not signed) and not_measured.
    With excess, the device-noise runs are repeated with NTNOI = 2 on every
    device, and excess_profiles and the excess_* figures are added; on_kit,
    if given, gets the kit's result before the excess runs are waited for."""
    import time as clock

    began = clock.monotonic()
    point = point or LockPoint()
    corner = Corner(corner_dir, header, netlist, vdd, point)
    corner.folder.mkdir(parents=True, exist_ok=True)
    vctrl = point.control_voltage(corner.vdd)
    r1, c1, c2 = corner.filter_values()
    n = F_TARGET / F_REF

    targets = (None,) + RING_NODES + (SUPPLY_NODE,)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        if point.band is None or (corner.has_range and point.range is None):
            (range_code, band), bands = band_search(corner, vctrl, pool)
        else:
            range_code, band, bands = point.range or 0, point.band, {}
        reached, running = None, F_TARGET
        if point.vctrl is None:
            vctrl, reached, running = lock_vctrl(corner, band, range_code)
        point = replace(point, band=band, range=range_code, vctrl=vctrl)
        corner.point = point
        period_guess = 1 / running

        # The kicks are placed on the reference run's own period: on a guess
        # 0.7 % off (tt), 6.618 cycles came to 6.667, and the kick phases fell in
        # three bands of 4 % of the cycle.
        unkicked = pool.submit(isf_run, corner, band, range_code, vctrl, period_guess, None, REFERENCE_REACH)
        found = pool.submit(sensitivity, corner, band, range_code, vctrl)
        transient = pool.submit(dtc_transient, corner)
        table = pool.submit(pump_table, corner, vctrl) if point.icp_code is None else None

        reference = unkicked.result()
        level = mid_level(reference["time"], reference["columns"]["osc"], reference["kicks"][0])
        reference["edges"] = crossings(reference["time"], reference["columns"]["osc"], level)
        period = ring_period(reference["edges"], reference["kicks"][0])
        reference["kicks"] = kick_times(period, SETTLE_CYCLES * period)
        if reference["kicks"][-1] + (KICK_SPACING + 2) * period > reference["time"][-1]:
            raise BenchError(f"the ring's period {period * 1e12:.2f} ps is too long for the reference run, "
                             f"sized for {period_guess * 1e12:.2f} ps")
        runs = {target: pool.submit(isf_run, corner, band, range_code, vctrl, period, target)
                for target in targets[1:]}
        isf = {}
        for target in targets[1:]:
            kicked = runs[target].result()
            kicked["edges"] = crossings(kicked["time"], kicked["columns"]["osc"], level)
            # The reference runs on past the kicked run's end.
            shared = reference["edges"][reference["edges"] <= kicked["time"][-1]]
            isf[target] = isf_from_edges(shared, kicked["edges"], kicked["kicks"], KICK_CHARGE * kick_signs())
        window = reference["time"] >= reference["kicks"][0]
        means = {key: float(np.mean(values[window])) for key, values in reference["columns"].items()}
        found = found.result()
        if table is None:
            code = point.icp_code
            if not 0 <= code < 2 ** corner.icp_bits():
                raise BenchError(f"I_cp code {code} is outside the pump's {corner.icp_bits()} bits")
        else:
            try:
                code = bandwidth_code(found["kvco"], table.result(), r1, c1, c2, n)
            except ValueError as error:
                raise BenchError(str(error)) from error
        kit = noise_runs(pool, corner, band, range_code, vctrl, code, means, reference, isf, transient)
        if excess:
            heavy = Corner(corner.folder / "excess", excess_header(corner.header, corner.folder / "excess"),
                           netlist, vdd, point)
            heavy_runs = noise_runs(pool, heavy, band, range_code, vctrl, code, means, reference, isf, transient)
        kit = {name: future.result() for name, future in kit.items()}
        profiles, figures, loop = budget(corner, point, found, isf, r1, c1, c2, n, **kit)
        if reached is not None:
            figures["lock_reached"] = float(reached)
        result = {"figures": figures, "profiles": profiles, "loop": loop, "point": point,
                  "bounded_flicker": kit["frozen"]["bounded"], "not_measured": list(NOT_MEASURED)}
        if on_kit is not None:
            on_kit(result)
        if excess:
            heavy_runs = {name: future.result() for name, future in heavy_runs.items()}

    figures["seconds"] = clock.monotonic() - began
    if excess:
        heavy_profiles, heavy_figures, _ = budget(heavy, point, found, isf, r1, c1, c2, n, **heavy_runs)
        result["excess_profiles"] = heavy_profiles
        for name in ("rj_ps", "ring_l1mhz_dbc", "ring_fom_db", "tuning_hz_rthz", "dtc_jitter_ps",
                     "sampler_jitter_ps"):
            figures[f"excess_{name}"] = heavy_figures[name]
    return result


def budget(corner, point, found, isf, r1, c1, c2, n, pumped, tuned, frozen, filtered, converter, comparator):
    """Profiles by source and the bench's figures from one set of noise runs."""
    from model.loop import Loop

    # TUNING PATH
    dfdi, kvco, f_vco = found["dfdi"], found["kvco"], found["f_vco"]
    frequency = tuned["frequency"]
    profiles = []
    tuning_1mhz = {}
    for group, psd in tuned["current_psd"].items():
        f, s_i = in_band(frequency, psd)
        profiles.append(Profile(group, "vco", f, phase_noise.phase_from_frequency(f, dfdi ** 2 * s_i)))
        tuning_1mhz[group] = dfdi * math.sqrt(at(frequency, psd, TUNING_OFFSET))
    f, s_v = in_band(filtered["frequency"], filtered["total"])
    profiles.append(Profile("filter", "vco", f, phase_noise.phase_from_frequency(f, kvco ** 2 * s_v),
                            note="R1 and the idle hold buffer"))
    tuning_1mhz["r1"] = kvco * math.sqrt(at(filtered["frequency"], filtered["r1"], TUNING_OFFSET))
    tuning_total = math.sqrt(sum(value ** 2 for value in tuning_1mhz.values()))

    # RING
    grid = frequency[(frequency >= PROFILE_LOW) & (frequency <= PROFILE_HIGH)]
    s_ring, flicker = ring_spectrum(frozen["white"], frozen["flicker_terms"], grid)
    profiles.insert(0, Profile("ring", "vco", grid, s_ring))
    ring_l = float(phase_noise.l_dbc(at(grid, s_ring, 1e6)))
    corner_hz = flicker_corner(frozen["white"], flicker)
    isf_mean_supply = float(np.mean(isf[SUPPLY_NODE][1]))
    # The ring's power on the whole supply: VDD times the headers' current.
    ring_power = corner.vdd * found["header_current"]
    vco_side = sum(profile.at(1e6) for profile in profiles if profile.kind == "vco")

    # PUMP
    duty = point.on_time * F_REF
    f, white = in_band(pumped["frequency"], pumped["white"])
    _, slow = in_band(pumped["frequency"], pumped["flicker"])
    gated = duty * white + duty ** 2 * slow
    profiles.append(Profile("pump", "input", f, (2 * math.pi / pumped["icp"]) ** 2 * gated))

    # DTC
    f_dtc, parts = dtc_timing(converter)
    edge_parts = {name: math.sqrt(integrate(f_dtc, psd)) for name, psd in parts.items()}
    edge = math.sqrt(sum(value ** 2 for value in edge_parts.values()))
    s_time = sampled(f_dtc, sum(parts.values()), grid)
    profiles.append(Profile("dtc", "input", grid, phase_noise.timing_to_phase(s_time, F_REF)))

    loop = Loop(kvco, pumped["icp"], r1, c1, c2, n=n)
    jitter = phase_noise.rj_ps(profiles, loop)
    figures = {
        "temperature_c": corner.temperature,
        "f_vco_ghz": f_vco / 1e9,
        "band": point.band,
        "range": point.range,
        "vctrl_v": point.vctrl,
        "kvco_ghzv": kvco / 1e9,
        "dfdi_ghz_per_ma": dfdi / 1e12,
        "header_current_ma": found["header_current"] * 1e3,
        "tuning_hz_rthz": tuning_total,
        **{f"tuning_{group}_hz_rthz": value for group, value in tuning_1mhz.items()},
        "tuning_l1mhz_dbc": float(phase_noise.l_dbc(tuning_total ** 2 / 1e12)),
        "ring_l1mhz_dbc": ring_l,
        "ring_l1mhz_8ghz_dbc": ring_l + 20 * math.log10(8e9 / f_vco),
        "ring_power_mw": ring_power * 1e3,
        "ring_fom_db": ring_fom(ring_l, f_vco, ring_power),
        "vco_l1mhz_8ghz_dbc": float(phase_noise.l_dbc(vco_side)) + 20 * math.log10(8e9 / f_vco),
        "ring_flicker_corner_mhz": corner_hz / 1e6,
        "ring_isf_dfdi_ratio": isf_mean_supply / (2 * math.pi * dfdi),
        "icp_code": pumped["code"],
        "icp_ua": pumped["icp"] * 1e6,
        "icp_mismatch_pct": pumped["mismatch"] * 100,
        "pump_on_na_rthz": math.sqrt(at(pumped["frequency"], pumped["white"] + pumped["flicker"], 1e6)) * 1e9,
        "pump_duty": duty,
        "r1_nv_rthz": math.sqrt(at(filtered["frequency"], filtered["r1"], 1e6)) * 1e9,
        "dtc_jitter_ps": edge * 1e12,
        **{f"dtc_{name}_ps": value * 1e12 for name, value in edge_parts.items()},
        "dtc_slope_mv_ps": converter["slope"] * 1e-9,
        "dtc_ramp_time_ps": converter["ramp_time"] * 1e12,
        "divd_slope_mv_ps": converter["output_slope"] * 1e-9,
        "sampler_nv_rthz": comparator["density"] * 1e9,
        "sampler_uv_rms": comparator["rms"] * 1e6,
        "sampler_jitter_ps": comparator["rms"] / converter["output_slope"] * 1e12,
        "sampler_flicker_corner_mhz": comparator["corner"] / 1e6,
        "rj_ps": jitter.total_ps,
        **{f"rj_{name}_ps": value for name, value in jitter.by_source_ps.items()},
        "loop_bw_mhz": loop.bandwidth() / 1e6,
        "loop_pm_deg": loop.phase_margin(),
    }
    return profiles, figures, loop


def print_figures(figures, prefix="noise_"):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


# COMMAND LINE
def corner_header(folder, corner_name, blocks):
    """A header like the sign-off command's, for runs outside it."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/dtcpll.limits.toml").read_text())
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if corner_name not in corners:
        raise BenchError(f"no corner {corner_name} in the limits")
    entry = corners[corner_name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {corner_name}", f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry["params"].items()]
    header = folder / "header.sp"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((blocks / f"{cell}.sp").read_text() + "\n"
                               for cell in ("bias", "vtoi", "ring", "restore", "cp", "uga", "lf", "dtc",
                                            "sampler", "pfd")))
    return header, netlist, entry["vdd"]


def main(arguments):
    import argparse
    parser = argparse.ArgumentParser(description="noise of every source at one corner")
    parser.add_argument("--corner", help="run outside the sign-off command at this corner of the limits")
    parser.add_argument("--plot", help="PNG of the output phase noise by source")
    parser.add_argument("--blocks", default=str(ROOT / "blocks"), help="folder of the block netlists, with --corner")
    parser.add_argument("--folder", help="run folder, with --corner (default build/noise/CORNER)")
    parser.add_argument("--band", type=int)
    parser.add_argument("--range", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--icp-code", type=int)
    options = parser.parse_args(arguments)
    point = LockPoint(band=options.band, range=options.range, vctrl=options.vctrl, icp_code=options.icp_code)
    if options.corner:
        folder = Path(options.folder) if options.folder else ROOT / "build" / "noise" / options.corner
        header, netlist, vdd = corner_header(folder, options.corner, Path(options.blocks))
        name = options.corner
    else:
        corner = spice.Corner.from_environment()
        folder, header, netlist, vdd, name = corner.folder, corner.header, corner.netlist, corner.vdd, corner.name
    result = measure(folder, header, netlist, vdd, point)
    print_figures(result["figures"])
    if options.plot:
        phase_noise.plot(result["profiles"], result["loop"], options.plot,
                         title=f"output phase noise at 7.98 GHz by source, {name}, reference ideal")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
