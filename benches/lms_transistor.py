#!/usr/bin/env python3
import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402
import loop  # noqa: E402
from loop import PERIOD, TRANSISTOR_CYCLES, BenchError, Corner  # noqa: E402

RATIOS = {"high": 1.2, "low": 0.8}     # DTC gain preset against the fit's
MU_CODES = 1 / 16                      # LMS step of the logic's reset MU
CORES = 2                              # ngspice runs at a time
AMBIGUOUS_CODES = 2                    # a code this near g/2 leaves the residue's half unread
SAVED = ".save v(vctrl) i(vdd) v(ref) v(divd) v(clk)"
SIGN_FILE = "sign.txt"


# DECK WITH THE SAMPLER'S OUTPUT
def with_sign(make_deck, folders):
    """loop_deck that also writes ref and the sampler's latched sign, and
    records the folder each run went into (a retry at a looser vntol has
    its own)."""
    def deck(corner, run, *args, **kwargs):
        text = make_deck(corner, run, *args, **kwargs)
        if kwargs.get("point_only"):
            return text
        if SAVED not in text or "wrdata vctrl.txt v(vctrl)" not in text:
            raise BenchError("the loop deck no longer has the lines the sign is added to")
        text = text.replace(SAVED, SAVED + " v(sign)", 1)
        text = text.replace("wrdata vctrl.txt v(vctrl)",
                            f"wrdata vctrl.txt v(vctrl)\nwrdata {SIGN_FILE} v(ref) v(sign)", 1)
        folders[run.split("_vntol")[0]] = corner.folder / run
        return text
    return deck


# RESIDUES AND STEP
def residues(fraction, count):
    """The first `count` residues of the accumulator from zero."""
    return [(k * fraction) % 1 for k in range(1, count + 1)]


def centring_step_ps(ratio, fraction, count=TRANSISTOR_CYCLES, vco_period=1 / loop.F_TARGET):
    """Divider lateness at the run's start that puts the mean of the DTC's
    excess delay, (ratio - 1) r T_vco, on REF, as the trim servo would."""
    mean = sum(residues(fraction, count)) / count
    return -(ratio - 1) * mean * vco_period * 1e12


# SUMMED UPDATE
def level_at(times, values, moment):
    for index, time_point in enumerate(times):
        if time_point >= moment:
            return values[index]
    raise BenchError(f"no sample at {moment * 1e9:.3f} ns")


def updates(log, sign_times, sign_values, start, gain_codes, vdd, cycles=TRANSISTOR_CYCLES):
    """One row a reference cycle from `start`: (REF edge, divd - REF, code,
    residue half, sampler's sign, sign from the edge times, LMS update in
    codes). The sign is the sampler's output at REF's falling edge, where
    the logic captures it; the code is the one that delayed that divd edge."""
    rows = []
    for edge, error in edges.phase_errors(log, start, PERIOD)[:cycles]:
        delayed = edge + error
        earlier = [divider for divider in log.divider if divider.time < delayed]
        if not earlier or earlier[-1].code is None:
            raise BenchError(f"no known code before the divd edge at {delayed * 1e9:.3f} ns")
        code = earlier[-1].code
        if abs(code - gain_codes / 2) < AMBIGUOUS_CODES:
            raise BenchError(f"code {code} at {delayed * 1e9:.3f} ns is too near g/2 = {gain_codes / 2:.2f}")
        half = 1 if code > gain_codes / 2 else -1
        late = 1 if level_at(sign_times, sign_values, edge + PERIOD / 2) > vdd / 2 else -1
        rows.append((edge, error, code, half, late, 1 if error > 0 else -1, -MU_CODES * late * half))
    if len(rows) < cycles:
        raise BenchError(f"{len(rows)} cycles read, {cycles} expected")
    return rows


def residue_slope_ps(rows, gain_codes):
    """Least-squares slope of divd - REF against the residue, read as code / g,
    in ps per unit residue, beside an offset and a drift a cycle: the DTC's
    gain error times T_vco, positive for g high."""
    if len(rows) < 4:
        raise BenchError(f"{len(rows)} cycles are too few for a slope beside an offset and a drift")
    errors = np.array([row[1] for row in rows]) * 1e12
    residue = np.array([row[2] for row in rows]) / gain_codes
    terms = np.column_stack([np.ones(len(rows)), np.arange(len(rows)), residue])
    if np.linalg.matrix_rank(terms) < 3:
        raise BenchError("the residues do not move apart from the drift, so no slope can be read")
    return float(np.linalg.lstsq(terms, errors, rcond=None)[0][2])


# RUNS
def start_in_lock(corner, lock, vvp):
    """Operating point and pre-runs as the loop bench's transistor runs take
    them; the core is in reset through a pre-run, so its gain plays no part."""
    vctrl = lock.start_vctrl
    point = loop.start_point(corner, "start_point", lock, vvp, vctrl, False)
    for attempt in range(loop.PRE_RUNS):
        values, delayed = loop.pre_run(corner, f"transistor_pre{attempt}", vctrl, lock, vvp, False, point)
        frequency = loop.pre_run_frequency(values, loop.PRE_RUN_PERIODS)
        error = frequency / loop.F_TARGET - 1
        print(f"pre-run {attempt}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz, "
              f"error {error * 100:+.4f} %", flush=True)
        if abs(error) < loop.START_ERROR_LIMIT:
            return vctrl, delayed, point
        vctrl += (loop.F_TARGET - frequency) / lock.kvco
    raise BenchError(f"no start in lock: {error * 100:+.4f} % after {loop.PRE_RUNS} pre-runs")


def compiled(corner, lock, name):
    """The transistor top at this gain, under a file name of its own."""
    vvp = loop.compile_logic(corner, "top_transistor", lock)
    return vvp.rename(vvp.with_name(f"top_transistor_{name}.vvp"))


def gain_run(corner, lock, name, vctrl, delayed, point, folders):
    ratio = RATIOS[name]
    preset = replace(lock, gain=round(lock.gain * ratio))
    step = centring_step_ps(ratio, loop.FRAC_WORD / 2 ** 24)
    run = loop.closed_loop(corner, f"gain_{name}", TRANSISTOR_CYCLES, step, vctrl, preset,
                           corner.folder / f"top_transistor_{name}.vvp", delayed, False, point)
    folder = folders[f"gain_{name}"]
    times, (_, sign) = loop.waveform_columns(folder / SIGN_FILE, 2)
    log = edges.with_analog_edges(run.log, *loop.analog_edges(folder, corner.vdd))
    edges.check_reference(log, PERIOD, run.start - 2.5 * PERIOD)
    rows = updates(log, times, sign, run.start - 0.5 * PERIOD, preset.gain / 64, corner.vdd)
    return preset, step, rows, run


def report(name, preset, fitted, step, rows, run):
    print(f"gain_{name}: g {preset.gain / 64:.2f} codes against the fit's {fitted / 64:.2f}, REF placed for a "
          f"divider {step:+.2f} ps late at the first step")
    print("  cycle  divd-REF ps  code  half  sign  edge sign  update")
    for index, (_, error, code, half, late, edge_sign, update) in enumerate(rows):
        print(f"  {index:5d}  {error * 1e12:11.2f}  {code:4d}  {half:+4d}  {late:+4d}  {edge_sign:+9d}  {update:+.4f}")
    total = sum(row[-1] for row in rows)
    agree = sum(1 for row in rows if row[4] == row[5])
    print(f"lms_sum_{name}_codes = {total:.4f}")
    print(f"residue_slope_{name}_ps = {residue_slope_ps(rows, preset.gain / 64):.2f}")
    print(f"residue_slope_{name}_expected_ps = {(preset.gain / fitted - 1) / loop.F_TARGET * 1e12:.2f}")
    print(f"sign_agrees_{name} = {agree}")
    print(f"seconds_per_cycle_{name} = {run.seconds / run.cycles:.2f}", flush=True)
    return total


def main():
    argparse.ArgumentParser(description="Ten transistor cycles with the DTC gain preset 20 % high and "
                                        "20 % low, and the LMS update their signs sum to.").parse_args()
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    # Two ngspice runs at a time, the share of the machine this run has.
    loop._slots = threading.Semaphore(CORES)
    folders = {}
    loop.loop_deck = with_sign(loop.loop_deck, folders)
    try:
        lock = loop.fit(corner)
        loop.report_fit(lock)
        print(f"fit_minutes = {(time.monotonic() - began) / 60:.1f}", flush=True)
        for name, ratio in RATIOS.items():
            compiled(corner, replace(lock, gain=round(lock.gain * ratio)), name)
        vctrl, delayed, point = start_in_lock(corner, lock, corner.folder / "top_transistor_high.vvp")
        with ThreadPoolExecutor(len(RATIOS)) as pool:
            jobs = {name: pool.submit(gain_run, corner, lock, name, vctrl, delayed, point, folders)
                    for name in RATIOS}
        totals = {}
        for name, job in jobs.items():
            preset, step, rows, run = job.result()
            totals[name] = report(name, preset, lock.gain, step, rows, run)
    finally:
        print(f"bench_minutes = {(time.monotonic() - began) / 60:.1f}")
        print(f"core_minutes = {loop.child_minutes():.1f}", flush=True)
    if not totals["high"] < 0 < totals["low"]:
        raise BenchError(f"summed updates {totals['high']:+.4f} (g high) and {totals['low']:+.4f} (g low) "
                         "do not pull g back")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.EdgeLogError, OSError, ValueError) as error:
        print(f"lms transistor run failed: {error}", file=sys.stderr)
        sys.exit(1)
