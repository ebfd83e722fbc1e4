import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sampler.sp"
UNITS = {"p": 1e-12, "n": 1e-9}


def seconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([pn])", text)
    if not match:
        raise ValueError(f"unreadable time {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def run_end_margin(deck):
    """Time from REF's last rise to the end of the run, against the resolve
    limit of half a period after it and the last decision read."""
    params = dict(re.findall(r"^\.param (period|first)=(\S+)\s*$", deck, re.M))
    stops = re.findall(r"^\.tran \S+ (\S+) 0 \S+\s*$", deck, re.M)
    if len(stops) != 1 or set(params) != {"period", "first"}:
        raise ValueError("the run's length or timing is missing")
    period, first, stop = seconds(params["period"]), seconds(params["first"]), seconds(stops[0])
    last_rise = first + 3 * period
    decision = first + 3.5 * period + 0.1e-9
    return stop - last_rise - period / 2, stop - decision


def test_run_outlasts_resolve_limit_and_last_decision():
    after_limit, after_decision = run_end_margin(DECK.read_text())
    assert after_limit == pytest.approx(0.2e-9, abs=1e-15)
    assert after_decision == pytest.approx(0.1e-9, abs=1e-15)


def test_run_ending_before_the_decision_is_caught():
    deck = DECK.read_text().replace(".tran 1p 12.4n 0 10p", ".tran 1p 12.2n 0 10p")
    after_limit, after_decision = run_end_margin(deck)
    assert after_limit == pytest.approx(0, abs=1e-15)
    assert after_decision < 0


def test_missing_run_fails():
    deck = re.sub(r"^\.tran .*\n", "", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError):
        run_end_margin(deck)


def test_garbled_time_fails():
    deck = DECK.read_text().replace(".tran 1p 12.4n 0 10p", ".tran 1p 12.4 0 10p")
    with pytest.raises(ValueError):
        run_end_margin(deck)
