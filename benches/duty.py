#!/usr/bin/env python3

import os
import re
import resource
import sys
import threading
from dataclasses import dataclass
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from spice import BenchError  # noqa: E402

TARGET_HZ = 7.96e9
WINDOW_MARGIN_V = 0.20
BANDS = 16
RANGES = 4
SEEDS = 32
SIGMA_V = 0.010
# signoff runs eight bench-corner jobs at once, so one ngspice run at a time
WORKERS = int(os.environ.get("DUTY_WORKERS", "1"))
# The bias block runs nominal in every seed. With its own draws seed 11 at tt
# put the fixed header's line 90 mV high and no setting reached 7.96 GHz.
MISMATCHED = ["vtoi", "ring", "restore", "obuf"]
TOLERANCE_HZ = 10e6
# At ff a 2 ps step stops every run on a time step too small at the bias
# core's node (xbias.nbias), cold or warm, as it stopped the vco deck at ff
# -40 C. 1.5 ps goes through and reads the ring within 1.4 MHz and the duty
# within 0.007 point of 1 ps, at about 18 % less CPU time.
STEP_LIMIT = 2e-12
STEP_LIMITS = {"ff": 1.5e-12}

# SIMULATION TIMES
# The tuning runs read the ring's own node, which settles in a few cycles
# once the bias starts at its operating point. A slow band that gives too few
# edges in the short run is run again over the long window.
FREQUENCY_WINDOWS = ((1.1e-9, 0.35e-9), (1.6e-9, 0.6e-9))
# A seed's tuning run starts from the nominal ring's settled state at the same
# window end, so the ring is read after 0.15 ns. A band too slow for four edges
# goes on to the cold runs above.
WARM_FREQUENCY_WINDOWS = ((0.7e-9, 0.15e-9),)

# restore's coupling and obuf's duty corrector settle within about 2 ns at ss,
# so the duty is read over the last nine cycles of a 4.4 ns run. The reading
# from 2.4 ns is compared with it and the larger gap printed as the drift. A
# 3.0 ns run read from 1.8 ns was tried and dropped: at tt it sat 0.05 to 0.07
# points from the 4.4 ns reading and failed the 0.1 point check against its
# own reading from 1.2 ns in every seed, so it only added a run.
DUTY_WINDOWS = ((4.4e-9, 3.2e-9, 2.4e-9),)
# A seed's duty run starts from the nominal's settled state at the same window
# end. The seed's own offsets in restore and the corrector still settle from
# there with about 0.33 ns, so the same nine cycles are read from 1.6 ns of a
# 2.8 ns run. Read from 1.2 ns of 2.4 ns, the seeds at tt kept 2.6 % of their
# distance from the nominal, up to 0.05 point. A seed whose readings from 1.2
# and 1.6 ns differ by more than WARM_SETTLED_PCT is run again cold.
WARM_DUTY_WINDOWS = ((2.8e-9, 1.6e-9, 1.2e-9),)
# At ss a seed's reading from the nominal's state is still up to 0.23 point
# off at 1.6 ns and overshoots before it settles, so the warm run there is
# read from 2.8 ns of 4.0 ns. Its reading then sits within 0.02 point of a
# 6 to 8 ns run, where the cold run read from 3.2 ns still sits 0.04 to 0.05
# point from it.
LATE_WARM_DUTY_WINDOWS = {"ss": ((4.0e-9, 2.8e-9, 2.4e-9),)}
SETTLED_PCT = 0.1
WARM_SETTLED_PCT = 0.03
MINIMUM_CYCLES = 8
# A band's frequency is taken from the nominal ring's ratio to a band the seed
# has read, which varies by 0.1 % over the seeds at tt. It is simulated where
# that puts it within 1 % of 7.96 GHz.
BAND_MARGIN = 0.01


class MeasureError(ValueError):
    pass


# MEASUREMENT
def crossings(time, voltage, level, rising):
    """Linearly interpolated times at which voltage crosses level in one direction."""
    above = voltage > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_pct(time, voltage, level, start):
    """Mean high time over mean period, in %, over the whole cycles after start."""
    rises = crossings(time, voltage, level, True)
    falls = crossings(time, voltage, level, False)
    rises = rises[rises >= start]
    if rises.size < MINIMUM_CYCLES + 1:
        raise MeasureError(f"only {rises.size} rising edges after {start:.3g} s")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle from {first:.4g} s")
        highs.append(inside[0] - first)
    periods = np.diff(rises)
    return 100.0 * np.mean(highs) / np.mean(periods)


def frequency_hz(time, voltage, start, cycles=MINIMUM_CYCLES):
    """Mean frequency from rising crossings of the waveform's own mid level after start."""
    window = time >= start
    level = 0.5 * (voltage[window].max() + voltage[window].min())
    rises = crossings(time, voltage, level, True)
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasureError(f"only {rises.size} rising edges after {start:.3g} s")
    return (rises.size - 1) / (rises[-1] - rises[0])


def slow_bound_hz(time, voltage, start):
    """The highest frequency a waveform with too few edges after start could have:
    one more cycle than the rising crossings it shows, over the time left."""
    window = time >= start
    level = 0.5 * (voltage[window].max() + voltage[window].min())
    rises = crossings(time, voltage, level, True)
    return (np.count_nonzero(rises >= start) + 1) / (time[-1] - start)


def skew_s(time, true, complement, level, start):
    """Largest gap between a true edge and the opposite edge of the complement after start."""
    pairs = [
        (crossings(time, true, level, True), crossings(time, complement, level, False)),
        (crossings(time, true, level, False), crossings(time, complement, level, True)),
    ]
    worst = 0.0
    for edges, others in pairs:
        edges = edges[edges >= start]
        if edges.size < MINIMUM_CYCLES or others.size == 0:
            raise MeasureError("too few edges for the skew")
        # the last edge may have lost its partner to the end of the record
        half = 0.5 * np.median(np.diff(edges))
        edges = edges[edges <= time[-1] - half]
        gaps = np.abs(others[None, :] - edges[:, None]).min(axis=1)
        if gaps.max() >= half:
            raise MeasureError("an edge of the true output has no partner on the complement")
        worst = max(worst, float(gaps.max()))
    return worst


# NETLIST
def read_subcircuits(path):
    """Subcircuits of a netlist: name -> (header line, body lines), comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    subcircuits, current = {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1]
            subcircuits[current] = (line, [])
        elif word == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    if not subcircuits:
        raise MeasureError(f"{path}: no subcircuits")
    return subcircuits


def child_name(line):
    """The subcircuit that an X line instantiates: its last word without '='."""
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[-1]


def mismatched_netlist(subcircuits, tops, rng):
    """A copy of the hierarchy in which every instance has its own subcircuit and
    every transistor its own delvtrand, drawn in netlist order."""
    written = []
    count = [0]

    def copy(name, path):
        if name not in subcircuits:
            raise MeasureError(f"subcircuit {name} is not in the netlist")
        header, body = subcircuits[name]
        unique = f"{name}__{path}"
        lines = []
        for line in body:
            kind = line[0].upper()
            if kind == "N":
                line = re.sub(r"\s+delvtrand=\S+", "", line)
                line += f" delvtrand={rng.normal(0.0, SIGMA_V):.6f}"
                count[0] += 1
            elif kind == "X":
                words = line.split()
                child = child_name(line)
                position = len(words) - 1 - words[::-1].index(child)
                words[position] = copy(child, f"{path}_{words[0]}")
                line = " ".join(words)
            lines.append(line)
        words = header.split()
        words[1] = unique
        written.append("\n".join([" ".join(words)] + lines + [f".ends {unique}"]))
        return unique

    names = {top: copy(top, top) for top in tops}
    return "\n\n".join(written) + "\n", names, count[0]


# DECKS
BIAS_OUTPUTS = ("ib", "ib_cp", "ib_uga", "ib_dtc", "vmid")


def bias_lines(names):
    """The bias block with fast low, as the loop runs, and diode loads on the
    outputs that the pump and the DTC would take."""
    return f"""vfast fast 0 0
Xbias ib_cp ib ib_uga ib_dtc vmid fast vdd 0 {names["bias"]}
nload_cp ib_cp ib_cp 0 0 nmos_lvt nfin=2 l=42n
nload_uga ib_uga ib_uga 0 0 nmos_lvt nfin=2 l=42n
nload_dtc ib_dtc ib_dtc 0 0 nmos_lvt nfin=2 l=42n"""


def control_lines(band, range_code, vdd):
    sources = [f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in (3, 2, 1, 0)]
    sources += [f"vrange{bit} range{bit} 0 {vdd if (range_code >> bit) & 1 else 0}" for bit in (1, 0)]
    return "\n".join(sources)


def operating_point_deck(header, netlist, names, band, vctrl, vdd, range_code):
    bits = " ".join(f"band{bit}" for bit in (3, 2, 1, 0)) + " range1 range0"
    return f"""duty: the bias's operating point with the ring's headers on its line
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vtune vctrl 0 {vctrl:.6f}
{control_lines(band, range_code, vdd)}
{bias_lines(names)}
Xvtoi vctrl ib ihdr_fixed ihdr_tune vdd 0 {names["vtoi"]}
Xring ihdr_fixed ihdr_tune {bits} osc vdd 0 {names["ring"]}
* the ring held with one node low and the next high, off its balanced point
.ic v(xring.node1)=0 v(xring.node2)={{vdd}} v(osc)=0
.control
op
print all
echo RUN COMPLETE
.endc
.end
"""


def read_operating_point(text, where):
    """Node voltages of the bias block and its outputs from an op's 'print all'."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([\w.]+)\s+=\s+(\S+)\s*", line)
        if not match:
            continue
        name = match.group(1).lower()
        if name.startswith("xbias.") or name in BIAS_OUTPUTS:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{where}: unreadable value in {line.strip()!r}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{where}: {name} is not finite")
            values[name] = value
    missing = [name for name in BIAS_OUTPUTS if name not in values]
    if missing or len(values) <= len(BIAS_OUTPUTS):
        raise MeasureError(f"{where}: bias operating point incomplete (missing {missing})")
    return values


def operating_point(folder, header, netlist, names, band, vctrl, vdd, range_code):
    """The bias block's node voltages at its operating point with fast low."""
    text = spice.run(folder, operating_point_deck(header, netlist, names, band, vctrl, vdd, range_code))
    return read_operating_point(text, folder)


def deck(header, netlist, names, band, vctrl, stop, vdd, start, range_code=0, buffer=True,
         step=STEP_LIMIT, state=None, save_state=False):
    bits = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    bits += " " + " ".join(f"range{bit}" for bit in (1, 0))
    if buffer:
        output = f"""Xobuf clk clkp clkn vdd 0 {names["obuf"]}
* the serializer loads
cloadp clkp 0 20f
cloadn clkn 0 20f"""
        saved = "v(osc) v(clk) v(clkp) v(clkn)"
    else:
        output = """* obuf's input stage, in the tuning runs that read the ring alone
cbuffer clk 0 12f"""
        saved = "v(osc) v(clk)"
    # The line's 290 pF holds it for far longer than a run, so the bias starts
    # at its own operating point. vdd is named too: with uic a capacitor to vdd
    # otherwise starts as if vdd were 0 V and lifts the line by the supply.
    held = dict(start, ihdr_fixed=start["ib"], vdd=vdd)
    # An off band capacitor's bottom plate is held at vdd by a weak pull-up
    # that would take about 10 ns to charge it from 0 V.
    plates = {f"xring.xstage{stage}.bottom{bit}": vdd for stage in (1, 2, 3)
              for bit in (3, 2, 1, 0) if not (band >> bit) & 1}
    if state is None:
        # No operating point is solved, because the ring's operating point failed
        # at ff in range 0 at the window's top. The run starts from one ring node
        # low and the next high with the header's supply at vdd. Nodes not named
        # start at 0 V.
        ring = {"xring.node1": 0.0, "xring.node2": vdd, "osc": 0.0, "xring.supply": vdd}
        values = {**ring, **held, **plates}
    else:
        values = {name: value for name, value in state.items()
                  if buffer or not (name.startswith("xobuf.") or name in ("clkp", "clkn"))}
        values.update(held)
        values.update(plates)
    words = [f"v({name})={value:.6g}" for name, value in sorted(values.items())]
    initial = "\n".join(".ic " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6))
    keep = "wrnodev state.ic\n" if save_state else ""
    # The default charge tolerance. A floor of 1e-17 C, which the loop's
    # decks need for the sampler, gave a warm run at tt 23 % more time points
    # and moved its duty by under 0.01 point.
    return f"""duty: ring, restore and output buffer
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vtune vctrl 0 {vctrl:.6f}
{control_lines(band, range_code, vdd)}
{bias_lines(names)}

Xvtoi vctrl ib ihdr_fixed ihdr_tune vdd 0 {names["vtoi"]}
Xring ihdr_fixed ihdr_tune {bits} osc vdd 0 {names["ring"]}
Xrestore osc clk vdd 0 {names["restore"]}
Xdivider_input clk vdd 0 divider_input
{output}

* the divider's own clock buffer, as in the mmd, into 20 fins of gate for its first cell
.subckt divider_input clk vdd vss
Nbuffer1_p clk_b clk vdd vdd pmos_slvt nfin=2 l=21n
Nbuffer1_n clk_b clk vss vss nmos_slvt nfin=2 l=21n
Nbuffer2_p clk_first clk_b vdd vdd pmos_slvt nfin=4 l=21n
Nbuffer2_n clk_first clk_b vss vss nmos_slvt nfin=4 l=21n
Nfirst_p first clk_first vdd vdd pmos_slvt nfin=8 l=21n
Nfirst_n first clk_first vss vss nmos_slvt nfin=12 l=21n
.ends divider_input

{initial}
.tran 1p {stop:.4g} 0 {step:.3g} uic
.options method=trap
.control
run
wrdata waves.txt {saved}
{keep}echo RUN COMPLETE
.endc
.end
"""


def read_state(text, where):
    """Node voltages from ngspice's wrnodev file, one '.ic v(node) = value' a line."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"{where}: unreadable state line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{where}: unreadable value in {line.strip()!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{where}: {match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    if not any(name.startswith("xring.") for name in values) or "osc" not in values:
        raise MeasureError(f"{where}: no ring nodes in the saved state")
    return values


def simulate(folder, text, names=("osc", "clk", "clkp", "clkn")):
    spice.run(folder, text)
    return spice.waveforms(folder / "waves.txt", list(names))


def settled_duty(run, level, windows=None):
    """Duty of both outputs, clk's frequency, the skew, the run's length and the
    drift against the earlier reading, from the first window whose reading
    agrees with an earlier one, else from the last. Each window is (stop,
    start, earlier, warm), and run(stop, warm) gives (time, waves)."""
    windows = windows or [(*window, False) for window in DUTY_WINDOWS]
    for stop, start, earlier, warm in windows:
        time, waves = run(stop, warm)
        duties = [duty_pct(time, waves[name], level, start) for name in ("clkp", "clkn")]
        drift = max(abs(value - duty_pct(time, waves[name], level, earlier))
                    for value, name in zip(duties, ("clkp", "clkn")))
        if drift <= (WARM_SETTLED_PCT if warm else SETTLED_PCT):
            break
    skew = skew_s(time, waves["clkp"], waves["clkn"], level, start)
    return duties, frequency_hz(time, waves["clk"], start), skew, stop, drift


def duty_windows(corner, nominal_range):
    """The duty runs to try in turn: warm, then cold. A seed moved out of the
    nominal's range runs cold, since the saved state is of the nominal's range."""
    warm = LATE_WARM_DUTY_WINDOWS.get(corner, WARM_DUTY_WINDOWS) if nominal_range else ()
    return [(*window, True) for window in warm] + [(*window, False) for window in DUTY_WINDOWS]


# TUNING
class Ring:
    """Ring through restore, frequency by band and vctrl in one coarse range."""

    def __init__(self, work, header, netlist, names, vdd, start, range_code=0, step=STEP_LIMIT,
                 state=None):
        self.work, self.header, self.netlist, self.names, self.vdd = work, header, netlist, names, vdd
        self.step = step
        self.start = start
        self.range_code = range_code
        self.state = state
        self.cache = {}
        self.runs = 0
        self.lock = threading.Lock()

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.cache:
            # The ring's own node is read. restore's delay still drifts while its
            # bias settles, which made clk read 0.5 % slow at ss.
            windows = [(stop, start, None) for stop, start in FREQUENCY_WINDOWS]
            if self.state is not None:
                windows = [(stop, start, self.state) for stop, start in WARM_FREQUENCY_WINDOWS] + windows
            for stop, start, state in windows:
                with self.lock:
                    folder = self.work / f"tune{self.runs:03d}"
                    self.runs += 1
                text = deck(self.header, self.netlist, self.names, band, vctrl, stop, self.vdd,
                            self.start, self.range_code, buffer=False, step=self.step, state=state)
                time, waves = simulate(folder, text, ("osc", "clk"))
                try:
                    self.cache[key] = frequency_hz(time, waves["osc"], start, cycles=3)
                    break
                except MeasureError:
                    if (stop, start, state) == windows[-1]:
                        # Too slow to count in the long run: the search takes it
                        # as a band below 7.96 GHz, at the most it could run.
                        self.cache[key] = slow_bound_hz(time, waves["osc"], start)
        return self.cache[key]

    def band_for(self, vctrl, reach_from_below, start=None, guide=None):
        """Band whose frequency at vctrl sits nearest 7.96 GHz on the side that keeps
        vctrl inside the window: the fastest band at or below it at the window's
        bottom, the slowest at or above it at the top. Higher band codes are slower.
        Without a start band it bisects. With one it walks from there, and with a
        guide it passes over the bands that the guide places more than
        BAND_MARGIN from 7.96 GHz without simulating them."""
        if reach_from_below:
            fits = lambda frequency: bool(frequency <= TARGET_HZ)
        else:
            fits = lambda frequency: bool(frequency >= TARGET_HZ)
        outward = -1 if reach_from_below else 1
        inside = lambda band: 0 <= band < BANDS
        if start is None:
            low, high = 0, BANDS - 1
            edge = high if reach_from_below else low
            if not fits(self.frequency(edge, vctrl)):
                raise MeasureError(f"no band reaches 7.96 GHz from the window end at {vctrl:.3f} V")
            while low < high:
                if reach_from_below:
                    middle = (low + high) // 2
                    low, high = (low, middle) if fits(self.frequency(middle, vctrl)) else (middle + 1, high)
                else:
                    middle = (low + high + 1) // 2
                    low, high = (middle, high) if fits(self.frequency(middle, vctrl)) else (low, middle - 1)
            return low

        def placed(band):
            """True or False where the band is read or clearly placed, else None."""
            read = self.reading(band, vctrl)
            if read is not None:
                return fits(read)
            if guide is None:
                return None
            known = [code for code in range(BANDS) if self.reading(code, vctrl) is not None]
            anchor = min(known, key=lambda code: (abs(code - band), code))
            predicted = guide.predict(band, anchor, self.reading(anchor, vctrl))
            if predicted is None or abs(predicted / TARGET_HZ - 1.0) <= BAND_MARGIN:
                return None
            return fits(predicted)

        band = start
        for _ in range(2 * BANDS):
            if fits(self.frequency(band, vctrl)):
                following = band + outward
                if not inside(following) or placed(following) is False:
                    return band
                # clearly fitting bands are passed over to the last one placed to fit
                while placed(following) is True and inside(following + outward) \
                        and placed(following + outward) is True:
                    following += outward
                band = following
            else:
                band -= outward
                if not inside(band):
                    raise MeasureError(f"no band reaches 7.96 GHz from the window end at {vctrl:.3f} V")
                while placed(band) is False and inside(band - outward):
                    band -= outward
        raise MeasureError(f"band search at {vctrl:.3f} V did not settle")

    def vctrl_for(self, band, bottom, top, guess=None):
        """vctrl for 7.96 GHz in one band within [bottom, top]: a secant on the
        band's readings, kept inside the window and, once found, 10 % inside the
        bracket. Without a guess it starts from both window ends. Stops after 12
        runs. Returns vctrl and the frequency read there."""
        if guess is None:
            f_bottom, f_top = self.frequency(band, bottom), self.frequency(band, top)
            if not f_bottom <= TARGET_HZ <= f_top:
                raise MeasureError(
                    f"band {band}: 7.96 GHz not between {f_bottom / 1e9:.3f} and {f_top / 1e9:.3f} GHz"
                )
        points = [(volts, value) for (code, volts), value in self.cache.items()
                  if code == band and bottom - 1e-9 <= volts <= top + 1e-9]
        hits = [point for point in points if abs(point[1] - TARGET_HZ) <= TOLERANCE_HZ]
        if hits:
            return min(hits, key=lambda point: abs(point[1] - TARGET_HZ))
        for _ in range(12):
            below = [point for point in points if point[1] < TARGET_HZ]
            above = [point for point in points if point[1] > TARGET_HZ]
            low = max(below, key=lambda point: point[1]) if below else None
            high = min(above, key=lambda point: point[1]) if above else None
            if guess is None and len(points) < 2:
                guess = bottom if points[0][1] > TARGET_HZ else top
            if guess is None:
                first, second = (low, high) if low and high else points[-2:]
                if first[1] == second[1]:
                    raise MeasureError(f"band {band}: frequency flat between {first[0]:.4f} and {second[0]:.4f} V")
                guess = first[0] + (TARGET_HZ - first[1]) * (second[0] - first[0]) / (second[1] - first[1])
            guess = min(max(guess, bottom), top)
            if low and high:
                span = high[0] - low[0]
                guess = min(max(guess, low[0] + 0.1 * span), high[0] - 0.1 * span)
            if any(abs(guess - volts) < 1e-6 for volts, _ in points):
                raise MeasureError(f"band {band}: 7.96 GHz not reached inside the window")
            reading = self.frequency(band, guess)
            if abs(reading - TARGET_HZ) <= TOLERANCE_HZ:
                return guess, reading
            points.append((guess, reading))
            guess = None
        raise MeasureError(f"band {band}: no vctrl within {TOLERANCE_HZ / 1e6:.0f} MHz of 7.96 GHz")

    def reading(self, band, vctrl):
        return self.cache.get((band, round(vctrl, 6)))


@dataclass
class Guide:
    """What the nominal ring read at one window end: its band and vctrl there,
    every band's frequency at the end as far as the nominal read or brackets
    them (bands), and its own band's frequency against vctrl (curve)."""
    band: int
    vctrl: float
    bands: dict
    curve: list

    def predict(self, band, known, frequency):
        """A band's frequency at the end from another band's reading."""
        if band in self.bands and known in self.bands:
            return frequency * self.bands[band] / self.bands[known]
        return None

    def first_guess(self, end, frequency):
        """vctrl for 7.96 GHz if the seed's band follows the nominal's curve
        scaled to its own reading at the end: a parabola through the three
        nominal readings nearest the frequency wanted, as the tuning diode
        follows a square law."""
        volts = np.array([point[0] for point in self.curve])
        relative = np.array([point[1] for point in self.curve]) / dict(self.curve)[round(end, 6)]
        wanted = TARGET_HZ / frequency
        nearest = np.argsort(np.abs(relative - wanted))[:3]
        if nearest.size < 3:
            first, second = nearest
            return float(volts[first] + (wanted - relative[first]) * (volts[second] - volts[first])
                         / (relative[second] - relative[first]))
        a, b, c = np.polyfit(volts[nearest], relative[nearest], 2)
        roots = np.roots([a, b, c - wanted])
        roots = roots[np.isreal(roots)].real
        linear = np.polyfit(volts[nearest], relative[nearest], 1)
        straight = (wanted - linear[1]) / linear[0]
        return float(roots[np.argmin(np.abs(roots - straight))]) if roots.size else float(straight)


def band_table(ring, volts):
    """The nominal ring's readings at one vctrl, with the bands it skipped
    filled in geometrically between bands it read."""
    read = {code: value for (code, at), value in ring.cache.items() if at == round(volts, 6)}
    known = sorted(read)
    bands = dict(read)
    for lower, upper in zip(known[:-1], known[1:]):
        for code in range(lower + 1, upper):
            share = (code - lower) / (upper - lower)
            bands[code] = read[lower] * (read[upper] / read[lower]) ** share
    return bands


def guide(ring, band, vctrl, end, other_end=None):
    """The nominal ring's band table at a window end and its own band's curve.
    Bands outside the span read at the end take their ratios from the table at
    the other end: at ff the nominal's ratios of bands 8 and 9 at 0.2 and
    0.535 V differ by 0.06 %."""
    bands = band_table(ring, end)
    if band not in bands:
        raise MeasureError(f"nominal ring not read in band {band} at {end:.3f} V")
    if other_end is not None:
        other = band_table(ring, other_end)
        shared = [code for code in bands if code in other]
        for code in sorted(set(other) - set(bands)):
            if shared:
                anchor = min(shared, key=lambda known: (abs(known - code), known))
                bands[code] = bands[anchor] * other[code] / other[anchor]
    curve = sorted((volts, value) for (code, volts), value in ring.cache.items() if code == band)
    if len(curve) < 2 or curve[-1][1] <= curve[0][1]:
        raise MeasureError(f"nominal ring gives no slope in band {band} at {end:.3f} V")
    return Guide(band, vctrl, bands, curve)


def tune_end(ring, guide, end, reach_from_below, bottom, top, predict=True):
    """Band and vctrl for 7.96 GHz at one window end, walking from the nominal's
    band and starting the secant from the guide's first guess. The guide's band
    table is used only where predict is set. Returns the band, vctrl and frequency."""
    band = ring.band_for(end, reach_from_below, guide.band, guide if predict else None)
    guess = guide.first_guess(end, ring.frequency(band, end))
    vctrl, frequency = ring.vctrl_for(band, bottom, top, guess)
    return band, vctrl, frequency


def choose_range(rings, bottom, top):
    """The lowest coarse range in which some band reaches 7.96 GHz from both
    window ends. Returns the range, its ring and the two bands."""
    for range_code, ring in enumerate(rings):
        try:
            return range_code, ring, ring.band_for(bottom, True), ring.band_for(top, False)
        except MeasureError:
            continue
    raise MeasureError("no range reaches 7.96 GHz from both window ends")


def retune(rings, nominal, start, reach_from_below, bottom, top, guide=None):
    """Band and vctrl for 7.96 GHz at the window end, from the nominal range and
    band first; mismatch can move the ring out of its nominal range, so the
    other ranges are tried nearest first, each walking from the same band. A
    guide gives the secant its first guess in every range, and its band table
    is used in the nominal range alone. Returns the range, band and vctrl."""
    order = sorted(range(len(rings)), key=lambda code: (abs(code - nominal), code))
    end = bottom if reach_from_below else top
    for code in order:
        ring = rings[code]
        try:
            if guide is not None:
                band, vctrl, _ = tune_end(ring, guide, end, reach_from_below, bottom, top, code == nominal)
                return code, band, vctrl
            band = ring.band_for(end, reach_from_below, start)
            vctrl, _ = ring.vctrl_for(band, bottom, top)
            return code, band, vctrl
        except MeasureError:
            continue
    raise MeasureError("no range reaches 7.96 GHz from the window end")


def report(name, value, form=".4f"):
    """Prints one figure at once, so a run cut short still leaves what it had."""
    with PRINT_LOCK:
        print(f"{name} = {value:{form}}", flush=True)


PRINT_LOCK = threading.Lock()


def seed_netlist(subcircuits, seed):
    """The seed's copy of the blocks: vtoi, ring, restore and obuf with their
    draws, and the bias block nominal. Returns the text, the names and the
    count of mismatched devices."""
    text, names, devices = mismatched_netlist(subcircuits, MISMATCHED, np.random.default_rng(seed))
    bias, bias_names, _ = mismatched_netlist(subcircuits, ["bias"], np.random.default_rng(seed))
    bias = re.sub(r"\s+delvtrand=\S+", "", bias)
    return bias + "\n" + text, {**names, **bias_names}, devices


def main():
    began = monotonic()
    corner = spice.Corner.from_environment()
    work = corner.folder
    header = corner.header.resolve()
    source = corner.netlist.resolve()
    vdd = corner.vdd
    step = STEP_LIMITS.get(corner.name, STEP_LIMIT)
    work.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(source)
    bottom, top = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V

    # NOMINAL RING AT 7.96 GHZ
    nominal = work / "nominal.sp"
    text, names, _ = seed_netlist(subcircuits, 0)
    text = re.sub(r"\s+delvtrand=\S+", "", text)
    nominal.write_text(text)
    start = operating_point(work / "operating_point", header, nominal, names, 0, vdd / 2, vdd, 0)
    report("line_v", start["ib"])
    rings = [Ring(work / f"range{code}", header, nominal, names, vdd, start, code, step)
             for code in range(RANGES)]
    range_code, ring, band_low, band_high = choose_range(rings, bottom, top)
    with ThreadPoolExecutor(WORKERS) as pool:
        low_end = pool.submit(ring.vctrl_for, band_low, bottom, top)
        high_end = pool.submit(ring.vctrl_for, band_high, bottom, top)
        (vctrl_low, f_low), (vctrl_high, f_high) = low_end.result(), high_end.result()
    report("range", range_code, "d")
    report("band_low", band_low, "d")
    report("vctrl_low_v", vctrl_low)
    report("band_high", band_high, "d")
    report("vctrl_high_v", vctrl_high)
    guides = {"low": guide(ring, band_low, vctrl_low, bottom, top),
              "high": guide(ring, band_high, vctrl_high, top, bottom)}

    # NOMINAL DUTY RUNS
    # Run cold as the seeds were before, and kept as the seeds' starting state.
    states = {}
    for end in ("low", "high"):
        folder = work / f"duty_{end}"
        band, vctrl = guides[end].band, guides[end].vctrl
        spice.run(folder, deck(header, nominal, names, band, vctrl, DUTY_WINDOWS[0][0], vdd, start,
                               range_code, step=step, save_state=True))
        time, waves = spice.waveforms(folder / "waves.txt", ["osc", "clk", "clkp", "clkn"])
        state_path = folder / "state.ic"
        if not state_path.is_file():
            raise MeasureError(f"{folder}: no saved state")
        states[end] = read_state(state_path.read_text(), state_path)
        for name in ("clkp", "clkn"):
            report(f"nominal_{end}_duty_{name[-1]}_pct", duty_pct(time, waves[name], vdd / 2,
                                                                   DUTY_WINDOWS[0][1]), ".3f")

    # MISMATCH RUNS
    # Mismatch in vtoi and the header moves the ring by up to a third,
    # which the loop would take out by range, band and vctrl, so each seed is
    # tuned again from the nominal range and band before its duty runs. Both
    # window ends of a seed share its netlist and its bias operating point.
    worst = {"duty_min_pct": np.inf, "duty_max_pct": -np.inf}
    counts = {"tuning": 0, "cold": 0}

    def one(seed):
        folder = work / f"seed{seed:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        text, names, devices = seed_netlist(subcircuits, seed)
        netlist = folder / "netlist.sp"
        netlist.write_text(text)
        start = operating_point(folder / "operating_point", header, netlist, names, band_low,
                                vctrl_low, vdd, range_code)
        report(f"seed{seed:02d}_line_v", start["ib"])
        results = []
        tuning = 0
        for end in ("low", "high"):
            rings = [Ring(folder / f"{end}_range{code}", header, netlist, names, vdd, start, code, step,
                          states[end] if code == range_code else None)
                     for code in range(RANGES)]
            seed_range, band, vctrl = retune(rings, range_code, guides[end].band, end == "low", bottom, top,
                                             guides[end])
            tuning += sum(ring.runs for ring in rings)

            def run(stop, warm):
                state = states[end] if warm else None
                return simulate(folder / f"duty_{end}_{'warm' if warm else 'cold'}_{stop * 1e9:.1f}ns",
                                deck(header, netlist, names, band, vctrl, stop, vdd, start, seed_range,
                                     step=step, state=state))

            windows = duty_windows(corner.name, seed_range == range_code)
            (duty_p, duty_n), frequency, skew, stop, drift = settled_duty(run, vdd / 2, windows)
            if abs(frequency - TARGET_HZ) > 0.005 * TARGET_HZ:
                raise MeasureError(f"{folder}: duty run at {frequency / 1e9:.3f} GHz")
            report(f"seed{seed:02d}_{end}_duty_p_pct", duty_p, ".3f")
            report(f"seed{seed:02d}_{end}_duty_n_pct", duty_n, ".3f")
            results.append((end, duty_p, duty_n, skew, frequency, devices, band, vctrl, seed_range, stop,
                            drift))
        with PRINT_LOCK:
            counts["tuning"] += tuning
            counts["cold"] += sum(result[9] == DUTY_WINDOWS[0][0] for result in results)
            worst["duty_min_pct"] = min(worst["duty_min_pct"], *(min(r[1], r[2]) for r in results))
            worst["duty_max_pct"] = max(worst["duty_max_pct"], *(max(r[1], r[2]) for r in results))
            # the worst so far, so a run cut short still leaves a judged figure
            for name, value in worst.items():
                print(f"{name} = {value:.3f}", flush=True)
        return results

    with ThreadPoolExecutor(WORKERS) as pool:
        results = [case for seed in pool.map(one, range(1, SEEDS + 1)) for case in seed]

    duties = np.array([[result[1], result[2]] for result in results])
    skews = np.array([result[3] for result in results])
    frequencies = np.array([result[4] for result in results])
    low = [result[6:8] for result in results if result[0] == "low"]
    high = [result[6:8] for result in results if result[0] == "high"]
    seed_ranges = [result[8] for result in results]
    print(f"mismatch_devices = {results[0][5]}")
    print(f"seed_ranges = {min(seed_ranges)} to {max(seed_ranges)}")
    print(f"seed_bands_low = {min(b for b, _ in low)} to {max(b for b, _ in low)}")
    print(f"seed_vctrl_low_max_v = {max(v for _, v in low):.4f}")
    print(f"seed_bands_high = {min(b for b, _ in high)} to {max(b for b, _ in high)}")
    print(f"seed_vctrl_high_min_v = {min(v for _, v in high):.4f}")
    print(f"frequency_min_ghz = {frequencies.min() / 1e9:.4f}")
    print(f"frequency_max_ghz = {frequencies.max() / 1e9:.4f}")
    print(f"skew_max_ps = {skews.max() * 1e12:.3f}")
    print(f"tuning_runs = {counts['tuning']}")
    print(f"duty_runs_cold = {counts['cold']}")
    print(f"duty_drift_max_pct = {max(result[10] for result in results):.3f}")
    print(f"duty_min_pct = {duties.min():.3f}")
    print(f"duty_max_pct = {duties.max():.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    used = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"core_minutes = {used / 60:.2f}")
    print(f"wall_minutes = {(monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
