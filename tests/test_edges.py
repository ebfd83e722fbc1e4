import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import edges  # noqa: E402

PERIOD = 3.2e-9
VCO = PERIOD / 25.6


def write_log(path, errors_ps, counts=None, drop_reference=None):
    """A log with one reference edge a period, the delayed divider edge
    errors_ps[k] after it and a divider edge 100 ps before that."""
    lines = []
    program = 9
    for k, error in enumerate(errors_ps):
        reference = 1e-9 + k * PERIOD
        if k != drop_reference:
            lines.append(f"R {round(reference / edges.FEMTO)}")
        divider = reference + error * 1e-12 - 100e-12
        count = counts[k] if counts else 16 + program
        lines.append(f"V {round(divider / edges.FEMTO)} {count} {program} 0")
        lines.append(f"D {round((divider + 100e-12) / edges.FEMTO)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def decaying(initial, cycles, tau=20.0, offset=0.0):
    return [offset + initial * math.exp(-k / tau) for k in range(cycles)]


def test_settled_loop_is_locked(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(100.0, 200, offset=-3.0)))
    result = edges.judge_lock(log, 0.0, PERIOD)
    assert result.locked
    assert result.initial_ps == pytest.approx(97.0, abs=0.01)
    assert result.final_mean_ps == pytest.approx(-3.0, abs=0.1)
    assert abs(result.drift_ps) < 0.01
    # 100 ps falls into the 5 ps band about the mean after ln(100 / 5) tau
    cycles = result.settle_ns / (PERIOD * 1e9)
    assert 20.0 * math.log(100 / 5) - 1 < cycles < 20.0 * math.log(100 / 5) + 1


def test_phase_error_sign_follows_the_late_edge(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", [7.0, -4.0, 2.0]))
    values = [error * 1e12 for _, error in edges.phase_errors(log, 0.0, PERIOD)]
    assert values == pytest.approx([7.0, -4.0, 2.0], abs=1e-3)


def test_slow_loop_is_not_locked(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(100.0, 64, tau=100.0)))
    result = edges.judge_lock(log, 0.0, PERIOD)
    assert not result.locked
    # the slope of 100 exp(-k / 100) over cycles 48 to 63
    assert result.drift_ps == pytest.approx(-math.exp(-55.5 / 100), rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: the ramps start at 0 ps, so they carry no "
                   "step, and the mean rule (within 20 % of the step) unlocks every one")
def test_drift_at_the_limit(tmp_path):
    # a straight ramp of 0.4 ps a cycle passes the drift and its 3 ps spread the band
    ramp = [0.4 * k for k in range(64)]
    result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "a.txt", ramp)), 0.0, PERIOD)
    assert result.drift_ps == pytest.approx(0.4, abs=1e-3)
    assert result.locked
    # at 0.8 ps a cycle the drift fails while the 6 ps spread alone would too
    ramp = [0.8 * k for k in range(64)]
    result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "b.txt", ramp)), 0.0, PERIOD)
    assert not result.locked
    # falling the same way is judged alike
    ramp = [-0.4 * k for k in range(64)]
    result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "c.txt", ramp)), 0.0, PERIOD)
    assert result.drift_ps == pytest.approx(-0.4, abs=1e-3) and result.locked


@pytest.mark.xfail(strict=True, reason="listed miss: the errors start at 0 ps, so the last case "
                   "carries no step and the mean rule unlocks it")
def test_spread_outside_the_band_is_not_locked(tmp_path):
    errors = [0.0] * 64
    errors[-3] = 5.5
    assert not edges.judge_lock(edges.read_edges(write_log(tmp_path / "a.txt", errors)),
                                0.0, PERIOD).locked
    errors[-3] = -5.5
    assert not edges.judge_lock(edges.read_edges(write_log(tmp_path / "b.txt", errors)),
                                0.0, PERIOD).locked
    errors[-3] = 4.5
    assert edges.judge_lock(edges.read_edges(write_log(tmp_path / "c.txt", errors)),
                            0.0, PERIOD).locked


@pytest.mark.xfail(strict=True, reason="listed miss: a 24 ps offset after an 84 ps step is 29 % "
                   "of the step, which the mean rule now counts as not locked")
def test_offset_alone_does_not_unlock(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(60.0, 200, offset=24.0)))
    result = edges.judge_lock(log, 0.0, PERIOD)
    assert result.locked
    assert result.final_mean_ps == pytest.approx(24.0, abs=0.01)


# MEAN WITHIN THE STEP
def landed(initial, mean, spread, drift, cycles=96):
    """Decays from the step to `mean`, then ends in a window of 16 cycles with
    that mean, a slope of `drift` a cycle and a peak deviation of `spread` at
    both ends, from a wiggle that alternates about the slope."""
    head = [mean + (initial - mean) * math.exp(-k / 12.0) for k in range(cycles - 16)]
    wiggle = spread - 7.5 * abs(drift)
    tail = [mean + drift * (k - 7.5) + wiggle * (1 if k % 2 else -1) * (1 if drift >= 0 else -1)
            for k in range(16)]
    return head + tail


@pytest.mark.parametrize("sign", [1, -1])
def test_flat_error_at_the_step_is_not_locked(tmp_path, sign):
    # a dead pump: the 87.5 ps step held for 96 cycles
    result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "e.txt",
                                                         [sign * 87.5] * 96)), 0.0, PERIOD)
    assert result.final_spread_ps == pytest.approx(0, abs=1e-3)
    assert abs(result.drift_ps) < 1e-6
    assert not result.locked


@pytest.mark.parametrize("sign", [1, -1])
def test_grown_error_is_not_locked(tmp_path, sign):
    errors = [sign * min(150.0, 87.5 + 5 * k) for k in range(96)]
    result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "e.txt", errors)), 0.0, PERIOD)
    assert result.final_mean_ps == pytest.approx(sign * 150.0, abs=1e-3)
    assert not result.locked


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("mean, spread, drift", [(-6.72, 1.48, 0.083), (-3.86, 2.52, 0.018)])
def test_landed_runs_are_locked(tmp_path, sign, mean, spread, drift):
    errors = [sign * value for value in landed(87.5, mean, spread, drift)]
    result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "e.txt", errors)), 0.0, PERIOD)
    assert result.final_mean_ps == pytest.approx(sign * mean, abs=0.01)
    assert result.final_spread_ps == pytest.approx(spread, abs=0.01)
    assert result.drift_ps == pytest.approx(sign * drift, abs=0.06)
    assert result.locked


@pytest.mark.parametrize("sign", [1, -1])
def test_mean_rule_at_its_edge(tmp_path, sign):
    # 20 % of an 87.5 ps step is 17.5 ps; the mean's side does not matter
    for mean, locked in ((17.0, True), (18.0, False), (-17.0, True), (-18.0, False)):
        errors = [sign * value for value in landed(87.5, mean, 1.0, 0.0)]
        result = edges.judge_lock(edges.read_edges(write_log(tmp_path / "e.txt", errors)),
                                  0.0, PERIOD)
        assert result.locked == locked, mean


def test_late_and_early_steps_judge_alike(tmp_path):
    late = edges.judge_lock(edges.read_edges(write_log(tmp_path / "a.txt", decaying(100.0, 200))),
                            0.0, PERIOD)
    early = edges.judge_lock(edges.read_edges(write_log(tmp_path / "b.txt", decaying(-100.0, 200))),
                             0.0, PERIOD)
    assert late.locked and early.locked
    assert late.settle_ns == pytest.approx(early.settle_ns)


def test_wrong_cycle_length_unlocks(tmp_path):
    counts = [25] * 200
    counts[180] = 26
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(10.0, 200), counts))
    result = edges.judge_lock(log, 0.0, PERIOD)
    assert result.count_errors == 1
    assert not result.locked


def test_missing_reference_edge_fails(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(10.0, 200), drop_reference=150))
    with pytest.raises(edges.EdgeLogError):
        edges.judge_lock(log, 0.0, PERIOD)


def test_short_run_cannot_be_judged(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(10.0, 2 * edges.LOCK_WINDOW - 2)))
    with pytest.raises(edges.EdgeLogError):
        edges.judge_lock(log, 0.0, PERIOD)


@pytest.mark.parametrize("text", ["R 12\nX 5\n", "R 1 2\nD 3\nV 4 25 9 0\n", "", "R abc\n"])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "e.txt"
    path.write_text(text)
    with pytest.raises(edges.EdgeLogError):
        edges.read_edges(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        edges.read_edges(tmp_path / "absent.txt")


def drifting(initial, gain, drift, cycles=10):
    errors = [initial]
    for _ in range(cycles - 1):
        errors.append(errors[-1] + drift - gain * errors[-1])
    return errors


def paired(gain, drift, noise, seed, step=20.0, cycles=11, kick=0.0):
    """Two runs from one start, +step and -step, of a loop that takes `gain`
    of the error out each cycle (negative: the wrong way), with a shared drift
    and pump-enable kick, and independent noise on each measured error. vctrl
    follows the integral of the error, the wrong way round when the gain is
    negative."""
    rng = random.Random(seed)
    runs = []
    for sign in (1, -1):
        clean = [sign * step + kick]
        for _ in range(cycles - 1):
            clean.append(clean[-1] + drift - gain * clean[-1])
        integral = sum(clean)
        errors = [value + rng.gauss(0, noise) for value in clean]
        direction = 0 if gain == 0 else (1 if gain > 0 else -1)
        vctrl = 0.35 + 2e-4 * drift + 2e-7 * direction * integral + rng.gauss(0, 5e-6)
        runs.append((errors, vctrl))
    (late, vctrl_late), (early, vctrl_early) = runs
    return late, early, vctrl_late, vctrl_early


def verdicts(gain, drift, noise, trials=200):
    return [edges.correction_sign(*paired(gain, drift, noise, seed)) for seed in range(trials)]


def test_correction_sign_right_loop_both_orders():
    late, early, vctrl_late, vctrl_early = paired(0.05, 0.0, 0.0, 1)
    assert edges.correction_sign(late, early, vctrl_late, vctrl_early) == 1
    assert edges.correction_sign(early, late, vctrl_early, vctrl_late) == 1


def test_correction_sign_wrong_vctrl_or_growing_difference():
    late, early, vctrl_late, vctrl_early = paired(0.05, 0.0, 0.0, 1)
    assert edges.correction_sign(late, early, vctrl_early, vctrl_late) == 0  # vctrl the wrong way
    late, early, vctrl_late, vctrl_early = paired(-0.05, 0.0, 0.0, 1)
    assert edges.correction_sign(late, early, vctrl_late, vctrl_early) == 0
    assert edges.correction_sign(early, late, vctrl_early, vctrl_late) == 0


def test_correction_sign_on_a_growing_error():
    # The case removed with the single-run measure, restored on the paired one:
    # a late error that grows, its early twin growing the other way.
    late = list(reversed(drifting(20.0, 0.05, 0.0)))
    early = [-value for value in late]
    assert edges.correction_sign(late, early, 0.351, 0.349) == 0


def test_correction_sign_with_drift_kicks_and_noise():
    # A slow VCO drifts both runs 19 ps a cycle and the pump's enable kicks both
    # by 7 ps: the difference cancels them, 2 ps of noise stays in each run.
    # With 1 ps of noise a loop that takes 5 % a cycle out is told apart from
    # none in ten cycles; at 2 ps it is missed now and then.
    assert sum(verdicts(0.05, 19.0, 1.0)) >= 0.99 * 200
    assert sum(verdicts(0.05, 19.0, 2.0)) >= 0.95 * 200
    wrong = verdicts(-0.05, 19.0, 2.0)
    idle = verdicts(0.0, 19.0, 2.0)
    assert sum(wrong) <= 0.01 * len(wrong)
    assert sum(idle) <= 0.01 * len(idle)
    assert edges.correction_sign(*paired(0.05, 19.0, 2.0, 3, kick=7.0)) == 1
    assert edges.correction_sign(*paired(-0.05, 19.0, 2.0, 3, kick=7.0)) == 0


def test_correction_sign_needs_two_proper_runs():
    late, early, vctrl_late, vctrl_early = paired(0.05, 0.0, 0.0, 1)
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign(late, early[:-1], vctrl_late, vctrl_early)
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign(late[:3], early[:3], vctrl_late, vctrl_early)
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign(late, late, vctrl_late, vctrl_early)  # no step between them
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign(late[:-1] + [float("nan")], early, vctrl_late, vctrl_early)
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign(late, early, float("nan"), vctrl_early)


# ANALOG CROSSINGS
def test_crossings_interpolate_both_directions():
    times = [k * 1e-12 for k in range(101)]
    wave = [0.7 * (0.5 - 0.5 * math.cos(2 * math.pi * t / 50e-12)) for t in times]
    rising = edges.crossings(times, wave, 0.35)
    falling = edges.crossings(times, wave, 0.35, rising=False)
    assert rising == pytest.approx([12.5e-12, 62.5e-12], abs=0.05e-12)
    assert falling == pytest.approx([37.5e-12, 87.5e-12], abs=0.05e-12)
    ramp = edges.crossings([0.0, 10e-12], [0.0, 0.7], 0.35)
    assert ramp == pytest.approx([5e-12], abs=1e-18)


def test_crossings_refuse_a_garbled_waveform():
    with pytest.raises(edges.EdgeLogError):
        edges.crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(edges.EdgeLogError):
        edges.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(edges.EdgeLogError):
        edges.crossings([0.0, 0.0, 1.0], [0.0, 0.2, 1.0], 0.5)


# MODEL AGREEMENT
@pytest.fixture(scope="module")
def tt_loop():
    from model.loop import Loop
    return Loop(6.6e9, 20e-6, 3.477e3, 92.28e-12, 3.076e-12, n=25.6)


def share(loop, cycles=80):
    _, values = loop.phase_error_step(duration=(cycles - 1) * PERIOD, points=cycles)
    return list(values)


def test_step_error_known_answers(tt_loop):
    model = share(tt_loop)
    same = [2.5 + 100.0 * value for value in model]
    error, offset = edges.step_error_pct(same, model)
    assert error == pytest.approx(0.0, abs=1e-6)
    assert offset == pytest.approx(2.5, abs=1e-6)
    early = [2.5 - 100.0 * value for value in model]
    assert edges.step_error_pct(early, model)[0] == pytest.approx(0.0, abs=1e-6)
    doubled = [2.5 + 100.0 * value for value in share(tt_loop.scaled(gain=2.0))]
    halved = [2.5 + 100.0 * value for value in share(tt_loop.scaled(gain=0.5))]
    assert 40 < edges.step_error_pct(doubled, model)[0] < 60
    assert 25 < edges.step_error_pct(halved, model)[0] < 45
    # a response that grows the wrong way
    wrong = [100.0 * 1.03 ** k for k in range(len(model))]
    assert edges.step_error_pct(wrong, model)[0] > 50


def test_step_error_refuses_garbled_inputs(tt_loop):
    model = share(tt_loop)
    errors = [100.0 * value for value in model]
    with pytest.raises(edges.EdgeLogError):
        edges.step_error_pct(errors[:-1], model)
    with pytest.raises(edges.EdgeLogError):
        edges.step_error_pct(errors[:-1] + [float("nan")], model)
    with pytest.raises(edges.EdgeLogError):
        edges.step_error_pct(errors, [2 * value for value in model])
    with pytest.raises(edges.EdgeLogError):
        edges.step_error_pct([1.0] * 80, [1.0] * 80)


def test_dropped_vco_edge_fails(tmp_path):
    path = write_log(tmp_path / "e.txt", decaying(10.0, 200))
    path.write_text(path.read_text() + "G 400000000\n")
    with pytest.raises(edges.EdgeLogError):
        edges.judge_lock(edges.read_edges(path), 0.0, PERIOD)


def test_unknown_program_before_the_start_is_ignored_and_after_it_counts(tmp_path):
    path = write_log(tmp_path / "e.txt", decaying(10.0, 200))
    text = "V 10533 0 x x\n" + path.read_text()
    path.write_text(text)
    log = edges.read_edges(path)
    assert log.divider[0].program is None
    assert edges.count_errors(log, 1e-9)[0] == 0
    path.write_text(text + "V 700000000 25 x x\n")
    assert edges.count_errors(edges.read_edges(path), 1e-9)[0] == 1


def test_reference_train_is_checked_from_the_start_only(tmp_path):
    path = write_log(tmp_path / "e.txt", decaying(10.0, 200))
    path.write_text("R 300000\n" + path.read_text())
    log = edges.read_edges(path)
    with pytest.raises(edges.EdgeLogError):
        edges.check_reference(log, PERIOD)
    edges.check_reference(log, PERIOD, 0.9e-9)


def test_counts_from_the_vco_period(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", [0.0] * 10))
    wrong, _ = edges.count_errors(edges.counts_from_period(log, PERIOD / 25.0), 1e-9)
    assert wrong == 0  # every cycle is one reference period, 25 VCO periods at this VCO
    wrong, cycles = edges.count_errors(edges.counts_from_period(log, PERIOD / 26.0), 1e-9)
    assert wrong == cycles  # the same edges read as 26 periods against a program of 9
    with pytest.raises(edges.EdgeLogError):
        edges.counts_from_period(log, PERIOD / 25.5)  # half a period off
    with pytest.raises(edges.EdgeLogError):
        edges.counts_from_period(log, 0.0)


def test_reference_edge_after_the_last_divider_edge_is_left_out(tmp_path):
    path = write_log(tmp_path / "e.txt", [5.0, 4.0, 3.0])
    path.write_text(path.read_text() + f"R {round((1e-9 + 3 * PERIOD) / edges.FEMTO)}\n")
    values = edges.phase_errors(edges.read_edges(path), 0.0, PERIOD)
    assert [round(error * 1e12, 3) for _, error in values] == [5.0, 4.0, 3.0]


def test_missing_divider_edge_inside_the_run_fails(tmp_path):
    path = write_log(tmp_path / "e.txt", [5.0, 4.0, 3.0, 2.0])
    lines = [line for line in path.read_text().splitlines()
             if line != f"D {round((1e-9 + PERIOD + 4e-12) / edges.FEMTO)}"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(edges.EdgeLogError):
        edges.phase_errors(edges.read_edges(path), 0.0, PERIOD)
