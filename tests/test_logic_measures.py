import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "rtl"))

import gen_calibration  # noqa: E402
from measures import calibration_error_pct, edges_in, gain_error_pct, worst_gain_pct  # noqa: E402

CASES = ROOT / "tests" / "cases"


# EDGE COUNT OF A WINDOW
def test_edges_in_counts_the_half_open_window():
    times = [100 * k for k in range(20)]
    assert edges_in(times, 0, 1000) == 10
    assert edges_in(times, 50, 1000) == 9
    assert edges_in(times, 0, 1001) == 11
    assert edges_in([], 0, 1000) == 0


def test_edges_in_tells_twice_the_rate():
    slow = [200 * k for k in range(100)]
    fast = [100 * k for k in range(200)]
    assert edges_in(fast, 0, 5000) == 2 * edges_in(slow, 0, 5000)


def test_edges_in_rejects_a_bad_window_and_garbled_times():
    with pytest.raises(ValueError):
        edges_in([1, 2], 10, 10)
    with pytest.raises(ValueError):
        edges_in([1, "x"], 0, 10)
    with pytest.raises(ValueError):
        edges_in([1, float("nan")], 0, 10)


# GAIN ERROR
def test_gain_error_sign_and_size():
    assert gain_error_pct([0, 0, 102, 102], 100, 2) == pytest.approx(2.0)
    assert gain_error_pct([0, 0, 98, 98], 100, 2) == pytest.approx(-2.0)
    assert gain_error_pct([50, 150], 100, 2) == pytest.approx(0.0)
    assert gain_error_pct([200], 100, 1) == pytest.approx(100.0)


def test_worst_gain_in_both_orders():
    assert worst_gain_pct([99, 103, 100], 100) == pytest.approx(3.0)
    assert worst_gain_pct([100, 103, 99], 100) == pytest.approx(3.0)
    assert worst_gain_pct([97, 101], 100) == pytest.approx(3.0)
    assert worst_gain_pct([101, 97], 100) == pytest.approx(3.0)


@pytest.mark.parametrize("gains, ideal, last", [([], 100, 1), ([100], 0, 1), ([100], 100, 2), ([None], 100, 1)])
def test_gain_error_rejects_missing_input(gains, ideal, last):
    with pytest.raises(ValueError):
        gain_error_pct(gains, ideal, last)


# CALIBRATION TABLE
def test_target_of_the_design_point():
    # 6.6 GHz/V x 20 uA over 0.158691 GHz/V a count in 512 cycles, 4 fraction bits
    assert gen_calibration.kvco_per_count(512) == pytest.approx(0.158691, rel=1e-5)
    assert gen_calibration.target_word(6.6, 20, 512) == 13309
    assert gen_calibration.target_word(13.2, 20, 512) == 26618
    assert gen_calibration.target_word(6.6, 20, 1792) == pytest.approx(13309 * 3.5, abs=1)
    with pytest.raises(ValueError):
        gen_calibration.target_word(0, 20, 512)


def test_window_from_the_package(tmp_path):
    assert gen_calibration.kvco_window() == 1792
    package = tmp_path / "dtcpll_pkg.sv"
    package.write_text("package dtcpll_pkg;\n  localparam int COUNT_WINDOW = 512;\nendpackage\n")
    with pytest.raises(ValueError):
        gen_calibration.kvco_window(package)
    package.write_text("  localparam int KVCO_WINDOW = 0;\n")
    with pytest.raises(ValueError):
        gen_calibration.kvco_window(package)


def test_nominal_table_puts_the_design_point_at_code_32():
    table = gen_calibration.nominal_table(20)
    assert table[32] == pytest.approx(20)
    assert table[0] == pytest.approx(4)
    steps = [table[code] / table[code - 1] - 1 for code in range(18, 64)]
    assert max(steps) <= 0.04 + 1e-12


def test_log_reads_every_code():
    table = gen_calibration.read_log(CASES / "cp_icp_table_tt.log")
    assert len(table) == 64
    assert table[0] == pytest.approx(4.1)
    assert table[63] == pytest.approx(4.1 + 0.52 * 63)


@pytest.mark.parametrize("change", ["missing", "garbled", "repeated", "falling", "negative"])
def test_log_faults_fail(tmp_path, change):
    lines = (CASES / "cp_icp_table_tt.log").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("icp_ua_c10 "))
    if change == "missing":
        del lines[index]
    elif change == "garbled":
        lines[index] = "icp_ua_c10 = 9.3u"
    elif change == "repeated":
        lines.append(lines[index])
    elif change == "falling":
        lines[index] = "icp_ua_c10 = 1.0"
    else:
        lines[index] = "icp_ua_c10 = -9.3"
    path = tmp_path / "cp.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        gen_calibration.read_log(path)


def test_generated_file_matches_its_generator(tmp_path):
    """The committed table is what the generator writes for the design point it names."""
    committed = (ROOT / "rtl" / "calibration.svh").read_text()
    out = tmp_path / "calibration.svh"
    assert gen_calibration.main(["--log", str(ROOT / "rtl" / "cp_tt.log"), "--kvco-ghz-per-v", "2.994",
                                 "--icp-ua", "66.9", "--pfd-gain", "1.22", "--out", str(out)]) == 0
    assert out.read_text() == committed


def test_pfd_gain_divides_the_target():
    """A PFD that doubles the pulse asks half the pump current for the same loop gain."""
    plain = gen_calibration.target_word(3.0, 60.0, 1792)
    assert gen_calibration.target_word(3.0, 60.0, 1792, pfd_gain=2.0) == pytest.approx(plain / 2, abs=1)
    assert gen_calibration.target_word(3.0, 60.0, 1792, pfd_gain=0.5) == pytest.approx(plain * 2, abs=1)
    with pytest.raises(ValueError):
        gen_calibration.target_word(3.0, 60.0, 1792, pfd_gain=0.0)


# CALIBRATION ERROR
@pytest.mark.parametrize("icp, difference, expected", [(946, 61.25, 0.0), (946, 64.3125, 5.0), (946, 58.1875, -5.0)])
def test_calibration_error_known_answers(icp, difference, expected):
    # 946 x 61.25 is the target 57942.5
    assert calibration_error_pct(icp, difference, 57942.5) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("inputs", [(946, 0, 57942.5), (946, 61.25, 0), (-1, 61.25, 57942.5), (946, None, 57942.5),
                                    (946, float("nan"), 57942.5)])
def test_calibration_error_rejects_garbled_input(inputs):
    with pytest.raises(ValueError):
        calibration_error_pct(*inputs)
