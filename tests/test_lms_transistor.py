import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402

spec = importlib.util.spec_from_file_location("lms_transistor", ROOT / "benches" / "lms_transistor.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = bench.PERIOD
VDD = 0.7
GAIN = 120.0


def synthetic(errors_ps, codes, signs):
    """A log of ten cycles: REF every period, each divd edge `error` after REF
    and its divider edge 400 ps before it with the code; the sampler's output
    a step after each REF edge."""
    reference = [PERIOD * (k + 3) for k in range(len(errors_ps))]
    delayed = [edge + error * 1e-12 for edge, error in zip(reference, errors_ps)]
    divider = [edges.DividerEdge(edge - 400e-12, 26, 9, code) for edge, code in zip(delayed, codes)]
    times, values = [0.0], [0.0]
    for edge, late in zip(reference, signs):
        times += [edge + 100e-12, edge + PERIOD - 1e-12]
        values += [VDD if late else 0.0] * 2
    return edges.EdgeLog(reference, delayed, divider, []), times, values


def test_centring_step():
    assert bench.centring_step_ps(1.2, 0.6, 10, 125e-12) == pytest.approx(-10.0)
    assert bench.centring_step_ps(0.8, 0.6, 10, 125e-12) == pytest.approx(10.0)


def test_residues_of_a_fifth():
    assert bench.residues(0.6, 5) == pytest.approx([0.6, 0.2, 0.8, 0.4, 0.0])


def test_gain_high_sums_negative_and_low_positive():
    r = bench.residues(0.6, 10)
    codes = [int(GAIN * x) for x in r]
    high = [25 * (x - 0.4) for x in r]            # g 20 % high: divd late with r above the mean
    log, times, values = synthetic(high, codes, [e > 0 for e in high])
    rows = bench.updates(log, times, values, PERIOD * 2.5, GAIN, VDD)
    assert len(rows) == 10
    assert sum(row[-1] for row in rows) == pytest.approx(-10 / 16)
    assert [row[4] for row in rows] == [row[5] for row in rows]

    low = [-e for e in high]
    log, times, values = synthetic(low, codes, [e > 0 for e in low])
    assert sum(row[-1] for row in bench.updates(log, times, values, PERIOD * 2.5, GAIN, VDD)) == \
        pytest.approx(10 / 16)


def test_sign_read_from_the_sampler_not_the_edges():
    r = bench.residues(0.6, 10)
    codes = [int(GAIN * x) for x in r]
    errors = [5.0] * 10
    log, times, values = synthetic(errors, codes, [False] * 10)
    rows = bench.updates(log, times, values, PERIOD * 2.5, GAIN, VDD)
    assert all(row[4] == -1 and row[5] == 1 for row in rows)


def test_code_at_half_gain_fails():
    codes = [60] * 10
    log, times, values = synthetic([1.0] * 10, codes, [True] * 10)
    with pytest.raises(bench.BenchError):
        bench.updates(log, times, values, PERIOD * 2.5, GAIN, VDD)


def test_short_run_fails():
    r = bench.residues(0.6, 6)
    log, times, values = synthetic([1.0] * 6, [int(GAIN * x) for x in r], [True] * 6)
    with pytest.raises(bench.BenchError):
        bench.updates(log, times, values, PERIOD * 2.5, GAIN, VDD)


def test_deck_gains_the_sign_lines():
    class Place:
        folder = Path("/run")

    deck = f"title\n{bench.SAVED}\nwrdata vctrl.txt v(vctrl)\necho RUN COMPLETE\n"
    folders = {}
    text = bench.with_sign(lambda corner, run, **kwargs: deck, folders)(Place, "gain_high_vntol0.0001")
    assert f"{bench.SAVED} v(sign)" in text and "wrdata sign.txt v(ref) v(sign)" in text
    assert folders == {"gain_high": Path("/run/gain_high_vntol0.0001")}


def test_deck_without_its_save_line_fails():
    with pytest.raises(bench.BenchError):
        bench.with_sign(lambda corner, run, **kwargs: "title\n.end\n", {})(None, "gain_high")


def test_residue_slope_known_answer_beside_a_drift():
    r = bench.residues(0.6, 10)
    codes = [int(GAIN * x) for x in r]
    for slope in (25.0, -25.0):
        errors = [3.0 + 1.8 * k + slope * code / GAIN for k, code in enumerate(codes)]
        log, times, values = synthetic(errors, codes, [e > 0 for e in errors])
        rows = bench.updates(log, times, values, PERIOD * 2.5, GAIN, VDD)
        assert bench.residue_slope_ps(rows, GAIN) == pytest.approx(slope, abs=0.01)


def test_residue_slope_of_too_few_cycles_fails():
    with pytest.raises(bench.BenchError):
        bench.residue_slope_ps([(0.0, 1e-12, 10, 1, 1, 1, 0.0)] * 3, GAIN)
