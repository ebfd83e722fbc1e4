import pytest

from model import size


def test_measured_current_sizes_like_a_whole_code(capsys):
    size.main(["--kvco-ghz-per-v", "1.5", "--icp-ua", "80"])
    whole = capsys.readouterr().out.splitlines()
    size.main(["--kvco-ghz-per-v", "1.5", "--icp-measured-ua", "80", "--icp-code", "32"])
    measured = capsys.readouterr().out.splitlines()
    assert "code 32 of 6 bits, measured" in measured[2]
    assert whole[3:] == measured[3:]


def test_half_the_current_doubles_r1(capsys):
    size.main(["--kvco-ghz-per-v", "2.0", "--icp-measured-ua", "72.5"])
    high = capsys.readouterr().out
    size.main(["--kvco-ghz-per-v", "2.0", "--icp-measured-ua", "36.25"])
    low = capsys.readouterr().out

    def r1(text):
        line = next(line for line in text.splitlines() if line.startswith("R1 "))
        return float(line.split()[1])

    assert r1(low) / r1(high) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("argv", [
    ["--kvco-ghz-per-v", "2.0", "--icp-measured-ua", "-5"],
    ["--kvco-ghz-per-v", "2.0", "--icp-measured-ua", "70", "--icp-ua", "80"],
])
def test_bad_measured_current_is_refused(argv):
    with pytest.raises(SystemExit):
        size.main(argv)
