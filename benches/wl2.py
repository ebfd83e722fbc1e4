#!/usr/bin/env python3

import math
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from spice import BenchError  # noqa: E402

LIMITS = Path("signoff/dtcpll.limits.toml")
LOADS = (1, 2)
OSCILLATOR_LOADS = (2,)   # the vco deck reads wl=1 in the same state
RANGES = 4
BANDS = 16
WORKERS = 2
OSCILLATOR_FIGURES = ("vco.fmin_ghz", "vco.fmax_ghz", "vco.overlap_min_pct")
DTC_FIGURE = "dtc.range_ps"


# DECKS' OWN LOADS AND OPTIONS
VCO_DECK = Path(__file__).resolve().parent / "vco.sp"
DTC_DECK = Path(__file__).resolve().parent / "dtc.sp"


def deck_subcircuit(text, name, where):
    """A subcircuit of a landed deck, its wires scaled by the wire load: a
    `wl` parameter on its line and every {cwire} made {cwire*wl}."""
    match = re.search(rf"^\.subckt\s+{name}\s[^\n]*\n.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{where}: no subckt {name}")
    lines = match.group(0).splitlines()
    words = lines[0].split()
    if not any(word.startswith("wl=") for word in words):
        words.append("wl=1")
    body = "\n".join(lines[1:])
    if "{cwire}" not in body and "{cwire*wl}" not in body:
        raise BenchError(f"{where}: subckt {name} has no wire load")
    return " ".join(words) + "\n" + body.replace("{cwire}", "{cwire*wl}")


def landed_loads(path, names):
    text = path.read_text()
    return "\n".join(deck_subcircuit(text, name, path.name) for name in names)


def landed_options(path):
    """A landed deck's one .options line, so that the copy here solves its
    operating points with the settings the deck itself was found to need."""
    lines = re.findall(r"^\.options\b[^\n]*$", path.read_text(), re.M | re.I)
    if len(lines) != 1:
        raise BenchError(f"{path.name}: {len(lines)} .options lines where one was expected")
    return lines[0]


# OSCILLATOR DECK
# The vco deck's sweep at the two window ends only: the kvco_flatness row
# keeps every setting's frequency rising through the window, so its lowest
# and highest frequencies sit at the ends. As in the vco deck, the bias runs
# with fast low, clk drives the divider's and obuf's input stages, and one
# transient a setting steps vctrl from one end to the other, each end held for
# a few of its periods sized from the last setting; a run too short for its
# edges is repeated at twice and four times the length. The top end is read on
# the third to fifth rises after its step. The step limit is the vco deck's
# 1.5 ps: with fast low, 4 ps stopped the first run at -40 C on a time step
# too small in the bias (xbias.nbias).
OSCILLATOR = """wl2 oscillator: bias, vtoi, ring and restore at wl={wl}, {temp} C
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
Vsupply vdd 0 {{vdd}}
Vbias_supply vdd_bias 0 {{vdd}}
Vfast fast 0 0
Xbias ib_cp ib 0 0 vmid fast vdd_bias 0 bias wl={wl}
Vcp_load ib_cp 0 0.3
.csparam supply = {{vdd}}

* CONTROLS
Vcontrol vctrl 0 0.2
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vrange1 range1 0 0
Vrange0 range0 0 0

* DEVICE UNDER TEST
Xvtoi vctrl ib ihdr_fixed ihdr_tune vdd 0 vtoi wl={wl}
Xring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd 0 ring wl={wl}
Xrestore osc clk vdd 0 restore wl={wl}

* LOADS
Xdivider_input clk vdd 0 divider_input wl={wl}
Xobuf_input clk vdd 0 obuf_input wl={wl}
{loads}

.ic v(xring.node1)=0 v(xring.node2)={{vdd}} v(osc)=0
{options}

.control
set noaskquit
save v(osc)
let window = vector(2)
let window[0] = 0.2
let window[1] = supply - 0.2
let failures = 0
set under = "_b"
set ghz = "_ghz"
let estimate = vector(2)*0 + 1.1/5e9
let begin = vector(3)*0
let stair = vector(8)*0
let ramp = 10p
let first_edge = vector(2)*0
let last_edge = vector(2)*0

* RANGE, BAND AND WINDOW END SWEEP
let range = 0
while range < 4
  let range_bit1 = floor(range/2)
  let range_bit0 = range - 2*range_bit1
  alter Vrange1 dc = supply*range_bit1
  alter Vrange0 dc = supply*range_bit0
  let range_estimate = estimate
  let code = 0
  while code < 16
    let bit3 = floor(code/8)
    let bit2 = floor(code/4) - 2*bit3
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit0 = code - 2*floor(code/2)
    alter Vband3 dc = supply*bit3
    alter Vband2 dc = supply*bit2
    alter Vband1 dc = supply*bit1
    alter Vband0 dc = supply*bit0
    set rname = "$&range"
    set bname = "$&code"

    let stretch = 1
    let done = 0
    while done = 0
      let begin[1] = 6*estimate[0]*stretch
      let begin[2] = begin[1] + 5.2*estimate[1]*stretch
      let stop = begin[2] + 0.3*estimate[1]*stretch
      let stair[0] = 0
      let stair[1] = window[0]
      let stair[2] = begin[1]
      let stair[3] = window[0]
      let stair[4] = begin[1] + ramp
      let stair[5] = window[1]
      let stair[6] = begin[2]
      let stair[7] = window[1]
      alter @Vcontrol[pwl] = stair
      let largest = estimate[1]/(50*1.1)
      if largest > 1.5e-12
        let largest = 1.5e-12
      end
      tran 0.5p $&stop 0 $&largest

      let done = 1
      let point = 0
      while point < 2
        let start_edge = -1
        let end_edge = -1
        if point = 0
          meas tran start_edge when v(osc)=0.2 rise=4
          meas tran end_edge when v(osc)=0.2 rise=6
        else
          let from = begin[1] + ramp
          meas tran start_edge when v(osc)=0.2 rise=3 td=$&from
          meas tran end_edge when v(osc)=0.2 rise=5 td=$&from
        end
        let first_edge[point] = start_edge
        let last_edge[point] = end_edge
        if start_edge < begin[point] or end_edge > begin[point + 1] or end_edge <= start_edge
          let done = 0
        end
        let point = point + 1
      end
      if done = 0
        let stretch = 2*stretch
        if stretch > 4
          let done = 2
        end
      end
      if done = 0
        destroy all
      end
    end

    if done = 1
      let point = 0
      while point < 2
        let measured = (last_edge[point] - first_edge[point])/2
        let frequency = 1e-9/measured
        if point = 0
          echo "f_low_r$rname$under$bname$ghz = $&frequency"
        else
          echo "f_high_r$rname$under$bname$ghz = $&frequency"
        end
        let estimate[point] = 1.1*measured
        let point = point + 1
      end
      if code = 0
        let range_estimate = estimate
      end
    else
      let failures = failures + 1
      echo "wl2: range $rname band $bname did not oscillate"
    end
    destroy all
    let code = code + 1
  end
  let estimate = range_estimate
  let range = range + 1
end
echo "failures = $&failures"
echo RUN COMPLETE
.endc
.end
"""


# DTC DECK
# The dtc deck's code sweep at codes 0 and 255: one run a code from the reset
# state to the edge that fires divd, on the bias block's ib_dtc with fast low
# and divd into the sampler and the PFD's divd inverters, as in the dtc deck.
DTC = """wl2 dtc: delay at codes 0 and 255 at wl={wl}, {temp} C
.include {header}
.include {netlist}
.param edge=20p
.param maxstep=2p
.csparam supply={{vdd}}
.csparam edge={{edge}}
.csparam maxstep={{maxstep}}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vdut vdds 0 {{vdd}}

* STIMULUS
vdivsrc divsrc 0 pwl(0 {{vdd}} 1 {{vdd}})
Ndivp div divsrc vdd vdd pmos_lvt nfin=4 l=21n
Ndivn div divsrc 0 0 nmos_lvt nfin=4 l=21n
vcode7 code7 0 pwl(0 0 1 0)
vcode6 code6 0 pwl(0 0 1 0)
vcode5 code5 0 pwl(0 0 1 0)
vcode4 code4 0 pwl(0 0 1 0)
vcode3 code3 0 pwl(0 0 1 0)
vcode2 code2 0 pwl(0 0 1 0)
vcode1 code1 0 pwl(0 0 1 0)
vcode0 code0 0 pwl(0 0 1 0)

* BIAS
Vfast fast 0 0
Xbias ib_cp ib_vtoi ib_uga ib vmid fast vdd 0 bias wl={wl}
Ncp_load ib_cp ib_cp 0 0 nmos_lvt nfin=2 l=42n
Nuga_load ib_uga ib_uga 0 0 nmos_lvt nfin=2 l=42n

* DEVICE UNDER TEST
Xdut div code7 code6 code5 code4 code3 code2 code1 code0 ib divd vdds 0 dtc wl={wl}

* LOADS
Xsampler 0 divd 0 0 0 0 0 0 sign vdd 0 sampler wl={wl}
Xpfd_input divd vdd 0 pfd_input wl={wl}
{loads}

.ic v(xdut.run)=0 v(xdut.sense)=0 v(divd)=0
.ic v(xsampler.q)=0 v(xsampler.qb)={{vdd}}
{options}

.control
set noaskquit
let half = supply/2
let first = 20p
let failures = 0
let level = vector(4)
let level[0] = 0
let level[2] = 1
let edges = vector(6)
let edges[0] = 0
let edges[1] = supply
let edges[2] = first
let edges[3] = supply
let edges[4] = first + edge
let edges[5] = 0
alter @vdivsrc[pwl] = edges
let ends = vector(2)
let ends[1] = 255
let delays = vector(2)
let stop = 2n

* CODE 0 AND CODE 255
let which = 0
while which < 2
  let code = ends[which]
  let bit = 0
  let weight = 1
  while bit < 8
    let on = floor(code/weight) - 2*floor(code/(2*weight))
    let const.level[1] = on*supply
    let const.level[3] = on*supply
    alter @vcode{{$&bit}}[pwl] = level
    let const.bit = bit + 1
    let const.weight = 2*weight
  end
  tran $&maxstep $&stop
  let start = -1
  let fire = -1
  meas tran start when v(div)=$&half rise=1
  meas tran fire when v(divd)=$&half rise=1
  if start < 0 or fire < 0
    let const.failures = failures + 1
  else
    let const.delays[which] = 1e12*(fire - start)
  end
  let const.which = which + 1
  destroy all
end

setplot const
let delay_first_ps = delays[0]
let delay_last_ps = delays[1]
echo "failures = $&failures"
echo "delay_first_ps = $&delay_first_ps"
echo "delay_last_ps = $&delay_last_ps"
echo RUN COMPLETE
.endc
.end
"""


# FIRST DIVIDER STAGE DECK
# The div deck's first-stage sweep: a chirp of 15 segments from 6 to 20 GHz
# into the TSPC stage alone, its next cell's clock input as load. Each segment
# must give two periods of 2 while p is low and two of 3 after it rises.
STAGE = """wl2 first divider stage at wl={wl}, {temp} C
.include {header}
.include {netlist}

Vstage vdd_stage 0 {{vdd}}
.csparam supply = {{vdd}}

Vchirp chirp 0 pwl(0 0 1u 0)
Rchirp chirp chirp_gate 100
Nchirp_p stage_clk chirp_gate vdd_stage vdd_stage pmos_slvt nfin=4 l=21n
Nchirp_n stage_clk chirp_gate 0 0 nmos_slvt nfin=4 l=21n
Vstage_p stage_p 0 pwl(0 0 1u 0)
Xstage stage_clk vdd_stage stage_p stage_out vdd_stage 0 mmd_tspc wl={wl}
Nstage_load_p stage_load stage_out vdd_stage vdd_stage pmos_slvt nfin=9 l=21n
Nstage_load_n stage_load stage_out 0 0 nmos_slvt nfin=9 l=21n
.options method=trap

.control
set noaskquit
save v(stage_out)
let high = supply
let threshold = supply/2
let edge = 20p

* CHIRP
let segments = 15
let periods = 24
let segment_start = vector(segments)
let segment_period = vector(segments)
let chirp = vector(8*segments*periods)
let stage_p = vector(8*segments)
let t = 0.3n
let point = 0
let s = 0
while s < segments
  let period = 1/((6 + s)*1e9)
  let segment_start[s] = t
  let segment_period[s] = period
  let stage_p[8*s] = t + edge
  let stage_p[8*s+1] = 0
  let stage_p[8*s+2] = t + 10*period
  let stage_p[8*s+3] = 0
  let stage_p[8*s+4] = t + 10*period + edge
  let stage_p[8*s+5] = high
  let stage_p[8*s+6] = t + periods*period
  let stage_p[8*s+7] = high
  let k = 0
  while k < periods
    let chirp[point] = t
    let chirp[point+1] = 0
    let chirp[point+2] = t + 0.2*period
    let chirp[point+3] = high
    let chirp[point+4] = t + 0.5*period
    let chirp[point+5] = high
    let chirp[point+6] = t + 0.7*period
    let chirp[point+7] = 0
    let point = point + 8
    let t = t + period
    let k = k + 1
  end
  let s = s + 1
end
let chirp_end = t + 0.2n
alter @Vchirp[pwl] = chirp
alter @Vstage_p[pwl] = stage_p
tran 0.8p $&chirp_end 0 0.8p

* FIRST STAGE SWEEP
* Each segment is read in a divide-by-2 window and a divide-by-3 window.
let window_periods = vector(2)
let window_periods[0] = 2
let window_periods[1] = 13
let window_ratio = vector(2)
let window_ratio[0] = 2
let window_ratio[1] = 3
let stage_fmax = 0
let failed = 0
let s = 0
while s < segments
  let period = segment_period[s]
  let start = segment_start[s]
  let passed = 1
  let w = 0
  while w < 2
    let window = window_periods[w]*period + start
    let ratio = window_ratio[w]
    let a = -1
    let b = -1
    let d = -1
    meas tran a when v(stage_out)=threshold rise=1 td=$&window
    meas tran b when v(stage_out)=threshold rise=2 td=$&window
    meas tran d when v(stage_out)=threshold rise=3 td=$&window
    if a < 0 or b < 0 or d < 0
      let passed = 0
    else
      if abs((b - a)/period - ratio) > 0.25 or abs((d - b)/period - ratio) > 0.25
        let passed = 0
      end
    end
    let w = w + 1
  end
  if passed = 0
    let failed = 1
  end
  if failed = 0
    let stage_fmax = 6 + s
  end
  let s = s + 1
end
echo "stage1_fmax_ghz = $&stage_fmax"
echo RUN COMPLETE
.endc
.end
"""


# TEMPERATURES
def temperature_ends(limits_text, figures, corner_temp):
    """The temperatures at which the rows of `figures` run at each corner: their
    common `at.temp` list, or the corner's own temperature where none has one."""
    try:
        rows = tomllib.loads(limits_text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits: {error}") from None
    found = {}
    for row in rows:
        if row.get("figure") in figures:
            found[row["figure"]] = tuple(row.get("at", {}).get("temp", [corner_temp]))
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise BenchError(f"limits: no row for {missing}")
    if len(set(found.values())) != 1:
        raise BenchError(f"limits: rows {sorted(found)} differ in their temperatures")
    temps = next(iter(found.values()))
    if not temps or not all(isinstance(temp, (int, float)) for temp in temps):
        raise BenchError(f"limits: temperatures {temps!r} of {sorted(found)} unreadable")
    return tuple(float(temp) for temp in temps)


def header_at(header_text, temp):
    """The corner's header with its one .temp line set to temp."""
    lines = header_text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"header: {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def temperature_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# OSCILLATOR FIGURES
def band_edges(values):
    """{(range, band): (low, high)} from the oscillator deck's f_low and f_high
    figures, in GHz. Every setting must be there with low below high."""
    edges = {}
    for range_code in range(RANGES):
        for band in range(BANDS):
            low = values.get(f"f_low_r{range_code}_b{band}_ghz")
            high = values.get(f"f_high_r{range_code}_b{band}_ghz")
            if low is None or high is None:
                raise BenchError(f"range {range_code} band {band}: window end missing")
            if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
                raise BenchError(f"range {range_code} band {band}: window ends {low!r} and {high!r} GHz")
            edges[range_code, band] = (low, high)
    return edges


def oscillator_figures(edges):
    """fmin, fmax and the least overlap of the vco deck, from the window ends of
    every setting. The search walks the band code of one range, whose
    frequency falls as the code rises, so neighbours are codes b and b + 1."""
    lows = [low for low, _ in edges.values()]
    highs = [high for _, high in edges.values()]
    overlap = math.inf
    for range_code in range(RANGES):
        for band in range(BANDS - 1):
            upper_low, upper_high = edges[range_code, band]
            lower_low, lower_high = edges[range_code, band + 1]
            span = min(upper_high - upper_low, lower_high - lower_low)
            overlap = min(overlap, (lower_high - upper_low) / span * 100)
    return {"vco_fmin_ghz": min(lows), "vco_fmax_ghz": max(highs), "vco_overlap_min_pct": overlap}


# WORST OVER TEMPERATURE
# A higher figure is the worse one for the low edge alone.
HIGHER_IS_WORSE = {"vco_fmin_ghz"}


def worst(name, values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{name}: no finite figure among {values!r}")
    return max(values) if name in HIGHER_IS_WORSE else min(values)


# REPORT
def report(results):
    """Printed lines from (wl, temp, {figure: value}) of every run: each row's
    figure as the worst over the temperatures, the wl=1 figure beside it where
    the bench ran one, then each temperature's."""
    by_name = {}
    for wl, temp, figures in results:
        for name, value in figures.items():
            by_name.setdefault(name, {})[wl, float(temp)] = value
    lines = []
    for name, measured in by_name.items():
        temps = sorted({temp for _, temp in measured})
        loads = sorted({wl for wl, _ in measured}, reverse=True)
        if 2 not in loads or set(measured) != {(wl, temp) for wl in loads for temp in temps}:
            raise BenchError(f"{name}: runs {sorted(measured)} do not cover wl=2 at every temperature")
        for wl in loads:
            suffix = "" if wl == 2 else "_wl1"
            lines.append(f"{name}{suffix} = {worst(name, [measured[wl, temp] for temp in temps]):.6g}")
        if len(temps) > 1:
            for temp in temps:
                for wl in loads:
                    suffix = "" if wl == 2 else "_wl1"
                    lines.append(f"{name}{suffix}_{temperature_name(temp)} = {measured[wl, temp]:.6g}")
    return lines


# RUNS
class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.work = corner.folder / "wl2"
        self.netlist = corner.netlist.resolve()
        self.header_text = corner.header.read_text()
        self.headers = {}

    def header(self, temp):
        if temp not in self.headers:
            path = self.work / f"header_{temperature_name(temp)}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(header_at(self.header_text, temp))
            self.headers[temp] = path
        return self.headers[temp]

    def run(self, kind, template, wl, temp, may_fail=(), loads="", options=""):
        folder = self.work / f"{kind}_wl{wl}_{temperature_name(temp)}"
        deck = template.format(wl=wl, temp=f"{temp:g}", header=self.header(temp), netlist=self.netlist,
                               loads=loads, options=options)
        return spice.run(folder, deck, may_fail=may_fail)

    def oscillator(self, wl, temp):
        names = [f"f_{end}_r{range_code}_b{band}_ghz"
                 for range_code in range(RANGES) for band in range(BANDS) for end in ("low", "high")]
        text = self.run("vco", OSCILLATOR, wl, temp, may_fail=("start_edge", "end_edge"),
                        loads=landed_loads(VCO_DECK, ("divider_input", "obuf_input")),
                        options=landed_options(VCO_DECK))
        where = f"oscillator at wl={wl}, {temp:g} C"
        failures = spice.figures(text, ["failures"], where)["failures"]
        if failures != 0:
            raise BenchError(f"{where}: {failures:g} runs did not oscillate")
        return oscillator_figures(band_edges(spice.figures(text, names, where)))

    def dtc(self, wl, temp):
        text = self.run("dtc", DTC, wl, temp, loads=landed_loads(DTC_DECK, ("pfd_input",)),
                        options=landed_options(DTC_DECK))
        values = spice.figures(text, ["failures", "delay_first_ps", "delay_last_ps"], f"dtc at wl={wl}, {temp:g} C")
        if values["failures"] != 0:
            raise BenchError(f"dtc at wl={wl}, {temp:g} C: {values['failures']:g} measurements failed")
        return {"dtc_range_ps": values["delay_last_ps"] - values["delay_first_ps"]}

    def stage(self, wl, temp):
        text = self.run("stage", STAGE, wl, temp)
        return spice.figures(text, ["stage1_fmax_ghz"], f"first stage at wl={wl}, {temp:g} C")


def main():
    corner = spice.Corner.from_environment()
    limits = LIMITS.read_text()
    oscillator_temps = temperature_ends(limits, OSCILLATOR_FIGURES, corner.temp)
    dtc_temps = temperature_ends(limits, (DTC_FIGURE,), corner.temp)
    bench = Bench(corner)

    # Longest runs first, two at a time.
    jobs = [(bench.oscillator, wl, temp) for temp in oscillator_temps for wl in OSCILLATOR_LOADS]
    jobs += [(bench.stage, wl, corner.temp) for wl in LOADS]
    jobs += [(bench.dtc, wl, temp) for temp in dtc_temps for wl in LOADS]
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [(wl, temp, pool.submit(job, wl, temp)) for job, wl, temp in jobs]
        results = [(wl, temp, future.result()) for wl, temp, future in futures]

    print("\n".join(report(results)))
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"core_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"wl2: {error}", file=sys.stderr)
        sys.exit(1)
