import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "div.sp"


def element_lines(text):
    netlist = text.split("\n.control", 1)[0]
    return [line.split("$")[0].split() for line in netlist.splitlines()
            if line.strip() and line.strip()[0] not in "*.+"]


def stage_copy(text, suffix):
    """The elements of one copy of the first stage and its chirp driver, with
    the copy's suffix taken out of every name and node."""
    pattern = re.compile(rf"_{suffix}(?=_|$)")
    copy = []
    for line in element_lines(text):
        if any(pattern.search(word) for word in line):
            copy.append(" ".join(pattern.sub("", word) for word in line))
    if not copy:
        raise ValueError(f"no stage copy {suffix}")
    return sorted(copy)


def control_value(text, name):
    found = re.findall(rf"^let {name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} set {len(found)} times")
    return int(found[0])


def sweep_lengths_ns(text):
    """Chirp length of each copy: segment s runs `periods` periods at 6 + s GHz."""
    segments = control_value(text, "segments")
    split = control_value(text, "split")
    periods = control_value(text, "periods")
    if not 0 < split < segments:
        raise ValueError(f"split {split} outside 1 to {segments - 1}")
    low = sum(periods / (6 + s) for s in range(split))
    high = sum(periods / (6 + s) for s in range(split, segments))
    return low, high


# THE DECK AS COMMITTED
def test_stage_copies_match():
    text = DECK.read_text()
    assert stage_copy(text, "low") == stage_copy(text, "high")


def test_each_copy_is_the_block():
    for copy in (stage_copy(DECK.read_text(), "low"), stage_copy(DECK.read_text(), "high")):
        stages = [line for line in copy if line.split()[-1] == "mmd_tspc"]
        assert stages == ["Xstage stage_clk vdd_stage stage_p stage_out vdd_stage 0 mmd_tspc"]


def test_sweep_covers_6_to_20_ghz_in_two_halves():
    text = DECK.read_text()
    assert control_value(text, "segments") == 15
    low, high = sweep_lengths_ns(text)
    assert low == pytest.approx(15.50, abs=0.01)
    assert high == pytest.approx(16.05, abs=0.01)


# GARBLED DECKS
def test_resized_copy_fails():
    text = DECK.read_text().replace("Nstage_load_high_n stage_load_high stage_out_high 0 0 nmos_slvt nfin=9",
                                    "Nstage_load_high_n stage_load_high stage_out_high 0 0 nmos_slvt nfin=4")
    assert stage_copy(text, "low") != stage_copy(text, "high")


def test_missing_copy_fails():
    text = re.sub(r"^[NRVX]\S*_high.*\n", "", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError):
        stage_copy(text, "high")


def test_split_at_an_end_fails():
    text = re.sub(r"^let split = \d+", "let split = 15", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError):
        sweep_lengths_ns(text)


def test_split_set_twice_fails():
    text = DECK.read_text().replace("let split = 5\n", "let split = 5\nlet split = 7\n")
    with pytest.raises(ValueError):
        sweep_lengths_ns(text)
