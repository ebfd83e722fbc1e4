import math

import numpy as np
import pytest

from model.measures import MeasureError, spur_dbc, spur_lines, worst_of_seeds
from model.sampled import bow, residual_spur

F_SPUR_CASE = 312.5e6 * (25 + 1 / 64)     # 7.8174 GHz
LSB = 290e-12 / 255


def used_codes():
    return 1 / F_SPUR_CASE / LSB


# PLANTED DTC ERRORS AT |H| = 1
# 1.8 % of a 127.9 ps period is a 0.733 ps sawtooth fundamental, a 1 ps bow
# over the codes in use adds 0.405 ps in quadrature: -33.7 dBc.
def test_gain_error_and_bow_give_the_budget_figure():
    spur = residual_spur(LSB, 0.018, bow(1e-12, used_codes()), F_SPUR_CASE)
    assert spur == pytest.approx(-33.7, abs=0.4)


def test_planted_errors_each_alone():
    assert residual_spur(LSB, 0.018, bow(0, used_codes()), F_SPUR_CASE) == pytest.approx(-34.9, abs=0.3)
    assert residual_spur(LSB, 0.0, bow(1e-12, used_codes()), F_SPUR_CASE) == pytest.approx(-40.0, abs=0.3)


def test_doubled_gain_error_is_6_db_up():
    once = residual_spur(LSB, 0.018, bow(0, used_codes()), F_SPUR_CASE)
    twice = residual_spur(LSB, 0.036, bow(0, used_codes()), F_SPUR_CASE)
    assert twice - once == pytest.approx(6.0, abs=0.3)


def test_sign_of_gain_error_does_not_matter():
    minus = residual_spur(LSB, -0.018, bow(-1e-12, used_codes()), F_SPUR_CASE)
    assert minus == pytest.approx(-33.7, abs=0.4)


def test_dithered_code_alone_is_far_below_the_limit():
    assert residual_spur(LSB, 0.0, bow(0, used_codes()), F_SPUR_CASE) < -60


# SPUR MEASURE
def tone(amplitude, line, period=64, periods=16, phase=0.3):
    k = np.arange(period * periods)
    return amplitude * np.sin(2 * np.pi * line * k / period + phase)


def test_known_tone():
    # 1 ps at 7.8174 GHz: theta = 0.04912 rad, -32.17 dBc
    expected = 20 * math.log10(2 * math.pi * F_SPUR_CASE * 1e-12 / 2)
    assert spur_dbc(tone(1e-12, 1), F_SPUR_CASE, 64) == pytest.approx(expected, abs=1e-6)
    assert spur_dbc(tone(2e-12, 1), F_SPUR_CASE, 64) == pytest.approx(expected + 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("big, small", [(1, 3), (3, 1)])
def test_largest_line_in_either_order(big, small):
    lines = spur_lines(tone(1e-12, big) + tone(0.2e-12, small), 64)
    assert lines[big - 1] == pytest.approx(1e-12, rel=1e-9)
    assert lines[small - 1] == pytest.approx(0.2e-12, rel=1e-9)
    assert spur_dbc(tone(1e-12, big) + tone(0.2e-12, small), F_SPUR_CASE, 64) == pytest.approx(
        spur_dbc(tone(1e-12, 1), F_SPUR_CASE, 64), abs=1e-9)


def test_offset_is_not_a_spur():
    assert spur_dbc(np.full(640, 5e-12), F_SPUR_CASE, 64) == -math.inf


@pytest.mark.parametrize("record", [np.zeros(100), np.zeros(0), np.r_[np.zeros(63), np.nan],
                                    np.zeros((2, 64))])
def test_garbled_record_fails(record):
    with pytest.raises(MeasureError):
        spur_dbc(record, F_SPUR_CASE, 64)


# IDEAL DTC GAIN
def test_ideal_gain_on_a_straight_dtc():
    from dataclasses import replace
    from model.plant import PlantParams
    from model.sampled import ideal_gain
    p = replace(PlantParams.typical(), dtc_delay=np.arange(256) * 1.2e-12)
    assert ideal_gain(p, 8e9) == pytest.approx(125e-12 / 1.2e-12, rel=1e-9)


def test_ideal_gain_follows_the_codes_in_use():
    from dataclasses import replace
    from model.plant import PlantParams
    from model.sampled import ideal_gain
    codes = np.arange(256)
    # a bow that makes the lower codes 2 % slower per code than the end-point line
    delays = 1.2e-12 * codes * (1 + 0.04 * (1 - codes / 255) / 2)
    p = replace(PlantParams.typical(), dtc_delay=delays)
    g = ideal_gain(p, 8e9)
    assert np.interp(g, codes, delays) == pytest.approx(125e-12, rel=1e-9)
    assert g < 125e-12 / p.dtc_lsb


def test_ideal_gain_refuses_a_short_dtc():
    from dataclasses import replace
    from model.plant import PlantParams
    from model.sampled import ideal_gain
    p = replace(PlantParams.typical(), dtc_delay=np.arange(256) * 0.3e-12)
    with pytest.raises(ValueError):
        ideal_gain(p, 8e9)


def test_ideal_gain_ignores_a_step_back_past_the_crossing():
    from dataclasses import replace
    from model.plant import PlantParams
    from model.sampled import ideal_gain
    delays = np.arange(256) * 1.2e-12
    delays[254] = delays[253] - 0.1e-12
    p = replace(PlantParams.typical(), dtc_delay=delays)
    assert ideal_gain(p, 8e9) == pytest.approx(125e-12 / 1.2e-12, rel=1e-9)


# WORST OF THE SEEDS
def seed_results(spurs, errors):
    return {seed: {"spur_dbc": spur, "dtc_gain_err_post_pct": error}
            for seed, (spur, error) in enumerate(zip(spurs, errors), start=1)}


@pytest.mark.parametrize("order", (1, -1))
def test_worst_seed_in_both_orders(order):
    spurs = [-59.6, -51.8, -55.0, -60.2][::order]
    errors = [0.05, 0.10, 0.25, 0.02][::order]
    worst = worst_of_seeds(seed_results(spurs, errors), range(1, 5))
    assert worst["spur_dbc"] == (-51.8, spurs.index(-51.8) + 1)
    assert worst["dtc_gain_err_post_pct"] == (0.25, errors.index(0.25) + 1)


def test_missing_seed_fails():
    results = seed_results([-50.0, -52.0], [0.1, 0.2])
    with pytest.raises(MeasureError):
        worst_of_seeds(results, range(1, 4))


def test_garbled_seed_fails():
    results = seed_results([-50.0, float("nan")], [0.1, 0.2])
    with pytest.raises(MeasureError):
        worst_of_seeds(results, range(1, 3))
    results = {1: {"spur_dbc": -50.0}}
    with pytest.raises(MeasureError):
        worst_of_seeds(results, [1])
    with pytest.raises(MeasureError):
        worst_of_seeds({}, [])
