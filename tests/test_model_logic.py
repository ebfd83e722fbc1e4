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
    loop = LockedLoop(p, r, b, 32, 1 / 64, start, seed=3)
    record = loop.run(3000)
    ideal = ideal_gain(p, loop.frequency)
    assert abs(np.mean(record.gain[-500:]) / ideal - 1) < 0.01


def test_reversed_lms_runs_away():
    p = replace(PlantParams.typical(), noise=True)
    r, b = search_band(p)
    loop = LockedLoop(p, r, b, 32, 1 / 64, 105.0, seed=3)
    loop.lms.mu = -MU
    record = loop.run(1500)
    assert abs(record.gain[-1] / ideal_gain(p, loop.frequency) - 1) > 0.2


# TRIM SERVO
@pytest.mark.parametrize("late, move", [(1, 1), (0, -1)])
def test_trim_servo_direction(late, move):
    servo = TrimServo(32)
    for _ in range(64):
        servo.update(late)
    assert servo.trim == 32 + move


def test_balanced_signs_leave_trim():
    servo = TrimServo(32)
    for k in range(640):
        servo.update(k % 2)
    assert servo.trim == 32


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
    # one count of 512 cycles at N = 26 is 15.9 MHz in 100 mV
    assert calibration.kvco_estimate(p, r, b, table()) == pytest.approx(slope, abs=2 * 15.9e6 / 0.1)


def test_table_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        calibration.read_table(tmp_path / "calibration.svh")


@pytest.mark.parametrize("cut", ["6'd40:", "CALIBRATION_TARGET", "ICP_FRACTION_BITS"])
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
