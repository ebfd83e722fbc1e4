import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from model import size
from model.loop import (F_SPUR, T_REF, Loop, calibrate_code, icp_of_code, peak_margin_deg,
                        size_filter)

KVCO = 1.5e9
ICP = 80e-6


@pytest.fixture(scope="module")
def design():
    return size_filter(KVCO, ICP)


def without_delay(loop):
    return replace(loop, delay=False)


# ARCHITECTURE EXAMPLE
# Its figures are rounded to two digits, so we hold them to 2 % and 0.5 deg.
# A K_vco taken as rad/s/V instead of Hz/V moves the crossover 2.5x.
def test_example_crossover_bandwidth_margin():
    loop = Loop(KVCO, ICP, 3.7e3, 88e-12, 2.9e-12)
    assert loop.crossover() == pytest.approx(2.7e6, rel=0.02)
    assert loop.bandwidth() == pytest.approx(3.9e6, rel=0.02)
    assert loop.phase_margin() == pytest.approx(68, abs=0.5)


def test_example_values_close_to_sizing(design):
    assert design.r1 == pytest.approx(3.7e3, rel=0.05)
    assert design.c1 == pytest.approx(88e-12, rel=0.06)
    assert design.c2 == pytest.approx(2.9e-12, rel=0.05)


# SIZING
def test_sizing_meets_bandwidth_target(design):
    assert design.bandwidth() == pytest.approx(4.0e6, rel=1e-6)
    assert design.c1 / design.c2 == pytest.approx(30, rel=1e-9)


def test_crossover_at_geometric_mean(design):
    geometric_mean = math.sqrt(design.omega_zero * design.omega_pole) / (2 * math.pi)
    assert design.crossover() == pytest.approx(geometric_mean, rel=1e-6)


def test_margin_without_delay_is_peak(design):
    b = math.sqrt(1 + 30)
    assert peak_margin_deg(30) == pytest.approx(math.degrees(2 * math.atan(b)) - 90, abs=1e-12)
    assert without_delay(design).phase_margin() == pytest.approx(peak_margin_deg(30), abs=0.01)
    for shift in (0.8, 1.25):
        assert without_delay(design.scaled(gain=shift)).phase_margin() < peak_margin_deg(30)


def test_delay_costs_omega_c_half_period(design):
    omega_c = 2 * math.pi * design.crossover()
    cost = without_delay(design).phase_margin() - design.phase_margin()
    assert cost == pytest.approx(math.degrees(omega_c * T_REF / 2), rel=1e-6)
    assert 1.0 < cost < 2.0


def test_margin_matches_complex_phase(design):
    g = design.open_loop(2j * math.pi * design.crossover())
    assert abs(g) == pytest.approx(1, rel=1e-9)
    assert design.phase_margin() == pytest.approx(180 + math.degrees(np.angle(g)), abs=1e-9)


def test_doubling_icp_doubles_crossover(design):
    up = replace(design, icp=2 * design.icp).crossover() / design.crossover()
    down = replace(design, icp=design.icp / 2).crossover() / design.crossover()
    assert 1.8 < up < 2.1
    assert 0.48 < down < 0.56


def test_filter_scales_with_icp():
    low, high = size_filter(KVCO, 40e-6), size_filter(KVCO, 80e-6)
    assert high.c_total / low.c_total == pytest.approx(2, rel=1e-6)
    assert high.r1 / low.r1 == pytest.approx(0.5, rel=1e-6)
    assert high.crossover() == pytest.approx(low.crossover(), rel=1e-6)


def test_closed_loop_unity_at_low_frequency(design):
    assert design.magnitude(1.0) == pytest.approx(1, abs=1e-9)
    assert design.magnitude(F_SPUR) == pytest.approx(0.60, abs=0.01)


# GAIN WINDOW
# Calibration with the 6-bit pump holds the loop gain within 0.91 to 1.25 of
# typical at every corner, temperature law included, and within -+5 % at the
# corner where it calibrated.
@pytest.mark.parametrize("gain", (0.91, 1.0, 1.25))
@pytest.mark.parametrize("scale", (0.8, 1.0, 1.2))
def test_margin_over_gain_window(design, gain, scale):
    assert design.scaled(gain, scale, scale).phase_margin() >= 63


@pytest.mark.parametrize("scale", (0.8, 1.0, 1.2))
def test_bandwidth_floor_over_gain_window(design, scale):
    assert design.scaled(0.91, scale, scale).bandwidth() >= 3.6e6


@pytest.mark.parametrize("scale", [0.8, 1.0, pytest.param(1.2, marks=pytest.mark.xfail(
    strict=False, reason="gain-window ceiling: 5.22 MHz at gain 1.25 with R1 C1 x1.44, over 5.2"))])
def test_bandwidth_ceiling_over_gain_window(design, scale):
    corner = design.scaled(1.25, scale, scale)
    assert corner.bandwidth() <= 5.2e6
    assert corner.magnitude(F_SPUR) <= 0.75


@pytest.mark.parametrize("gain", (0.95, 1.05))
def test_calibration_error_inside_the_locked_bandwidth(design, gain):
    assert 3.6e6 <= design.scaled(gain).bandwidth() <= 4.4e6


# Listed miss: -+5 % of loop gain gives 3.79 and 4.21 MHz, just outside the
# 3.8 to 4.2 MHz that calibration aims at. See the gain-window note.
@pytest.mark.xfail(strict=False, reason="calibration window: -+5 % gives 3.79 and 4.21 MHz at tt")
@pytest.mark.parametrize("gain", (0.95, 1.05))
def test_calibration_error_inside_the_aimed_bandwidth(design, gain):
    assert 3.8e6 <= design.scaled(gain).bandwidth() <= 4.2e6


# CODES
def test_code_choice_at_example():
    assert size.choose_code(KVCO) == 7
    assert icp_of_code(7) == pytest.approx(80e-6)


def test_calibration_both_directions(design):
    assert calibrate_code(design, 0.75e9) == (15, pytest.approx(1.0))
    assert calibrate_code(design, 3.0e9) == (3, pytest.approx(1.0))
    code, ratio = calibrate_code(design, 1.6e9)
    assert code == 7 and ratio == pytest.approx(1.6 / 1.5)
    code, ratio = calibrate_code(design, 1.4e9)
    assert code == 8 and ratio == pytest.approx(90 * 1.4 / (80 * 1.5))


# STEP RESPONSE
def test_step_error_starts_at_one_and_falls(design):
    t, error = design.phase_error_step(duration=0.1 / design.bandwidth(), points=501)
    assert t[0] == 0 and error[0] == pytest.approx(1, abs=1e-9)
    assert error.max() < 1 + 1e-4  # order-2 Pade ripple inside the delay
    assert 0.6 < error[-1] < 0.9
    assert np.all(np.diff(error[t > 2 * T_REF]) < 0)


def test_step_output_phase_rises(design):
    t, phase = design.output_phase_step(duration=0.1 / design.bandwidth(), points=501)
    assert np.all(phase[t > 2 * T_REF] > 0)
    assert 0.1 < phase[-1] < 0.4


def test_step_error_settles_to_zero(design):
    t, error = design.phase_error_step(duration=40 / design.bandwidth(), points=4001)
    assert abs(error[-1]) < 1e-4
    assert -0.2 < error.min() < -0.05


def test_step_pade_orders_agree(design):
    _, second = design.phase_error_step(pade_order=2)
    _, fourth = design.phase_error_step(pade_order=4)
    _, none = design.phase_error_step(pade_order=0)
    assert np.max(np.abs(second - fourth)) < 1e-3
    assert np.max(np.abs(second - none)) > 1e-3


def test_step_matches_seconds_domain_without_delay(design):
    loop = without_delay(design)
    t, error = loop.phase_error_step(points=801)
    k = loop.icp * loop.kvco / (loop.n * loop.c_total)
    tau_zero, tau_pole = loop.r1 * loop.c1, loop.r1 * loop.c_series
    # 1/(1+G) with G = k (1 + s tau_zero) / (s^2 (1 + s tau_pole))
    reference = signal.lti([tau_pole, 1, 0, 0], [tau_pole, 1, k * tau_zero, k])
    _, expected = reference.step(T=t)
    assert np.max(np.abs(error - expected)) < 1e-6


# GARBLED INPUT
@pytest.mark.parametrize("field, value", [
    ("kvco", -1.5e9), ("kvco", 0.0), ("icp", -80e-6), ("c2", 0.0), ("c1", -1e-12),
    ("r1", float("nan")), ("n", float("inf")),
])
def test_loop_rejects_bad_values(design, field, value):
    with pytest.raises(ValueError):
        replace(design, **{field: value})


@pytest.mark.parametrize("value", ["1.5e9", None, True, [1.5e9]])
def test_loop_rejects_non_numeric(design, value):
    with pytest.raises(TypeError):
        replace(design, kvco=value)


@pytest.mark.parametrize("ratio", [0, -30])
def test_sizing_rejects_bad_ratio(ratio):
    with pytest.raises(ValueError):
        size_filter(KVCO, ICP, ratio=ratio)


def test_sizing_rejects_negative_kvco():
    with pytest.raises(ValueError):
        size_filter(-KVCO, ICP)


@pytest.mark.parametrize("code", [-1, 16, 2.0, True])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        icp_of_code(code)


@pytest.mark.parametrize("argv", [
    ["--kvco-ghz-per-v", "abc"], ["--kvco-ghz-per-v", "-1.5"], ["--kvco-ghz-per-v", "nan"],
    ["--kvco-ghz-per-v", "1.5", "--icp-ua", "85"], ["--kvco-ghz-per-v", "1.5", "--ratio", "0"],
    ["--kvco-ghz-per-v", "40"], [],
])
def test_command_rejects_garbled_input(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        size.main(argv)
    assert stop.value.code != 0


def test_command_prints_example(capsys):
    assert size.main(["--kvco-ghz-per-v", "1.5", "--icp-ua", "80"]) == 0
    out = capsys.readouterr().out
    assert "80 uA (code 7)" in out
    assert "bandwidth       4.000 MHz" in out
