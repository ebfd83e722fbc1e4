import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, Timer

import plants
from measures import edges_in, gain_error_pct, worst_gain_pct
from harness import (BAND, CONTROL, DEPTH, FREQUENCY, FRAC_ONE, GAIN, GAIN_ONE, HALF_PS, ICP, MU, OUTPUTS,
                     RATE, REF_PS, SSC_ENABLE, STATUS, TRIM, Harness, ideal_gain, record_figure, value)
from model.plant import PlantParams

US = 312.5                  # REF cycles a microsecond
LOCK_LIMIT = 40 * 312       # cycles from release, 40 us
SEARCH_LIMIT = 12000        # cycles for bias settle, search and calibration
SSC_PERIOD = 10000
LMS_SETTLE = 4096           # cycles after lock before g is averaged
LMS_AVERAGE = 8192          # g wanders by about a code, so its mean is taken over this many cycles
TYPICAL = plants.quiet(PlantParams.typical())


# COMMON STEPS
async def cold_start(h, writes=(), limit=LOCK_LIMIT):
    """Reset, the register writes during bias settle, then cycles to lock or None."""
    await h.start()
    for address, data in writes:
        await h.write(address, data)
    waited = await h.until(lambda out: out["lock"] == 1, limit)
    return waited


def count_windows(h, record):
    """Watcher: each new window count next to the div edges the bench drove in it."""
    def check(harness, outputs):
        if value(harness.dut.div_count.done) == 1:
            rising_ps = harness.now_ps() - HALF_PS
            end = rising_ps - 2 * REF_PS
            start = end - 512 * REF_PS
            driven = edges_in(harness.div_times, start, end)
            record.append((harness.cycle, value(harness.dut.div_count.count), driven, harness.state()))
    return check


def track_gain(record):
    def check(harness, outputs):
        record.append((value(harness.dut.gain), outputs["lock"], outputs["lol"], outputs["trim"],
                       outputs["range_err"]))
    return check


# RESET
@cocotb.test()
async def reset(dut):
    """No output unknown from reset on, reset values right, asynchronous assertion mid-cycle."""
    h = Harness(dut)
    unknown = set()

    def watch(harness, outputs):
        unknown.update(name for name, level in outputs.items() if level is None)
        if value(harness.dut.prdata) is None:
            unknown.add("prdata")

    h.watch.append(watch)
    await h.start()
    await h.cycles(64)

    # Reset asserted between edges
    await FallingEdge(dut.ref)
    await Timer(HALF_PS // 2, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    await ReadOnly()
    held = {name: value(getattr(dut, name)) for name in OUTPUTS}
    await Timer(HALF_PS, unit="ps")
    dut.rst_n.value = 1
    await h.cycles(64)

    record_figure("reset_unknown", len(unknown))
    assert not unknown, f"unknown outputs after reset: {sorted(unknown)}"
    expected = {"vhold": 1, "fast": 1, "cp_en": 0, "lock": 0, "lol": 0, "range_err": 0, "search_err": 0,
                "hold_hi": 0, "hold_lo": 0, "code": 0, "trim": 32, "icp": 32, "p": 9}
    wrong = {name: held[name] for name, level in expected.items() if held[name] != level}
    assert not wrong, f"outputs just after an asynchronous reset: {wrong}"


# REGISTERS
@cocotb.test()
async def registers(dut):
    """Legal writes read back; out-of-range writes are clamped and flagged; flags clear by writing 1."""
    h = Harness(dut)
    await h.start()
    misses = []

    # Reset values
    resets = {FREQUENCY: 0x99999A, DEPTH: 2147484, RATE: 5000, MU: 4, CONTROL: SSC_ENABLE, GAIN: 7168}
    for address, expect in resets.items():
        got = await h.read(address)
        if got != expect:
            misses.append(("reset", hex(address), got, expect))

    async def check(address, data, expect, flagged):
        await h.write(address, data)
        got = await h.read(address)
        status = await h.read(STATUS)
        flag = (status >> 4) & 1
        if got != expect or flag != flagged:
            misses.append((hex(address), hex(data), got, expect, flag, flagged))
        await h.write(STATUS, 1 << 4)

    legal = [(FREQUENCY, 0x89374C, 0x89374C), (DEPTH, 1000000, 1000000), (RATE, 5000, 5000), (MU, 5, 5),
             (BAND, 0x2A, 0x2A), (ICP, 40, 40), (GAIN, 9000, 9000), (TRIM, 20, 20)]
    clamped = [(FREQUENCY, 0x1000000, 0xFFFFFF), (DEPTH, 3000000, 2147484), (RATE, 100, 2500),
               (RATE, 20000, 8192), (MU, 0, 2), (MU, 7, 6), (BAND, 0x40, 0x3F), (ICP, 0x40, 0x3F),
               (GAIN, 0x4000, 0x3FFF), (TRIM, 0x40, 0x3F), (CONTROL, 0x8000_0001, 0x1)]
    for address, data, expect in legal:
        await check(address, data, expect, 0)
    for address, data, expect in clamped:
        await check(address, data, expect, 1)
    assert not misses, f"register misses (address, written, read, expected, flag, expected flag): {misses}"


# BAND SEARCH
@cocotb.test()
@cocotb.parametrize(ratio=[0.97, 0.985, 1.015])
async def band_search(dut, ratio):
    """Counts of div at 0.97, 0.985 and 1.015 x f_ref right within 1, the nearest band of the range chosen,
    and that band reaching 7.96 and 8.00 GHz inside the window."""
    params = plants.search_ratio(TYPICAL, ratio)
    h = Harness(dut, params, seed=1)
    windows = []
    h.watch.append(count_windows(h, windows))
    await h.start()
    waited = await h.until(lambda out: out["cp_en"] == 1, SEARCH_LIMIT)
    assert waited is not None, f"search did not close the loop in {SEARCH_LIMIT} cycles, state {h.state()}"

    counted = [w for w in windows if w[3] in ("count", "settle", "calibrate")]
    wrong = [w for w in counted if abs(w[1] - w[2]) > 1]
    first = counted[0][1]
    expected_first = ratio * 512
    chosen = (h.last["range"], h.last["band"])
    frequency = params.frequency(*chosen, params.vmid)
    in_range = min(range(16), key=lambda band: abs(params.frequency(chosen[0], band, params.vmid) - plants.F_CENTRE))
    best = params.frequency(chosen[0], in_range, params.vmid)
    dut._log.info("ratio %.3f: first count %d (%.1f), %d windows, chosen %s at %.4f GHz, nearest in its range "
                  "band %d at %.4f GHz", ratio, first, expected_first, len(counted), chosen, frequency / 1e9,
                  in_range, best / 1e9)
    assert not wrong, f"counts off the driven edges by more than 1 (cycle, count, driven, state): {wrong[:4]}"
    assert abs(first - expected_first) <= 1, f"first count {first}, expected {expected_first:.1f}"
    assert plants.window_covers(params, *chosen), f"band {chosen} does not reach 7.96 and 8.00 GHz in the window"
    assert abs(frequency - plants.F_CENTRE) <= abs(best - plants.F_CENTRE) + 15.9e6, \
        f"band {chosen[1]} is not the nearest of range {chosen[0]}, band {in_range} is"


# SEARCH ERRORS
@cocotb.test()
async def bias_dead(dut):
    """A bias that never starts gives zero counts and raises search_err, then retries."""
    h = Harness(dut, plants.dead_bias(TYPICAL))
    await h.start()
    waited = await h.until(lambda out: out["search_err"] == 1, 4000)
    assert waited is not None, f"no search_err in 4000 cycles, state {h.state()}"
    await h.cycles(16)
    assert h.state() in ("bias", "release"), f"no retry after search_err: state {h.state()}"
    assert h.last["cp_en"] == 0, "the loop closed on a dead bias"


@cocotb.test()
@cocotb.parametrize(kvco=[0.0, 0.25])
async def calibration_fails(dut, kvco):
    """Hold taps that move nothing, or a K_vco the I_cp table can't match, raise search_err.

    At a quarter of the typical K_vco the target asks about 220 uA, past the
    pump's top code of 126 uA.
    """
    h = Harness(dut, plants.tuning_gain(TYPICAL, kvco))
    await h.start()
    closed = []
    h.watch.append(lambda harness, out: closed.append(out["cp_en"]) if out["search_err"] == 0 else None)
    waited = await h.until(lambda out: out["search_err"] == 1, SEARCH_LIMIT)
    assert waited is not None, f"no search_err in {SEARCH_LIMIT} cycles, state {h.state()}"
    assert not any(closed), "the loop closed before the calibration failed"


# LOOP CLOSE
@cocotb.test()
async def loop_close(dut):
    """Cold start from vctrl = 0 to lock within 40 us; locked counts 512 within 1."""
    h = Harness(dut, TYPICAL, seed=2)
    windows = []
    h.watch.append(count_windows(h, windows))
    waited = await cold_start(h)
    assert waited is not None, f"no lock in {LOCK_LIMIT} cycles, state {h.state()}"
    lock_us = h.time_us()
    record_figure("lock_us", round(lock_us, 3))
    await h.cycles(2048)
    locked = [w for w in windows if w[3] == "locked"]
    dut._log.info("lock at %.2f us, locked counts %s, vctrl %.3f V", lock_us, [w[1] for w in locked], h.out.vctrl)
    assert h.last["lock"] == 1 and h.last["lol"] == 0, "lock lost after it was declared"
    assert locked and all(abs(w[1] - 512) <= 1 for w in locked), f"locked counts {locked}"


# LMS
@cocotb.test()
@cocotb.parametrize(fraction=[0.536, 1 / 64], delay_ns=[0.02, 0.95], jitter=[False, True])
async def lms(dut, fraction, delay_ns, jitter):
    """g converges within 2 % from the typical start, the sign arriving early or late in the cycle."""
    params = plants.changed(plants.dtc_span(TYPICAL, 250e-12), noise=jitter)
    h = Harness(dut, params, seed=3, sign_delay_ps=round(delay_ns * 1000))
    trace = []
    waited = await cold_start(h, [(CONTROL, 0), (FREQUENCY, round(fraction * FRAC_ONE))])
    assert waited is not None, f"no lock, state {h.state()}"
    h.watch.append(track_gain(trace))
    await h.cycles(LMS_SETTLE + LMS_AVERAGE)
    target = ideal_gain(params, fraction)
    gains = [row[0] / GAIN_ONE for row in trace]
    error = gain_error_pct(gains, target, LMS_AVERAGE)
    dut._log.info("a %.4f, sign %.2f ns, jitter %s: g %.2f (ideal %.2f, start 112), error %.2f %%",
                  fraction, delay_ns, jitter, np.mean(gains[-LMS_AVERAGE:]), target, error)
    assert abs(error) <= 2, f"g against {target:.2f}: {error:.2f} %"


# SSC
@cocotb.test()
@cocotb.parametrize(offset_ps=[15.0, -15.0], jitter=[False, True])
async def ssc_low_gain(dut, offset_ps, jitter):
    """Three SSC periods at the low-gain end with the sampler offset at either end of its budget."""
    params = plants.changed(plants.low_gain(TYPICAL, offset_ps * 1e-12), noise=jitter)
    h = Harness(dut, params, seed=4)
    trace = []
    waited = await cold_start(h)
    assert waited is not None, f"no lock, state {h.state()}"
    h.watch.append(track_gain(trace))
    await h.cycles(3 * SSC_PERIOD)
    gains = np.array([row[0] for row in trace]) / GAIN_ONE
    centre = ideal_gain(params, 0.6 - 0.064)
    worst = worst_gain_pct(gains.tolist(), centre)
    lol = any(row[2] for row in trace)
    trims = [row[3] for row in trace]
    dut._log.info("offset %+.0f ps, jitter %s: g %.2f to %.2f (ideal at the centre %.2f), worst %.2f %%, trim %d to %d, lol %d",
                  offset_ps, jitter, gains.min(), gains.max(), centre, worst, min(trims), max(trims), lol)
    assert not lol, "lol rose under SSC"
    assert worst <= 2, f"g left 2 % of its ideal: {worst:.2f} %"


# LOSS OF LOCK
@cocotb.test()
async def slow_slip(dut):
    """One div edge lost in 1 000 REF cycles after lock raises lol."""
    h = Harness(dut, TYPICAL, seed=5)
    waited = await cold_start(h)
    assert waited is not None, f"no lock, state {h.state()}"
    await h.cycles(1024)
    assert h.last["lol"] == 0, "lol before the slip"
    h.drop_after = h.cycle
    h.drop_every = 1000
    raised = await h.until(lambda out: out["lol"] == 1, 16 * 512)
    dut._log.info("lol %s cycles after the slip began", raised)
    assert raised is not None, "a slip of one cycle in 1 000 did not raise lol"


# DTC RANGE
@cocotb.test()
@cocotb.parametrize(span_ps=[120, 130, 165])
async def dtc_range(dut, span_ps):
    """A 120 ps span raises range_err within 20 us of LMS start; 130 and 165 ps raise none in 100 us."""
    params = plants.dtc_span(TYPICAL, span_ps * 1e-12)
    h = Harness(dut, params, seed=6)
    await h.start()
    started = await h.until(lambda out: h.state() == "track", SEARCH_LIMIT + 4096)
    assert started is not None, f"LMS never started, state {h.state()}"
    short = span_ps == 120
    limit = round((20 if short else 100) * US)
    raised = await h.until(lambda out: out["range_err"] == 1, limit)
    dut._log.info("span %d ps: range_err %s", span_ps,
                  "not raised" if raised is None else f"after {raised / US:.2f} us of LMS")
    if short:
        record_figure("range_flag", int(raised is not None))
        assert raised is not None, "range_err not raised within 20 us"
    else:
        assert raised is None, f"range_err raised after {raised / US:.2f} us"
