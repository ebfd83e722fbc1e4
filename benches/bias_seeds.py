#!/usr/bin/env python3

import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import duty  # noqa: E402
import spice  # noqa: E402
import wl2  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PUMP = ROOT / "blocks" / "cp.sp"
SEEDS = range(1, 33)
# signoff runs a corner's two temperature ends side by side, so one
# worker each holds a corner to two ngspice runs
WORKERS = int(os.environ.get("BIAS_SEEDS_WORKERS", "1"))
WINDOW_MARGIN_V = 0.20
FAST_SETTING = (3, 0)     # range, band
SLOW_SETTING = (0, 15)
EXTREME_SEEDS = 2

# The pump's bias lines that hang on ib_cp and ib_uga: its reference diodes
# and UGA bias diodes, with the N cascode column that sets the reference's
# cascode gate. The rest of the pump only takes gates on these lines: with
# cp_en low the whole pump drew the same two currents within 0.01 % at tt,
# ss 125 C and ff -40 C.
PUMP_REFERENCE = ("Xreference", "Xreference_quarter")
PUMP_UGA_BIAS = "Nugabias"
PUMP_CASCODE = ("Nmirror_n", "Nmirror_p", "Ncolumn_n1", "Ncolumn_n2", "Ncopy_n", "Ntriode_n")
# The DTC's diode units on ib, with the line's capacitor, are its whole DC
# load on ib_dtc. An op with the whole DTC on a seed's bias failed at ss 125 C
# on xbias.nbias.
DTC_DIODE = "Xib"
DTC_LINE = ("Cib",)

# RING RUNS
# 1.5 ps as the vco deck: longer steps stopped its runs on a time step too
# small in the bias. The fastest setting still creeps up by about 0.1 % over
# its first nanosecond, so the ring is read on its whole periods after 1 ns,
# at least three. A run too short for them is repeated at twice and four
# times the length.
STEP_LIMIT = 1.5e-12
RING_STOP = 2e-9
SETTLE = 1e-9
PERIODS = 3
STRETCHES = (1, 2, 4)

# DTC RUNS
# div runs as the reference clock for two cycles, high for 1 ns as in the
# dtc deck. The delay is read from the second rise, so the DTC starts from
# its own reset, and the run goes on for one more period, so an edge that
# comes late reads as about a period instead of failing the run.
REFERENCE_PERIOD = 3.2e-9
DIV_HIGH = 1.0e-9
DIV_EDGE = 20e-12
DIV_FIRST = 0.1e-9
DTC_STEP_LIMIT = 2e-12
CODES = (0, 255)


class MeasureError(BenchError):
    pass


report = duty.report


# EDGES
def rises(time, voltage, level):
    return duty.crossings(np.asarray(time), np.asarray(voltage), level, True)


def frequency_ghz(time, voltage, start=SETTLE, periods=PERIODS):
    """Mean frequency over the whole periods after start, at least `periods`,
    with the level at the middle of the swing after start."""
    time, voltage = np.asarray(time), np.asarray(voltage)
    if time.size < 10 or voltage.size != time.size:
        raise MeasureError("waveform too short or columns unequal")
    swing = voltage[time >= start]
    if swing.size < 2 or swing.max() - swing.min() < 0.1:
        raise MeasureError("no oscillation after the settling time")
    edges = rises(time, voltage, 0.5 * (swing.max() + swing.min()))
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise MeasureError(f"only {edges.size} rising edges after {start:.3g} s")
    return 1e-9 * (edges.size - 1) / (edges[-1] - edges[0])


def cycle_delay(time, divd, level, start, stop):
    """Delay from the div rise at start to the first divd rise after it, and
    whether that edge is late: none before stop, in which case the delay
    reads stop - start."""
    edges = rises(time, divd, level)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size == 0:
        return stop - start, True
    return edges[0] - start, False


def dtc_delay_ps(time, div, divd, level):
    """Delay of the second div cycle in ps, and whether an edge came late.
    The first cycle must fire within its own cycle too: its edge, if late,
    lands in the second and would read short there."""
    time, div, divd = np.asarray(time), np.asarray(div), np.asarray(divd)
    div_rises = rises(time, div, level)
    if div_rises.size != 2:
        raise MeasureError(f"{div_rises.size} div rises, expected 2")
    first, second = div_rises
    first_delay, first_late = cycle_delay(time, divd, level, first, second)
    delay, late = cycle_delay(time, divd, level, second, min(second + (second - first), time[-1]))
    if first_late:
        return 1e12 * max(first_delay, delay), True
    return 1e12 * delay, late


def span_ps(code0, code255):
    """Code 255's delay less code 0's, or 0 where either came late: a DTC with
    no edge in its own cycle gives no span."""
    (first, first_late), (last, last_late) = code0, code255
    return 0.0 if first_late or last_late else last - first


# PICKING AND ORDER
def extremes(values, count, highest):
    """Keys of the `count` highest (or lowest) values, the extreme first."""
    ordered = sorted(values, key=lambda key: values[key], reverse=highest)
    if len(ordered) < count:
        raise MeasureError(f"{len(ordered)} values, {count} wanted")
    return ordered[:count]


def falls_with_line(runs):
    """True where frequency falls strictly as the line rises, over (line, GHz) pairs."""
    ordered = sorted(runs)
    return all(later[1] < earlier[1] for earlier, later in zip(ordered, ordered[1:]))


def worst_figures(fast_ghz, slow_ghz, dtc_ps):
    """The judged figures from each run's top and bottom frequency and each
    DTC run's (t0, span)."""
    if not fast_ghz or not slow_ghz or not dtc_ps:
        raise MeasureError("no runs to judge")
    return {"fmax_worst_ghz": min(fast_ghz.values()),
            "fmin_worst_ghz": max(slow_ghz.values()),
            "dtc_t0_max_ps": max(t0 for t0, _ in dtc_ps.values()),
            "dtc_t0_min_ps": min(t0 for t0, _ in dtc_ps.values()),
            "dtc_span_min_ps": min(span for _, span in dtc_ps.values())}


def sigma_pct(values):
    values = np.asarray(values, dtype=float)
    return 100.0 * values.std(ddof=1) / values.mean()


# NETLIST
def lines_named(subcircuits, name, wanted, prefix=None):
    """Lines of a subcircuit by instance name, in the order asked, each exactly
    once, then every line whose name starts with prefix (at least one)."""
    if name not in subcircuits:
        raise MeasureError(f"subcircuit {name} not found")
    body = subcircuits[name][1]
    found = []
    for instance in wanted:
        matches = [line for line in body if line.split()[0].lower() == instance.lower()]
        if len(matches) != 1:
            raise MeasureError(f"{name}: {len(matches)} lines named {instance}")
        found += matches
    if prefix:
        matches = [line for line in body if line.split()[0].lower().startswith(prefix.lower())]
        if not matches:
            raise MeasureError(f"{name}: no lines named {prefix}*")
        found += matches
    return found


def load_subcircuits(netlist, pump):
    """The loads on the bias outputs as subcircuits: the pump's bias lines on
    ib and ib_uga, and the DTC's diode units on ib."""
    pump_lines = lines_named(pump, "cp", PUMP_REFERENCE + PUMP_CASCODE, PUMP_UGA_BIAS)
    diode = lines_named(netlist, "dtc", DTC_LINE, DTC_DIODE)
    return "\n".join([
        ".subckt pump_bias_load ib ib_uga vdd vss wl=1", *pump_lines, ".ends pump_bias_load", "",
        ".subckt dtc_bias_load ib vdd vss wl=1", *diode, ".ends dtc_bias_load", ""])


def bias_lines(bias, dtc_load=True):
    """The bias block with fast low as the loop runs it, each output through a
    0 V source into its load."""
    text = f"""Vfast fast 0 0
Xbias bias_cp ib_vtoi bias_uga bias_dtc vmid fast vdd 0 {bias}
Vsense_cp bias_cp ib_cp 0
Vsense_uga bias_uga ib_uga 0
Vsense_dtc bias_dtc ib_dtc 0
Xpump_load ib_cp ib_uga vdd 0 pump_bias_load"""
    if dtc_load:
        text += "\nXdtc_load ib_dtc vdd 0 dtc_bias_load"
    return text


BIAS_NODES = ("bias_cp", "bias_uga", "bias_dtc", "ib_cp", "ib_uga", "ib_dtc", "ib_vtoi", "vmid")


def bias_state(state):
    """The bias block's own nodes and its outputs from a seed's operating
    point. The DTC's runs hold them there for their own operating point,
    which with the whole DTC stopped on xbias.nbias at tt -40 C, a seed
    passing or failing as its starting guess moved."""
    values = {name: value for name, value in state.items()
              if name.startswith("xbias.") or name in BIAS_NODES}
    if not any(name.startswith("xbias.") for name in values):
        raise MeasureError("no bias nodes in the operating point")
    return values


def initial_lines(values, card=".ic"):
    words = [f"v({name})={value:.6g}" for name, value in sorted(values.items())]
    return "\n".join(f"{card} " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6))


def ring_start(state, setting, vctrl, vdd):
    """Every node the ring's run starts from with uic, since the ring's own
    operating point failed at tt -40 C in both settings: the seed's operating
    point, the setting's sources, one ring node low and the next high with the
    header's supply at vdd, and the off band capacitors' bottom plates at vdd,
    which their weak pull-ups would take about 10 ns to charge."""
    range_code, band = setting
    values = {name: value for name, value in state.items() if not name.startswith("xring.")}
    values.update(vdd=vdd, vctrl=vctrl, fast=0.0, ihdr_fixed=state["ib_vtoi"])
    values.update({f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(4)})
    values.update({f"range{bit}": vdd * ((range_code >> bit) & 1) for bit in range(2)})
    values.update({"xring.node1": 0.0, "xring.node2": vdd, "osc": 0.0, "xring.supply": vdd})
    values.update({f"xring.xstage{stage}.bottom{bit}": vdd for stage in (1, 2, 3)
                   for bit in range(4) if not (band >> bit) & 1})
    return values


# DECKS
def operating_point_deck(header, netlist, seeds, bias, vdd, guess=None):
    band_range = duty.control_lines(0, 0, vdd)
    return f"""bias seeds: operating point with the loop's loads on the bias outputs
.include {header}
.include {netlist}
.include {PUMP}
.include {seeds}

Vsupply vdd 0 {{vdd}}
Vtune vctrl 0 {vdd / 2:.6f}
{band_range}
{bias_lines(bias)}
Xvtoi vctrl ib_vtoi ihdr_fixed ihdr_tune vdd 0 vtoi
Xring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd 0 ring
.ic v(xring.node1)=0 v(xring.node2)={{vdd}} v(osc)=0
{initial_lines(guess, ".nodeset") if guess else ""}
.options rshunt=1e12

.control
op
wrnodev state.ic
let line_v = v(ib_vtoi)
let ib_dtc_ua = 1e6*i(vsense_dtc)
let ib_cp_ua = 1e6*i(vsense_cp)
let ib_uga_ua = 1e6*i(vsense_uga)
echo "line_v = $&line_v"
echo "ib_dtc_ua = $&ib_dtc_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_uga_ua = $&ib_uga_ua"
echo RUN COMPLETE
.endc
.end
"""


OPERATING_FIGURES = ("line_v", "ib_dtc_ua", "ib_cp_ua", "ib_uga_ua")


def read_operating_point(text, vdd, where="the log"):
    """The line's voltage and the three currents of an op's log. The line must
    lie between the rails and each current must flow into its load."""
    values = spice.figures(text, list(OPERATING_FIGURES), where)
    if not 0 < values["line_v"] < vdd:
        raise MeasureError(f"{where}: line at {values['line_v']:g} V, outside the rails")
    for name in OPERATING_FIGURES[1:]:
        if values[name] <= 0:
            raise MeasureError(f"{where}: {name} = {values[name]:g}, not into its load")
    return values


def ring_deck(header, netlist, seeds, bias, vdd, setting, vctrl, stop, loads, state):
    range_code, band = setting
    return f"""bias seeds: ring in range {range_code} band {band} at vctrl {vctrl:.3f} V
.include {header}
.include {netlist}
.include {PUMP}
.include {seeds}

Vsupply vdd 0 {{vdd}}
Vtune vctrl 0 {vctrl:.6f}
{duty.control_lines(band, range_code, vdd)}
{bias_lines(bias)}

Xvtoi vctrl ib_vtoi ihdr_fixed ihdr_tune vdd 0 vtoi
Xring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd 0 ring
Xrestore osc clk vdd 0 restore
Xdivider_input clk vdd 0 divider_input
Xobuf_input clk vdd 0 obuf_input
{loads}

{initial_lines(ring_start(state, setting, vctrl, vdd))}
.options method=trap rshunt=1e12

.control
save v(osc)
tran 0.5p {stop:.4g} 0 {STEP_LIMIT:.3g} uic
wrdata ring.txt v(osc)
echo RUN COMPLETE
.endc
.end
"""


def dtc_deck(header, netlist, seeds, bias, vdd, loads, bias_values):
    second = DIV_FIRST + REFERENCE_PERIOD
    stop = second + REFERENCE_PERIOD
    points = [(0, vdd)]
    for rise in (DIV_FIRST, second):
        fall = rise + DIV_HIGH
        points += [(rise - DIV_EDGE / 2, vdd), (rise + DIV_EDGE / 2, 0),
                   (fall - DIV_EDGE / 2, 0), (fall + DIV_EDGE / 2, vdd)]
    wave = " ".join(f"{time:.4g} {level:.4g}" for time, level in points)
    code_sources = "\n".join(f"Vcode{bit} code{bit} 0 0" for bit in range(7, -1, -1))
    runs = []
    for code in CODES:
        alters = "\n".join(f"alter Vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(8))
        runs.append(f"""{alters}
tran 1p {stop:.4g} 0 {DTC_STEP_LIMIT:.3g}
wrdata code{code}.txt v(div) v(divd)
destroy all""")
    controls = "\n".join(runs)
    return f"""bias seeds: DTC at codes {CODES[0]} and {CODES[-1]} on the seed's ib_dtc
.include {header}
.include {netlist}
.include {PUMP}
.include {seeds}

Vsupply vdd 0 {{vdd}}
Vdut vdds 0 {{vdd}}
{bias_lines(bias, dtc_load=False)}

Vdivsrc divsrc 0 pwl({wave})
Ndivp div divsrc vdd vdd pmos_lvt nfin=4 l=21n
Ndivn div divsrc 0 0 nmos_lvt nfin=4 l=21n
{code_sources}

Xdut div code7 code6 code5 code4 code3 code2 code1 code0 ib_dtc divd vdds 0 dtc

Xsampler 0 divd 0 0 0 0 0 0 sign vdd 0 sampler
Xpfd_input divd vdd 0 pfd_input
{loads}

.ic v(xdut.run)=0 v(xdut.sense)=0 v(divd)=0
.ic v(xsampler.q)=0 v(xsampler.qb)={{vdd}}
{initial_lines(bias_values)}
* noopiter: from plain Newton, code 255's operating point at tt 125 C on seed
* 21 ended with megaamperes in the DTC's supply, and its run stopped at once
.options method=trap rshunt=1e12 noopiter

.control
save v(div) v(divd)
{controls}
echo RUN COMPLETE
.endc
.end
"""


# RUNS
class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.work = corner.folder
        self.header = corner.header.resolve()
        self.netlist = corner.netlist.resolve()
        self.subcircuits = duty.read_subcircuits(self.netlist)
        self.work.mkdir(parents=True, exist_ok=True)
        self.loads = load_subcircuits(self.subcircuits, duty.read_subcircuits(PUMP))
        self.lock = threading.Lock()
        self.seeds = {}
        self.states = {}
        self.ring_loads = wl2.landed_loads(wl2.VCO_DECK, ("divider_input", "obuf_input"))
        self.dtc_loads = wl2.landed_loads(wl2.DTC_DECK, ("pfd_input",))
        self.devices = None

    def seed_netlist(self, seed):
        """The bias block's copy for a seed, with its path and subcircuit name,
        written once. Seed 0 is the nominal: the netlist's own bias block."""
        with self.lock:
            if seed not in self.seeds:
                path = self.work / f"bias_{self.name(seed)}.sp"
                if seed == 0:
                    path.write_text(self.loads)
                    self.seeds[seed] = path, "bias"
                else:
                    text, names, devices = duty.mismatched_netlist(self.subcircuits, ["bias"],
                                                                   np.random.default_rng(seed))
                    self.devices = devices
                    path.write_text(self.loads + "\n" + text)
                    self.seeds[seed] = path, names["bias"]
            return self.seeds[seed]

    def name(self, seed):
        return "nominal" if seed == 0 else f"seed{seed:02d}"

    def operating_point(self, seed):
        seeds, bias = self.seed_netlist(seed)
        folder = self.work / f"op_{self.name(seed)}"
        deck = operating_point_deck(self.header, self.netlist, seeds, bias, self.vdd, self.states.get(0))
        text = spice.run(folder, deck)
        values = read_operating_point(text, self.vdd, folder / "run.log")
        state = folder / "state.ic"
        if not state.is_file():
            raise MeasureError(f"{folder}: no node voltages written")
        self.states[seed] = duty.read_state(state.read_text(), state)
        for name, value in values.items():
            report(f"{self.name(seed)}_{name}", value, ".4f" if name == "line_v" else ".3f")
        return values

    def ring(self, seed, setting, vctrl):
        seeds, bias = self.seed_netlist(seed)
        kind = "fast" if setting == FAST_SETTING else "slow"
        for stretch in STRETCHES:
            folder = self.work / f"ring_{kind}_{self.name(seed)}_x{stretch}"
            deck = ring_deck(self.header, self.netlist, seeds, bias, self.vdd, setting, vctrl,
                             RING_STOP * stretch, self.ring_loads, self.states[seed])
            spice.run(folder, deck)
            time, waves = spice.waveforms(folder / "ring.txt", ["osc"])
            try:
                frequency = frequency_ghz(time, waves["osc"])
                break
            except MeasureError:
                if stretch == STRETCHES[-1]:
                    raise
        report(f"{kind}_{self.name(seed)}_ghz", frequency)
        return frequency

    def dtc(self, seed):
        seeds, bias = self.seed_netlist(seed)
        folder = self.work / f"dtc_{self.name(seed)}"
        spice.run(folder, dtc_deck(self.header, self.netlist, seeds, bias, self.vdd, self.dtc_loads,
                                   bias_state(self.states[seed])))
        readings = []
        for code in CODES:
            time, waves = spice.waveforms(folder / f"code{code}.txt", ["div", "divd"])
            readings.append(dtc_delay_ps(time, waves["div"], waves["divd"], self.vdd / 2))
        t0, late = readings[0]
        span = span_ps(readings[0], readings[-1])
        if any(late for _, late in readings):
            with duty.PRINT_LOCK:
                print(f"{self.name(seed)}: a DTC code gives no divd edge in its own cycle", flush=True)
        report(f"dtc_{self.name(seed)}_t0_ps", t0, ".2f")
        report(f"dtc_{self.name(seed)}_span_ps", span, ".2f")
        return t0, span


def main():
    began = monotonic()
    corner = spice.Corner.from_environment()
    bench = Bench(corner)
    vdd = corner.vdd

    # OPERATING POINTS
    # A seed's op starts from the nominal's solution. Without it some seeds
    # stopped on xbias.nbias at -40 C, and which ones moved with trivial
    # changes to the deck.
    points = {0: bench.operating_point(0)}
    with ThreadPoolExecutor(WORKERS) as pool:
        points.update(zip(SEEDS, pool.map(bench.operating_point, SEEDS)))
    report("mismatch_devices", bench.devices, "d")
    seeds = {seed: points[seed] for seed in SEEDS}
    lines = np.array([values["line_v"] for values in seeds.values()])
    report("line_sigma_mv", 1e3 * lines.std(ddof=1), ".2f")
    report("line_spread_mv", 1e3 * (lines.max() - lines.min()), ".2f")
    report("line_max_v", lines.max())
    report("line_min_v", lines.min())
    for name in ("ib_dtc", "ib_cp", "ib_uga"):
        currents = [values[f"{name}_ua"] for values in seeds.values()]
        report(f"{name}_sigma_pct", sigma_pct(currents), ".2f")
        report(f"{name}_min_ua", min(currents), ".3f")
        report(f"{name}_max_ua", max(currents), ".3f")

    # TRANSIENTS
    # With the bias alone mismatched, a setting's frequency follows the line:
    # the highest lines give the least top frequency and the lowest the
    # greatest bottom one. The DTC runs take the extremes of ib_dtc.
    line = {seed: values["line_v"] for seed, values in seeds.items()}
    current = {seed: values["ib_dtc_ua"] for seed, values in seeds.items()}
    fast = [0, *extremes(line, EXTREME_SEEDS, True)]
    slow = [0, *extremes(line, EXTREME_SEEDS, False)]
    dtc = [0, *extremes(current, EXTREME_SEEDS, True), *extremes(current, EXTREME_SEEDS, False)]
    with ThreadPoolExecutor(WORKERS) as pool:
        dtc_runs = {seed: pool.submit(bench.dtc, seed) for seed in dtc}
        fast_runs = {seed: pool.submit(bench.ring, seed, FAST_SETTING, vdd - WINDOW_MARGIN_V) for seed in fast}
        slow_runs = {seed: pool.submit(bench.ring, seed, SLOW_SETTING, WINDOW_MARGIN_V) for seed in slow}
        fast_ghz = {seed: run.result() for seed, run in fast_runs.items()}
        slow_ghz = {seed: run.result() for seed, run in slow_runs.items()}
        dtc_ps = {seed: run.result() for seed, run in dtc_runs.items()}

    worst = worst_figures(fast_ghz, slow_ghz, dtc_ps)
    for name in ("fmax_worst_ghz", "fmin_worst_ghz"):
        report(name, worst[name])
    for kind, runs in (("fast", fast_ghz), ("slow", slow_ghz)):
        if not falls_with_line([(points[seed]["line_v"], ghz) for seed, ghz in runs.items()]):
            readings = ", ".join(f"{points[seed]['line_v']:.4f} V {ghz:.3f} GHz" for seed, ghz in runs.items())
            raise MeasureError(f"{kind} setting: frequency does not fall as the line rises ({readings})")
    for name in ("dtc_t0_max_ps", "dtc_t0_min_ps", "dtc_span_min_ps"):
        report(name, worst[name], ".2f")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    report("core_minutes", sum(usage.ru_utime + usage.ru_stime for usage in used) / 60, ".2f")
    report("wall_minutes", (monotonic() - began) / 60, ".2f")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"bias_seeds: {error}", file=sys.stderr)
        sys.exit(1)
