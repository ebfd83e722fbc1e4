import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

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
    # 100 ps falls into the 25 ps band after ln(100 / 28) tau with the offset
    cycles = result.settle_ns / (PERIOD * 1e9)
    assert 20.0 * math.log(100 / 28) - 1 < cycles < 20.0 * math.log(100 / 28) + 1


def test_phase_error_sign_follows_the_late_edge(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", [7.0, -4.0, 2.0]))
    values = [error * 1e12 for _, error in edges.phase_errors(log, 0.0, PERIOD)]
    assert values == pytest.approx([7.0, -4.0, 2.0], abs=1e-3)


def test_slow_loop_is_not_locked(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(100.0, 200, tau=200.0)))
    assert not edges.judge_lock(log, 0.0, PERIOD).locked


def test_offset_larger_than_a_quarter_of_the_step_is_not_locked(tmp_path):
    log = edges.read_edges(write_log(tmp_path / "e.txt", decaying(60.0, 200, offset=24.0)))
    assert not edges.judge_lock(log, 0.0, PERIOD).locked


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


def test_correction_sign_both_orders():
    late = drifting(20.0, 0.05, 0.0)
    early = [-value for value in late]
    assert edges.correction_sign(late, 0.35, 0.351) == 1
    assert edges.correction_sign(early, 0.35, 0.349) == 1
    assert edges.correction_sign(late, 0.35, 0.349) == 0  # vctrl moved the wrong way
    assert edges.correction_sign(early, 0.35, 0.351) == 0


def test_correction_sign_with_a_frequency_error():
    # A slow VCO drifts the error up by 19 ps a cycle; the loop still takes 5 % out.
    assert edges.correction_sign(drifting(20.0, 0.05, 19.0), 0.35, 0.351) == 1
    # The same drift with the loop pushing the wrong way.
    assert edges.correction_sign(drifting(20.0, -0.05, 19.0), 0.35, 0.351) == 0


def test_correction_sign_needs_a_moving_error():
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign([10.0] * 10, 0.35, 0.351)
    with pytest.raises(edges.EdgeLogError):
        edges.correction_sign([10.0, 9.0, 8.0], 0.35, 0.351)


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
