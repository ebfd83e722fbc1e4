import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dtc_seeds  # noqa: E402
import duty  # noqa: E402

VDD = 0.7
LEVEL = VDD / 2
CODE0 = 0.50                  # V
STEP = 0.75e-3                # V a code
SLOPE = 0.6 / 1e-9            # ramp's fall, V/s
TRIP = 0.30


def ideal_starts(weights=None):
    """Levels of the codes that the deck reads, from binary bit weights."""
    weights = np.ones(8) if weights is None else np.asarray(weights)
    return {code: CODE0 + STEP * sum((1 << bit) * weights[bit] for bit in range(8) if code >> bit & 1)
            for code in dtc_seeds.OP_CODES}


def ramp_run(top, release=1e-9, kick=0.0, step=0.5e-12, slope=SLOPE, stop=3e-9, fires=True):
    """div rises at release, the ramp falls at slope from top (less a kick)
    and divd rises 20 ps after the ramp crosses TRIP."""
    time = np.arange(0.0, stop, step)
    div = np.where(time >= release, VDD, 0.0)
    ramp = np.where(time < release, top, top - kick - slope * (time - release))
    crossing = release + (top - kick - TRIP) / slope
    divd = np.where(fires & (time >= crossing + 20e-12), VDD, 0.0)
    return time, div, ramp, divd


# START LEVELS
def test_start_levels_known_answer():
    levels, superposition = dtc_seeds.start_levels(ideal_starts())
    assert levels == pytest.approx(CODE0 + STEP * np.arange(256), abs=1e-12)
    assert superposition == pytest.approx(0.0, abs=1e-12)


def test_start_levels_carry_of_a_heavy_bit():
    weights = np.ones(8)
    weights[6] = 1.5          # bit 6 weighs 96 LSB
    levels, _ = dtc_seeds.start_levels(ideal_starts(weights))
    assert (levels[64] - levels[63]) / STEP == pytest.approx(33.0, rel=1e-9)
    assert (levels[65] - levels[64]) / STEP == pytest.approx(1.0, rel=1e-9)


def test_start_levels_one_segment_off():
    """Segment 2 (the third 32 LSB of the upper bits) 4 LSB heavy: codes 96
    to 255 carry it, codes below do not."""
    starts = ideal_starts()
    for code in dtc_seeds.OP_CODES:
        if code >= 96:
            starts[code] += 4 * STEP
    levels, superposition = dtc_seeds.start_levels(starts)
    assert (levels[96] - levels[95]) / STEP == pytest.approx(5.0, rel=1e-9)
    assert (levels[64] - levels[63]) / STEP == pytest.approx(1.0, rel=1e-9)
    assert (levels[127] - levels[96]) / STEP == pytest.approx(31.0, rel=1e-9)
    assert superposition == pytest.approx(0.0, abs=1e-12)


def test_start_levels_superposition_sign():
    starts = ideal_starts()
    starts[255] += 2e-3
    _, superposition = dtc_seeds.start_levels(starts)
    assert superposition == pytest.approx(2e-3, abs=1e-12)


def test_start_levels_missing_code_fails():
    starts = ideal_starts()
    del starts[16]
    with pytest.raises(dtc_seeds.MeasureError, match="16"):
        dtc_seeds.start_levels(starts)


def test_start_levels_not_finite_fails():
    starts = ideal_starts()
    starts[4] = float("nan")
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.start_levels(starts)


def test_start_levels_falling_dac_fails():
    starts = {code: CODE0 - STEP * code for code in dtc_seeds.OP_CODES}
    with pytest.raises(dtc_seeds.MeasureError, match="not above"):
        dtc_seeds.start_levels(starts)


# RAMP
def test_ramp_leads_known_answer():
    levels, _ = dtc_seeds.start_levels(ideal_starts())
    time, div, ramp, divd = ramp_run(levels[-1])
    leads, delay = dtc_seeds.ramp_leads(time, div, ramp, divd, LEVEL, levels)
    # from each level down to the trip, then 20 ps of inverters
    expected = (levels - TRIP) / SLOPE + 20e-12
    assert leads == pytest.approx(expected, abs=1e-12)
    assert delay == pytest.approx((levels[-1] - TRIP) / SLOPE + 20e-12, abs=1e-12)
    delays = dtc_seeds.code_delays(levels, leads, delay)
    assert delays[1] - delays[0] == pytest.approx(STEP / SLOPE, rel=1e-3)
    assert delays[255] == pytest.approx(delay, abs=1e-15)


def test_ramp_leads_kick_is_taken_off_the_slope():
    """A 5 mV kick at release: levels within the kick read from the line
    below it, so every code keeps one slope."""
    levels, _ = dtc_seeds.start_levels(ideal_starts())
    time, div, ramp, divd = ramp_run(levels[-1], kick=5e-3)
    leads, delay = dtc_seeds.ramp_leads(time, div, ramp, divd, LEVEL, levels)
    assert np.diff(leads) == pytest.approx(np.full(255, STEP / SLOPE), rel=2e-3)
    assert delay == pytest.approx((levels[-1] - 5e-3 - TRIP) / SLOPE + 20e-12, abs=1e-12)


def test_ramp_leads_without_divd_fails():
    levels, _ = dtc_seeds.start_levels(ideal_starts())
    time, div, ramp, divd = ramp_run(levels[-1], fires=False)
    with pytest.raises(dtc_seeds.MeasureError, match="divd"):
        dtc_seeds.ramp_leads(time, div, ramp, divd, LEVEL, levels)


def test_ramp_leads_level_above_the_ramp_fails():
    levels, _ = dtc_seeds.start_levels(ideal_starts())
    time, div, ramp, divd = ramp_run(levels[-1] - 0.05)
    with pytest.raises(dtc_seeds.MeasureError, match="outside"):
        dtc_seeds.ramp_leads(time, div, ramp, divd, LEVEL, levels)


def test_ramp_leads_garbled_columns_fail():
    levels, _ = dtc_seeds.start_levels(ideal_starts())
    time, div, ramp, divd = ramp_run(levels[-1])
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.ramp_leads(time, div[:-1], ramp, divd, LEVEL, levels)
    ramp = ramp.copy()
    ramp[100] = np.nan
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.ramp_leads(time, div, ramp, divd, LEVEL, levels)


# SEED TABLES
def test_seed_table_returns_the_nominal_exactly():
    codes = np.arange(256)
    measured_all = 300e-12 + 1.2e-12 * codes + 0.3e-12 * np.sin(codes / 9)
    measured = {int(code): measured_all[code] for code in list(range(0, 120)) + list(range(120, 256, 8)) + [255]}
    nominal = 290e-12 + 1.2e-12 * codes
    table = dtc_seeds.seed_table(measured, nominal, nominal)
    for code, value in measured.items():
        assert table[code] == pytest.approx(value, abs=1e-18)


def test_seed_table_adds_the_seed_difference():
    codes = np.arange(256)
    measured = {int(code): 300e-12 + 1.2e-12 * code for code in codes}
    nominal = 290e-12 + 1.2e-12 * codes
    seed = nominal + np.where(codes >= 64, 12e-12, 0.0)
    table = dtc_seeds.seed_table(measured, nominal, seed)
    assert (table[64] - table[63]) == pytest.approx(13.2e-12, abs=1e-18)
    assert table[0] == pytest.approx(300e-12, abs=1e-18)


def test_seed_table_needs_end_codes():
    codes = np.arange(256)
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.seed_table({int(code): 1e-12 * code for code in range(200)}, codes * 1e-12, codes * 1e-12)


def test_method_departure_takes_out_a_line_only():
    codes = np.arange(256)
    nominal = 290e-12 + 1.2e-12 * codes
    measured = {int(code): nominal[code] + 5e-12 + 0.01e-12 * code for code in range(100)}
    assert dtc_seeds.method_departure(measured, nominal) == pytest.approx(0.0, abs=1e-18)
    measured[50] += 2e-12
    assert dtc_seeds.method_departure(measured, nominal) == pytest.approx(2e-12, rel=0.05)


def test_step_lsb_known_answer_and_sign():
    table = 1.2e-12 * np.arange(256.0)
    table[64:] += 1.2e-12 * 10
    lsb = table[-1] / 255
    assert dtc_seeds.step_lsb(table, 64) == pytest.approx(11 * 1.2e-12 / lsb)
    table = 1.2e-12 * np.arange(256.0)
    table[64:] -= 1.2e-12 * 10
    assert dtc_seeds.step_lsb(table, 64) < 0


def test_step_lsb_falling_table_fails():
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.step_lsb(-np.arange(256.0), 64)


def test_worst_seed_both_orders():
    assert dtc_seeds.worst_seed({1: -40.0, 2: -20.0}) == (-20.0, 2)
    assert dtc_seeds.worst_seed({2: -20.0, 1: -40.0}) == (-20.0, 2)


def test_worst_seed_missing_or_garbled_fails():
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.worst_seed({})
    with pytest.raises(dtc_seeds.MeasureError):
        dtc_seeds.worst_seed({1: float("nan"), 2: -40.0})


# NETLIST
def test_seed_netlist_draws_every_dtc_device():
    subcircuits = duty.read_subcircuits(ROOT / "blocks" / "dtc.sp")
    devices = sum(1 for header, body in subcircuits.values() for line in body if line[0].upper() == "N")
    text, name = dtc_seeds.seed_netlist(subcircuits, 1)
    assert name.startswith("dtc__")
    assert text.count("delvtrand=") >= devices
    again, _ = dtc_seeds.seed_netlist(subcircuits, 1)
    other, _ = dtc_seeds.seed_netlist(subcircuits, 2)
    assert again == text and other != text
