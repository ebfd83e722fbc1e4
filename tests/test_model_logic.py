from dataclasses import replace

import numpy as np
import pytest

from model import calibration
from model.modulator import (FRAC_ONE, GAIN_ONE, MU, DitheredCode, Modulator, SignSignLms, Ssc,
                             TrimServo, frac_word, gain_word, rtl_depths)
from model.plant import PlantParams
from model.sampled import LockedLoop, ideal_gain, search_band


# MODULATOR AND CODE
def test_carry_density_and_residue():
    modulator = Modulator(frac_word(0.6))
    steps = [modulator.step() for _ in range(1000)]
    assert sum(c for c, _ in steps) == 600
    assert all(0 <= r < FRAC_ONE for _, r in steps)


def test_dithered_code_is_unbiased():
    coder = DitheredCode()
    word, residue = gain_word(112.3), frac_word(0.37)
    codes = [coder.code(word, residue) for _ in range(4096)]
    assert np.mean(codes) == pytest.approx(word / GAIN_ONE * residue / FRAC_ONE, abs=1e-3)
    assert set(codes) == {41, 42}


def test_plain_floor_would_be_biased():
    assert int(112.3 * 0.37) == 41 and 112.3 * 0.37 - 41 > 0.5


# LMS
@pytest.mark.parametrize("late, residue, move", [(1, 0.75, -1), (0, 0.75, 1), (1, 0.25, 1), (0, 0.25, -1)])
def test_lms_step_direction(late, residue, move):
    lms = SignSignLms(gain_word(100))
    lms.update(late, frac_word(residue))
    assert lms.gain - gain_word(100) == move * MU
    assert MU == GAIN_ONE // 16


@pytest.mark.parametrize("start", [95.0, 130.0])
def test_lms_converges_from_either_side(start):
    p = replace(PlantParams.typical(), noise=True)
    r, b = search_band(p)
    # No trim servo: the locked loop does not yet hand the servo its residue.
    loop = LockedLoop(p, r, b, 32, 1 / 64, start, seed=3, trim=False)
    record = loop.run(3000)
    ideal = ideal_gain(p, loop.frequency)
    assert abs(np.mean(record.gain[-500:]) / ideal - 1) < 0.01
    # the codes stay below the larger gain and one more, which the model bench's DTC reach assumes
    assert len(record.code) == 3000
    assert max(record.code) <= max(start, ideal) + 1 and max(record.code) >= 0.9 * min(start, ideal)


def test_reversed_lms_runs_away():
    p = replace(PlantParams.typical(), noise=True)
    r, b = search_band(p)
    loop = LockedLoop(p, r, b, 32, 1 / 64, 105.0, seed=3, trim=False)
    loop.lms.mu = -MU
    record = loop.run(1500)
    assert abs(record.gain[-1] / ideal_gain(p, loop.frequency) - 1) > 0.2


# TRIM SERVO
def drive(servo, pattern, cycles):
    for cycle in range(cycles):
        late, residue = pattern[cycle % len(pattern)]
        servo.update(late, frac_word(residue))
    return servo.trim


@pytest.mark.parametrize("late, move", [(1, 1), (0, -1)])
def test_trim_servo_direction(late, move):
    # 8 signs in each half a step, halves alternating: 16 cycles a step
    servo = TrimServo(32)
    assert servo.threshold == 8
    assert drive(servo, [(late, 0.25), (late, 0.75)], 160) == 32 + 10 * move


@pytest.mark.parametrize("upper_late", [1, 0])
def test_gain_error_moves_no_trim(upper_late):
    servo = TrimServo(32)
    assert drive(servo, [(upper_late, 0.75), (1 - upper_late, 0.25)], 640) == 32
    ramp = [(upper_late if k >= 32 else 1 - upper_late, k / 64) for k in range(64)]
    assert drive(servo, ramp, 640) == 32


def test_balanced_signs_leave_trim():
    servo = TrimServo(32)
    assert drive(servo, [(1, 0.25), (0, 0.75), (0, 0.25), (1, 0.75)], 640) == 32


def test_trim_servo_stops_at_its_ends():
    assert drive(TrimServo(2), [(0, 0.25), (0, 0.75)], 160) == 0
    assert drive(TrimServo(61), [(1, 0.25), (1, 0.75)], 160) == 63


def test_trim_servo_needs_the_residue():
    with pytest.raises(TypeError):
        TrimServo(32).update(1)


# SSC
def test_ssc_end_points_and_period():
    ssc = Ssc()
    words = [ssc.next() for _ in range(20000)]
    assert min(words) == frac_word(0.472) and max(words) == frac_word(0.600)
    assert words[:10000] == words[10000:]
    assert np.argmin(words[:10000]) < 5000


# PIPELINE DEPTHS
def test_depths_read_from_the_rtl():
    depths = rtl_depths()
    assert depths["LAUNCH_DEPTH"] >= 1 and depths["SIGN_DEPTH"] >= 1


def test_depths_missing_fail(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "dtcpll_core.sv").write_text("module x; endmodule\n")
    with pytest.raises(ValueError):
        rtl_depths(tmp_path)


def test_package_without_the_servo_threshold_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    text = (calibration.ROOT / "rtl" / "dtcpll_pkg.sv").read_text()
    (tmp_path / "rtl" / "dtcpll_pkg.sv").write_text(text.replace("TRIM_THRESHOLD", "TRIM_LIMIT"))
    with pytest.raises(ValueError):
        rtl_depths(tmp_path)


# CALIBRATION
def table():
    p = PlantParams.typical()
    r, b = search_band(p)
    icp = [p.icp(code) for code in range(64)]
    return calibration.Table.from_currents(icp, icp[32] * p.kvco(r, b, p.vmid))


def test_logic_table_is_read():
    logic = calibration.read_table()
    assert logic.current(32) == pytest.approx(59.125e-6, rel=0.002)
    assert logic.product == pytest.approx(2.994e9 * 66.9e-6 / 1.22, rel=0.01)
    assert logic.pfd_gain == pytest.approx(1.22)


def test_design_gain_is_the_filter_design_point():
    # 66.9 uA at the PFD's output, 2.994 GHz/V, R1 2.292 kOhm, N 25.536
    logic = calibration.read_table()
    expected = 66.9e-6 * 2.994e9 * 2292 / 25.536
    assert calibration.design_gain(logic, 2292, 25.536) == pytest.approx(expected, rel=0.002)


def test_calibration_at_typical_picks_the_design_code():
    p = PlantParams.typical()
    r, b = search_band(p)
    assert abs(calibration.calibrate(p, r, b, table()) - 32) <= 1


@pytest.mark.parametrize("scale, direction", [(1.3, -1), (0.7, 1)])
def test_calibration_follows_kvco(scale, direction):
    p = PlantParams.typical()
    r, b = search_band(p)
    curve = np.array(p.vco_freq)
    curve[r, b] = p.frequency(r, b, p.vmid) + scale * (curve[r, b] - p.frequency(r, b, p.vmid))
    steep = replace(p, vco_freq=curve)
    code = calibration.calibrate(steep, r, b, table())
    assert (code - 32) * direction > 3
    logic = table()
    product = logic.current(code) * calibration.kvco_estimate(steep, r, b, logic)
    assert product == pytest.approx(logic.product, rel=0.04)


def test_calibration_refuses_a_flat_band():
    p = PlantParams.typical()
    r, b = search_band(p)
    curve = np.array(p.vco_freq)
    curve[r, b] = p.frequency(r, b, p.vmid)
    with pytest.raises(ValueError):
        calibration.calibrate(replace(p, vco_freq=curve), r, b, table())


def test_counted_kvco_is_near_the_slope():
    p = PlantParams.typical()
    r, b = search_band(p)
    slope = (p.frequency(r, b, p.vmid + p.hold_step) - p.frequency(r, b, p.vmid - p.hold_step)) / (2 * p.hold_step)
    # one count of 1792 cycles at N = 26 is 4.53 MHz in 100 mV
    logic = table()
    assert logic.window == 1792
    assert logic.kvco_per_count == pytest.approx(4.534e6 / 0.1, rel=1e-3)
    for draw in calibration.DRAWS:
        estimate = calibration.kvco_estimate(p, r, b, logic, draw)
        assert estimate == pytest.approx(slope, abs=2 * logic.kvco_per_count)


class Counted:
    """A band whose hold taps give the ideal counts `low` and `high` over the window."""

    def __init__(self, low, high, window=1792):
        self.t_ref, self.vmid, self.hold_step = 3.2e-9, 0.35, 0.05
        self.scale = calibration.COUNT_MODULUS / (window * self.t_ref)
        self.low, self.high = low, high

    def frequency(self, range_code, band, vctrl):
        return (self.high if vctrl > self.vmid else self.low) * self.scale


@pytest.mark.parametrize("low, high", [(100.95, 117.05), (100.05, 117.95)])
def test_draws_read_each_count_both_ways(low, high):
    band = Counted(low, high)
    differences = {draw: calibration.count_difference(band, 0, 0, 1792, draw) for draw in calibration.DRAWS}
    assert differences == {"floor": 17, "low": 18, "high": 16}


def test_extreme_draws_give_the_ends_of_the_code():
    logic = calibration.read_table()
    codes = calibration.calibrate_draws(Counted(1700.9, 1766.1), 0, 0, logic)
    # 65.2 counts read as 65 or 67: the smaller difference asks more current
    assert codes["high"] > codes["low"]
    assert codes["low"] == calibration.code_for(67, logic) and codes["high"] == calibration.code_for(65, logic)


def test_unknown_draw_or_reading_fails():
    with pytest.raises(ValueError):
        calibration.count_difference(Counted(100.5, 117.5), 0, 0, 1792, "round")
    with pytest.raises(ValueError):
        calibration.read(3.5, "nearest")


@pytest.mark.parametrize("gains, worst", [({"low": 0.90, "high": 1.05}, "low"), ({"low": 0.97, "high": 1.12}, "high"),
                                          ({"high": 1.12, "low": 0.97}, "high")])
def test_worst_draw_is_furthest_from_the_design(gains, worst):
    assert calibration.worst_draw(gains, 1.0) == worst


@pytest.mark.parametrize("gains", [{}, {"low": -1.0, "high": 1.0}, {"low": float("nan"), "high": 1.0}])
def test_worst_draw_refuses_garbled_gains(gains):
    with pytest.raises(ValueError):
        calibration.worst_draw(gains, 1.0)


def test_table_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        calibration.read_table(tmp_path / "calibration.svh")


@pytest.mark.parametrize("cut", ["6'd40:", "CALIBRATION_TARGET", "ICP_FRACTION_BITS", "PFD gain"])
def test_table_garbled_fails(tmp_path, cut):
    text = (calibration.ROOT / "rtl" / "calibration.svh").read_text()
    lines = [line for line in text.splitlines() if cut not in line]
    path = tmp_path / "calibration.svh"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        calibration.read_table(path)


def test_table_repeated_code_fails(tmp_path):
    text = (calibration.ROOT / "rtl" / "calibration.svh").read_text()
    path = tmp_path / "calibration.svh"
    path.write_text(text.replace("6'd41:", "6'd40:"))
    with pytest.raises(ValueError):
        calibration.read_table(path)


def test_calibration_holds_five_percent_over_the_kvco_spread():
    """Counts over the package's window keep every draw within 5 % of the design
    product from 2.3 to 3.4 GHz/V (the vco deck's 2.51 to 3.20 and a margin)."""
    logic = calibration.read_table()
    worst = max(calibration.worst_error(kvco, logic)[0] for kvco in np.linspace(2.3e9, 3.4e9, 23))
    assert 0.03 < worst <= 0.05


def test_short_window_misses_five_percent():
    """The same rule over 512 cycles misses by about 2.5 times, where two counts are 11 to 13 %."""
    logic = calibration.read_table()
    short = replace(logic, target=round(logic.target * 512 / logic.window), window=512)
    assert calibration.worst_error(2.51e9, short)[0] > 0.12


def test_worst_error_known_answer():
    # Unit steps, target 30 x 65: 65 counts with fractions 0 or 0.9 read 64 to 66, all at code 29
    # (30 units), so the worst is the true difference 65 -+ 0.9 against 65
    table = calibration.Table(tuple(range(1, 65)), 30 * 65, window=1792)
    design, ideal = calibration.worst_error(65 * table.kvco_per_count, table, fractions=[0.0, 0.9],
                                            centre_count=1000)
    assert design == pytest.approx(0.9 / 65, rel=1e-9)
    assert ideal == 0


def test_worst_error_refuses_no_kvco():
    with pytest.raises(ValueError):
        calibration.worst_error(0.0, calibration.read_table())
