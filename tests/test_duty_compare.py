import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty_compare  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BEFORE = """line_v = 0.3368
seed01_low_duty_p_pct = 51.005
seed01_low_duty_n_pct = 50.142
seed01_high_duty_p_pct = 51.007
seed01_high_duty_n_pct = 50.154
duty_min_pct = 50.142
"""
AFTER = """seed01_high_duty_p_pct = 50.987
seed01_high_duty_n_pct = 50.160
seed01_low_duty_p_pct = 50.998
seed01_low_duty_n_pct = 50.060
"""


def test_differences_and_the_largest():
    before = duty_compare.read_duties(BEFORE, "before")
    after = duty_compare.read_duties(AFTER, "after")
    differences, worst = duty_compare.compare(before, after)
    assert len(differences) == 4 and "line_v" not in differences
    assert differences["seed01_high_duty_p_pct"] == pytest.approx(-0.020)
    assert worst == "seed01_low_duty_n_pct" and differences[worst] == pytest.approx(-0.082)


def test_largest_is_the_same_in_both_orders():
    before = duty_compare.read_duties(BEFORE, "before")
    after = duty_compare.read_duties(AFTER, "after")
    forward, worst = duty_compare.compare(before, after)
    backward, worst_back = duty_compare.compare(after, before)
    assert worst == worst_back and backward[worst] == pytest.approx(-forward[worst])


@pytest.mark.parametrize("broken", [AFTER.replace("50.060", "5O.060"), AFTER.replace("50.060", ""),
                                    AFTER.replace("50.060", "nan"), AFTER + "seed01_low_duty_n_pct = 50.1\n", ""])
def test_garbled_log_fails(broken):
    with pytest.raises(duty_compare.CompareError):
        duty_compare.read_duties(broken, "after")


def test_case_missing_from_one_log_fails():
    before = duty_compare.read_duties(BEFORE, "before")
    after = duty_compare.read_duties(AFTER.replace("seed01_high_duty_n_pct = 50.160\n", ""), "after")
    for first, second in ((before, after), (after, before)):
        with pytest.raises(duty_compare.CompareError):
            duty_compare.compare(first, second)


def test_command_exit_and_recorded_log(tmp_path, capsys):
    recorded = CASES / "duty-tt-f06a9c6.log"
    assert duty_compare.read_duties(recorded.read_text(), recorded)["seed01_low_duty_p_pct"] == 51.005
    assert len(duty_compare.read_duties(recorded.read_text(), recorded)) == 128
    near, far = tmp_path / "near.log", tmp_path / "far.log"
    near.write_text(recorded.read_text().replace("seed01_low_duty_p_pct = 51.005", "seed01_low_duty_p_pct = 51.045"))
    far.write_text(recorded.read_text().replace("seed01_low_duty_p_pct = 51.005", "seed01_low_duty_p_pct = 50.905"))
    assert duty_compare.main([str(recorded), str(near)]) == 0
    assert "largest_difference_pct = +0.040" in capsys.readouterr().out
    assert duty_compare.main([str(recorded), str(far)]) == 1
    assert duty_compare.main([str(recorded), str(tmp_path / "absent.log")]) == 1
