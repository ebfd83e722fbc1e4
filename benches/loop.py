import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402
from model.loop import ICP_CODES, Loop, icp_of_code  # noqa: E402

PERIOD = 3.2e-9
FRAC_WORD = 10066329          # a = 0.6, N = 25.6
F_TARGET = 25.6 / PERIOD      # 8.000 GHz
BANDS = range(16)
TRIM_MID = 32
SETTLING_CYCLES = 64
VCO_PERIODS = 200             # VCO period averaged over this many in the transistor run
TRANSISTOR_CYCLES = 10
SETTLING_STEP_PS = 100.0      # phase error the settling run starts from
TRANSISTOR_STEP_PS = 20.0     # and the transistor run
WAKE_REFERENCE = 0.8e-9       # a lone early reference pulse, see reference_source
FIRST_REFERENCE = 2.6e-9      # earliest edge of the reference train
PRE_RUN = 13e-9
MAX_STEP = 2e-12
RETRY_STEPS = (1e-12, 0.7e-12)  # step limits tried, in order, after a time step too small
LOGIC_DELAY = 3e-12           # above MAX_STEP, see the d_cosim note below
# START STATES
# The ring is started out of balance, or it can sit at its balanced point, the
# DTC's run latch starts reset and the sampler's output latch starts set to
# one side: left balanced, it stops the run on a time step too small.
RING_KICK = ".ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0 v(xring.supply)={vdd}"
DTC_RESET = ".ic v(xdtc.run)=0 v(xdtc.sense)=0 v(divd)=0"
SAMPLER_LATCH = ".ic v(xsampler.q)=0 v(xsampler.qb)={vdd}"
VERILOG = ["rtl/modulator.sv", "rtl/dtc_code.sv", "rtl/dtcpll_core.sv",
           "tb/loop/monitor.sv", "tb/loop/behavioural_divider.sv",
           "tb/loop/top_settling.sv", "tb/loop/top_transistor.sv"]


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this through signoff") from None


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def level_sources(corner, prefix, value, width):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {corner.vdd * level}"
            for bit, level in zip(reversed(range(width)), bits(value, width))]


def bus(prefix, width, digital=False):
    return " ".join(f"{'d' if digital else ''}{prefix}{bit}" for bit in reversed(range(width)))


# NGSPICE
class StepTooSmall(BenchError):
    pass


def ngspice(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log_path = corner.folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if "imestep too small" in text:
        raise StepTooSmall(f"ngspice run {name} stopped on a time step too small: see {log_path}")
    # An aborted ASAP7 run can still exit with 0, so the log must reach its end.
    if result.returncode != 0 or "RUN COMPLETE" not in text:
        raise BenchError(f"ngspice run {name} failed: see {log_path}")
    # A measure that finds no crossing prints an error too: those are judged
    # by the figure that is then missing.
    for marker in ("aborted", "no such variable", "rror on line",
                   "solution failed"):
        if marker in text:
            raise BenchError(f"ngspice run {name}: '{marker}' in {log_path}")
    return text


def measures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def header(corner, *parents, ramp=False):
    lines = [f"* {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'blocks' / parent}" for parent in parents]
    # XSPICE would cut trtol to 1 and with it every time step.
    options = ".options method=trap xtrtol=7"
    if ramp:
        # With the ring on transistors the start from zero needs the supply
        # ramped and a charge tolerance near the femtofarad nets' charge, or
        # ff at -40 C stops on a time step too small.
        lines += ["vdd vdd 0 pwl(0 0 300p {vdd})"]
        options += " chgtol=1e-17"
    else:
        lines += ["vdd vdd 0 {vdd}"]
    return lines + [options]


def write_spiceinit(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    (corner.folder / ".spiceinit").write_text(
        f"set num_threads=1\nset norefvalue\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


# OSCILLATOR FIT
# The settling run replaces vtoi, ring and restore by an oscillator whose
# frequency against vctrl is this table, measured on the transistors here.
def oscillator_deck(corner, points):
    vmid = corner.vdd / 2
    lines = ["oscillator fit: vtoi, ring and restore"] + header(corner)
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid vdd 0 bias",
        "xvtoi vctrl ib_vtoi ihdr vdd 0 vtoi",
        f"xring ihdr {bus('band', 4)} osc vdd 0 ring",
        "xrestore osc clk vdd 0 restore",
        "cload clk 0 4f",
        "Nload_cp ib_cp ib_cp 0 0 nmos_lvt nfin=2 l=42n",
        "Nload_uga ib_uga ib_uga 0 0 nmos_lvt nfin=2 l=42n",
        "Nload_dtc ib_dtc ib_dtc 0 0 nmos_lvt nfin=2 l=42n",
        f"vctrl vctrl 0 {vmid}",
        RING_KICK,
    ]
    lines += level_sources(corner, "band", 0, 4)
    lines += [".control", "set noaskquit"]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alter vband{bit} dc={corner.vdd * level}"
                  for bit, level in zip(reversed(range(4)), bits(band, 4))]
        lines += [
            f"alter vctrl dc={vctrl}",
            "let first = 0",
            "let last = 0",
            "tran 1p 8n 0 1p uic",
            f"meas tran first when v(clk)={vmid} rise=5",
            f"meas tran last when v(clk)={vmid} rise=13",
            "if first > 0 and last > first",
            "  let frequency = 8/(last-first)",
            f"  echo f{index} = $&frequency",
            "end",
            "destroy all",
        ]
    lines += ["echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_oscillator(corner):
    vmid = corner.vdd / 2
    values = measures(ngspice(corner, "bands", oscillator_deck(corner, [(b, vmid) for b in BANDS])))
    missing = [band for band in BANDS if f"f{band}" not in values]
    if missing:
        raise BenchError(f"bands {missing} did not oscillate at vctrl {vmid:.3f} V")
    band = min(BANDS, key=lambda code: abs(values[f"f{code}"] - F_TARGET))
    vctrl_points = [0.1, 0.2, 0.275, vmid, corner.vdd - 0.275, corner.vdd - 0.2, corner.vdd - 0.1]
    values = measures(ngspice(corner, "oscillator",
                              oscillator_deck(corner, [(band, v) for v in vctrl_points])))
    table = [(vctrl, values[f"f{index}"]) for index, vctrl in enumerate(vctrl_points)
             if f"f{index}" in values]
    if len(table) < 5 or not all(b[1] > a[1] for a, b in zip(table, table[1:])):
        raise BenchError(f"band {band}: oscillator table not monotonic or too short: {table}")
    lock_vctrl = interpolate([(f, v) for v, f in table], F_TARGET)
    if not 0.2 <= lock_vctrl <= corner.vdd - 0.2:
        raise BenchError(f"band {band} reaches {F_TARGET / 1e9:.3f} GHz only at {lock_vctrl:.3f} V")
    below = max((point for point in table if point[0] <= lock_vctrl), key=lambda p: p[0])
    above = min((point for point in table if point[0] > lock_vctrl), key=lambda p: p[0])
    kvco = (above[1] - below[1]) / (above[0] - below[0])
    return band, table, lock_vctrl, kvco


def interpolate(points, x):
    points = sorted(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BenchError(f"{x:g} lies outside the table {points[0][0]:g} to {points[-1][0]:g}")


# DTC GAIN
def dtc_deck(corner, code):
    lines = ["dtc fit: delay at one code"] + header(corner)
    lines += [
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid vdd 0 bias",
        f"xdtc div {bus('code', 8)} ib_dtc divd vdd 0 dtc",
        "cload divd 0 3f",
        "Nload_cp ib_cp ib_cp 0 0 nmos_lvt nfin=2 l=42n",
        "Nload_uga ib_uga ib_uga 0 0 nmos_lvt nfin=2 l=42n",
        "Nload_vtoi ib_vtoi ib_vtoi 0 0 nmos_lvt nfin=2 l=42n",
        "vdivsrc divsrc 0 pulse(0 {vdd} 2n 15p 15p 1.5n 3.2n)",
        "rdiv divsrc div 100",
        DTC_RESET,
    ]
    lines += level_sources(corner, "code", code, 8)
    lines += [".control", "set noaskquit", "tran 1p 10n 0 1p",
              f"meas tran div_edge when v(div)={corner.vdd / 2} rise=3",
              f"meas tran divd_edge when v(divd)={corner.vdd / 2} rise=1 td=$&div_edge",
              "let delay = divd_edge - div_edge",
              "echo delay = $&delay",
              "echo RUN COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_dtc(corner):
    delays = []
    for code in (0, 255):
        values = measures(ngspice(corner, f"dtc{code}", dtc_deck(corner, code)))
        if "delay" not in values:
            raise BenchError(f"no DTC delay at code {code}")
        delays.append(values["delay"])
    span = delays[1] - delays[0]
    if span <= 0:
        raise BenchError(f"DTC span {span * 1e12:.1f} ps is not positive")
    return delays[0], span / 255


# LOOP GAIN
def filter_values():
    text = (ROOT / "blocks" / "lf.sp").read_text()
    values = {}
    for name in ("R1", "C1", "C2"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kp])\*[rc]scale\}}", text, re.M)
        if not match:
            raise BenchError(f"cannot read {name} from blocks/lf.sp")
        values[name] = float(match.group(1)) * {"k": 1e3, "p": 1e-12}[match.group(2)]
    return values["R1"], values["C1"], values["C2"]


def icp_code(kvco):
    """The code whose I_cp, with this K_vco and the filter as drawn, puts the
    closed-loop bandwidth nearest 4 MHz: what the calibration will do."""
    r1, c1, c2 = filter_values()

    def miss(code):
        try:
            return abs(Loop(kvco, icp_of_code(code), r1, c1, c2, n=25.6).bandwidth() - 4e6)
        except ValueError:
            return float("inf")

    code = min(ICP_CODES, key=miss)
    if miss(code) == float("inf"):
        raise BenchError(f"no I_cp code gives a stable loop at K_vco {kvco / 1e9:.2f} GHz/V")
    return code


# CLOSED-LOOP DECKS
def compile_logic(corner, top, gain):
    output = corner.folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, f"-P{top}.FRAC={FRAC_WORD}",
               f"-P{top}.GAIN={gain}", "-o", str(output)] + [str(ROOT / file) for file in VERILOG]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr}")
    return output.name


def reference_source(vdd, first, stop):
    """One reference pulse at WAKE_REFERENCE, then the reference train from
    `first`, with 20 ps edges. Left low until the train, the PFD and sampler
    stopped a run on a time step too small, so they are woken early; the core
    is still in reset and the pump off, so the lone pulse is not compared."""
    points = []
    rises = [WAKE_REFERENCE]
    time = first
    while time < stop:
        rises.append(time)
        time += PERIOD
    for rise in rises:
        points += [(rise, 0.0), (rise + 20e-12, vdd), (rise + 1.6e-9, vdd), (rise + 1.62e-9, 0.0)]
    return "vref_source ref_source 0 pwl(0 0 " + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def loop_deck(corner, run, stop, first_reference, release, pump_on, vctrl, band, icp, vvp,
              oscillator=None, max_step=MAX_STEP):
    vdd = corner.vdd
    lines = [f"closed loop, {run} run"] + header(corner, "cp.sp", "mmd.sp", ramp=not oscillator)
    lines += [
        "* REFERENCE AND CONTROLS",
        reference_source(vdd, first_reference, stop),
        "rref ref_source ref 100",
        f"vrst rst 0 pwl(0 {vdd} 50p {vdd} 70p 0 {release} 0 {release + 20e-12} {vdd})",
        f"vpump cp_en 0 pwl(0 0 {pump_on} 0 {pump_on + 20e-12} {vdd})",
        "venable enable 0 pwl(0 0 100p 0 120p {vdd})",
        "vhold vhold 0 0", "vhold_hi hold_hi 0 0", "vhold_lo hold_lo 0 0",
    ]
    lines += level_sources(corner, "icp", icp, 4)
    lines += level_sources(corner, "trim", TRIM_MID, 6)
    lines += [
        "* ANALOG BLOCKS",
        "xbias ib_cp ib_vtoi ib_uga ib_dtc vmid vdd 0 bias",
        "xpfd ref divd up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb {bus('icp', 4)} cp_en ib_cp ib_uga vctrl vdd 0 cp",
        "xlf vctrl vhold hold_hi hold_lo vmid vdd 0 lf",
        f"xdtc div {bus('code', 8)} ib_dtc divd vdd 0 dtc",
        f"xsampler ref divd {bus('trim', 6)} sign vdd 0 sampler",
        "* LOGIC",
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)",
        # The core's output delay exceeds the step limit: with a shorter one
        # d_cosim truncates the step and drops the inputs queued behind it.
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={LOGIC_DELAY}",
    ]
    if oscillator:
        table_v = " ".join(f"{v:.4f}" for v, _ in oscillator)
        table_f = " ".join(f"{f:.6e}" for _, f in oscillator)
        lines += [
            "* BEHAVIOURAL OSCILLATOR AND DIVIDER",
            "Nload_vtoi ib_vtoi ib_vtoi 0 0 nmos_lvt nfin=2 l=42n",
            f".model oscillator d_osc(cntl_array=[{table_v}] freq_array=[{table_f}] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            "aoscillator vctrl dclk oscillator",
            "ain [ref rst enable divd] [dref drst denable ddivd] bridge_in",
            f"alogic [dref drst dclk denable ddivd] [ddiv {bus('code', 8, True)}] logic",
            f"aout [ddiv {bus('code', 8, True)}] [div {bus('code', 8)}] bridge_out",
        ]
    else:
        lines += [
            "* TRANSISTOR OSCILLATOR, DIVIDER AND OUTPUT",
            "xvtoi vctrl ib_vtoi ihdr vdd 0 vtoi",
            f"xring ihdr {bus('band', 4)} osc vdd 0 ring",
            "xrestore osc clk vdd 0 restore",
            f"xmmd clk {bus('p', 4)} div vdd 0 mmd",
            "xobuf clk clkp clkn vdd 0 obuf",
            "cclkp clkp 0 20f", "cclkn clkn 0 20f",
            "ain [ref rst div divd] [dref drst ddiv ddivd] bridge_in",
            f"alogic [dref drst ddiv ddivd] [{bus('p', 4, True)} {bus('code', 8, True)}] logic",
            f"aout [{bus('p', 4, True)} {bus('code', 8, True)}] [{bus('p', 4)} {bus('code', 8)}] "
            "bridge_out",
        ]
        lines += level_sources(corner, "band", band, 4)
        lines.append(RING_KICK)
    lines += [
        DTC_RESET,
        SAMPLER_LATCH,
        f".ic v(vctrl)={vctrl:.5f} v(xlf.top)={vctrl:.5f}",
        ".save v(vctrl) i(vdd)" + ("" if oscillator else " v(clk)"),
        ".control", "set noaskquit",
        f"tran 1p {stop} 0 {max_step} uic",
        f"meas tran vctrl_start find v(vctrl) at={min(pump_on, stop)}",
        f"meas tran vctrl_end avg v(vctrl) from={stop - PERIOD} to={stop}",
        f"meas tran supply avg i(vdd) from={pump_on} to={stop}",
        *([] if oscillator or pump_on >= stop else [
            f"meas tran vco_first when v(clk)={vdd / 2} rise=1 td={pump_on}",
            f"meas tran vco_last when v(clk)={vdd / 2} rise={VCO_PERIODS + 1} td={pump_on}",
            f"let vco_period = (vco_last - vco_first) / {VCO_PERIODS}",
            "echo vco_period = $&vco_period"]),
        "wrdata vctrl.txt v(vctrl)",
        "echo RUN COMPLETE", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def placed_reference(log, step):
    """Reference timing that puts the third reference edge `step` before the
    first delayed divider edge late enough to leave two edges before it."""
    for divider in log.delayed:
        third = divider - step
        first = third - 2 * PERIOD
        if first >= FIRST_REFERENCE:
            return first, third
    raise BenchError("no delayed divider edge late enough in the pre-run")


def with_step_retries(corner, name, make_deck, steps):
    """Runs a deck at each step limit of `steps` in turn until the solver no
    longer stops on a time step too small. Returns the log and the step limit
    that completed, or raises the last failure."""
    for max_step in steps:
        try:
            return ngspice(corner, name, make_deck(max_step)), max_step
        except StepTooSmall as failure:
            last = failure
            print(f"{corner.folder.name} {name}: {failure}; retried with a smaller step limit")
    raise last


def closed_loop(corner, run, cycles, step, vctrl, band, icp, vvp, oscillator=None, kvco=None):
    # The settling run stays at MAX_STEP: at 1 ps its 64 cycles would not fit
    # in the bench's time. The ten-cycle transistor run may retry smaller.
    steps = (MAX_STEP,) if oscillator else (MAX_STEP,) + RETRY_STEPS
    """A pre-run with the core in reset and the pump off finds when the delayed
    divider edges come; the real run then places the reference so that the
    core's first step meets a divider edge `step` late, and turns the pump on
    between the two edges before it. With `kvco` given, vctrl is first moved
    by the pre-run's frequency error, so the run starts in lock."""
    folder = corner.folder / run
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((corner.folder / ".spiceinit").read_text())
    (folder / vvp).write_bytes((corner.folder / vvp).read_bytes())
    local = Corner(corner.name, corner.vdd, corner.header, corner.netlist, folder)

    def pre_deck(max_step):
        return loop_deck(local, run, PRE_RUN, FIRST_REFERENCE, 1.0, 1.0, vctrl, band, icp, vvp,
                         oscillator, max_step)

    with_step_retries(local, "pre", pre_deck, steps)
    pre = edges.read_edges(folder / "edges.txt")
    if kvco:
        # A second pre-run at the moved vctrl gives the edge times to place
        # the reference on.
        vctrl += (F_TARGET - pre_run_frequency(pre)) / kvco
        print(f"{run} run: vctrl {vctrl:.5f} V after the pre-run's frequency error")
        with_step_retries(local, "pre", pre_deck, steps)
        pre = edges.read_edges(folder / "edges.txt")
        print(f"{run} run: {pre_run_frequency(pre) / 1e9:.4f} GHz in the second pre-run")
    first, third = placed_reference(pre, step * 1e-12)
    release = first - 0.4e-9
    pump_on = third - PERIOD + 0.6e-9
    stop = third + cycles * PERIOD + 0.6e-9

    def run_deck(max_step):
        return loop_deck(local, run, stop, first, release, pump_on, vctrl, band, icp, vvp,
                         oscillator, max_step)

    text, max_step = with_step_retries(local, "run", run_deck, steps)
    print(f"{run} run: step limit {max_step * 1e12:.1f} ps")
    return edges.read_edges(folder / "edges.txt"), measures(text), third


def pre_run_frequency(log):
    """VCO frequency from the pre-run's divider, which the core holds at 25."""
    times = [edge.time for edge in log.divider[1:] if edge.time > 2e-9]
    if len(times) < 3:
        raise BenchError("fewer than three divider edges in the pre-run")
    return 25 * (len(times) - 1) / (times[-1] - times[0])


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(corner)

    band, table, lock_vctrl, kvco = fit_oscillator(corner)
    t0, lsb = fit_dtc(corner)
    gain = round(PERIOD / 25.6 / lsb * 64)
    if not 0 < gain < 2 ** 14:
        raise BenchError(f"DTC gain {gain / 64:.2f} codes a VCO period is out of range")
    icp = icp_code(kvco)
    print(f"fit: band {band}, vctrl {lock_vctrl:.4f} V for {F_TARGET / 1e9:.3f} GHz, "
          f"K_vco {kvco / 1e9:.3f} GHz/V, I_cp code {icp}, DTC t0 {t0 * 1e12:.1f} ps, "
          f"LSB {lsb * 1e12:.3f} ps, g {gain / 64:.2f}")
    print(f"band_code = {band}")
    print(f"kvco_ghzv = {kvco / 1e9:.4f}")
    print(f"icp_code = {icp}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")

    # SETTLING RUN
    vvp = compile_logic(corner, "top_settling", gain)
    log, values, start = closed_loop(corner, "settling", SETTLING_CYCLES, SETTLING_STEP_PS,
                                     lock_vctrl, band, icp, vvp, oscillator=table)
    settling = edges.judge_lock(log, start - 0.5 * PERIOD, PERIOD)
    print("settling run: behavioural oscillator and divider fitted above, "
          "every other analog block on transistors, RTL core in d_cosim")
    print(f"locked = {int(settling.locked)}")
    print(f"settle_initial_ps = {settling.initial_ps:.2f}")
    print(f"settle_time_ns = {settling.settle_ns:.1f}")
    print(f"settle_final_mean_ps = {settling.final_mean_ps:.2f}")
    print(f"settle_final_worst_ps = {settling.final_worst_ps:.2f}")
    print(f"settle_count_errors = {settling.count_errors}")

    # TRANSISTOR RUN
    transistor_run(corner, values["vctrl_end"], band, icp, gain, kvco)


def transistor_run(corner, vctrl, band, icp, gain, kvco):
    vvp = compile_logic(corner, "top_transistor", gain)
    log, values, start = closed_loop(corner, "transistor", TRANSISTOR_CYCLES, TRANSISTOR_STEP_PS,
                                     vctrl, band, icp, vvp, kvco=kvco)
    edges.check_reference(log, PERIOD, start - 2.5 * PERIOD)
    if "vco_period" not in values:
        raise BenchError("the transistor run gave no VCO period")
    log = edges.counts_from_period(log, values["vco_period"])
    wrong, cycles = edges.count_errors(log, start + 0.5 * PERIOD)
    errors = [error * 1e12 for _, error in edges.phase_errors(log, start - 0.5 * PERIOD, PERIOD)]
    sign = edges.correction_sign(errors, values["vctrl_start"], values["vctrl_end"])
    power = -values["supply"] * corner.vdd
    print("transistor run: every analog block on transistors, RTL core in d_cosim, "
          f"{cycles} divider cycles, each measured in VCO periods of "
          f"{values['vco_period'] * 1e12:.3f} ps (the run's mean)")
    print(f"count_ok = {int(wrong == 0 and cycles >= TRANSISTOR_CYCLES - 1)}")
    print(f"sign_ok = {sign}")
    # The power row asks for SSC on, which is not built yet: this figure is
    # printed under its own name so that the row stays open.
    print(f"power_ssc_off_mw = {power * 1e3:.3f}")
    print(f"transistor_initial_ps = {errors[0]:.2f}")
    print(f"transistor_final_ps = {errors[-1]:.2f}")
    print(f"transistor_vctrl_move_mv = {(values['vctrl_end'] - values['vctrl_start']) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.EdgeLogError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
