import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402
from spice import BenchError  # noqa: E402

OUTPUT = """bias ss temp=-40.0: started=1, start_us=0.68644
row bias_start, met on the schematic: 1 (at least 1) at ss temp=-40.0
row bias_settle_fast, missed on the schematic: 2.4 us (at most 2) at ss temp=-40.0
Not a sign-off. Schematic of bias; runs in build/x/spec
"""

DECK = """* bench
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.include cells.spice
.param rscale=1.0
.param cscale=1.0
"""


def test_rows_give_each_verdict():
    found = crossings.rows(OUTPUT)
    assert found["bias_start"][0] == "met"
    assert found["bias_settle_fast"] == ("missed", "2.4 us (at most 2) at ss temp=-40.0")
    assert len(found) == 2


def test_output_without_a_row_fails():
    with pytest.raises(BenchError):
        crossings.rows("SIGNOFF ERROR: at.temp takes numbers\n")
    with pytest.raises(BenchError):
        crossings.rows("")


def test_refused_parameter_is_named():
    text = "SIGNOFF ERROR: the deck of bench bias never uses {rscale}, which this row sets"
    assert crossings.refused_parameter(text) == "rscale"
    assert crossings.refused_parameter(OUTPUT) is None


def test_passives_are_crossed_everywhere_they_are_set():
    crossed = crossings.cross_passives(DECK, {"rscale": 0.8, "cscale": 1.2})
    assert crossed.count(".param rscale=0.8") == 2
    assert crossed.count(".param cscale=1.2") == 2
    assert "rscale=1.0" not in crossed and "cscale=1.0" not in crossed
    assert ".param vdd=0.7" in crossed and ".param cwire=1.5e-16" in crossed


def test_a_deck_without_scales_fails():
    with pytest.raises(BenchError):
        crossings.cross_passives("* bench\n.param vdd=0.7\n", {"rscale": 0.8, "cscale": 0.8})
    with pytest.raises(BenchError):
        crossings.cross_passives(".param rscale=1.0\n", {"rscale": 0.8, "cscale": 0.8})


def test_a_bench_no_row_uses_gives_its_figures():
    text = "obuf tt: duty_p_pct=50.83, skew_ps=1.62\nNot a sign-off. Schematic of obuf\n"
    assert crossings.rows(text, "obuf") == {"figures": ("printed", "duty_p_pct=50.83, skew_ps=1.62")}
    with pytest.raises(BenchError):
        crossings.rows("Not a sign-off. Schematic of obuf\n", "obuf")
