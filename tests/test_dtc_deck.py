import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dtc.sp"
PFD = ROOT / "blocks" / "pfd.sp"
CONFIG = ROOT / "signoff" / "dtcpll.toml"


def element_lines(text):
    return [line.split("$")[0].split() for line in text.splitlines()
            if line.strip() and line.strip()[0] not in "*."]


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subckt {name}")
    return match.group(1)


def pfd_input_differences(deck, pfd):
    """Lines of the deck's copy of the PFD's divd inverters that differ from
    the block's, both ways."""
    copy = {" ".join(line) for line in element_lines(subckt_body(deck, "pfd_input"))}
    block = {" ".join(line) for line in element_lines(subckt_body(pfd, "pfd"))
             if re.match(r"(Ndiv|Cdivd_)", line[0])}
    if not block:
        raise ValueError("the PFD has no divd inverters")
    return sorted(copy ^ block)


def foreign_instances(deck, cells):
    """Subcircuits the deck instantiates that are neither library cells nor
    defined in the deck itself."""
    own = set(re.findall(r"^\.subckt\s+(\S+)", deck, re.M | re.I))
    named = []
    for line in element_lines(deck):
        if line[0][0] in "xX":
            name = [word for word in line[1:] if "=" not in word][-1]
            named.append(name)
    return sorted(set(named) - set(cells) - own)


def library_cells():
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


# THE DECK AS COMMITTED
def test_pfd_copy_matches_block():
    assert pfd_input_differences(DECK.read_text(), PFD.read_text()) == []


def test_deck_names_library_cells_only():
    assert foreign_instances(DECK.read_text(), library_cells()) == []


def test_deck_loads_divd_with_sampler_and_pfd_copy():
    loads = {line[-1] for line in element_lines(DECK.read_text())
             if line[0][0] in "xX" and "divd" in line[1:-1] and line[-1] != "dtc"}
    assert loads == {"sampler", "pfd_input"}


# GARBLED DECKS
def test_resized_copy_fails():
    deck = DECK.read_text().replace("Ndivn1 divd_b divd vss vss nmos_lvt nfin=2",
                                    "Ndivn1 divd_b divd vss vss nmos_lvt nfin=3")
    assert pfd_input_differences(deck, PFD.read_text()) != []


def test_missing_copy_line_fails():
    deck = re.sub(r"^Ndivp2 .*\n", "", DECK.read_text(), flags=re.M)
    assert pfd_input_differences(deck, PFD.read_text()) != []


def test_missing_copy_fails():
    deck = re.sub(r"^\.subckt pfd_input.*?^\.ends.*?\n", "", DECK.read_text(), flags=re.M | re.S)
    with pytest.raises(ValueError):
        pfd_input_differences(deck, PFD.read_text())


def test_inner_subckt_instance_fails():
    deck = DECK.read_text() + "Xline divd line vdd 0 0 0 0 0 vdd 0 sampler_delay\n"
    assert foreign_instances(deck, library_cells()) == ["sampler_delay"]


# CODE SWEEP STOP
LARGEST_STEP_PS = 1.74 * 1.77   # ss LSB with the worst DNL of the six points


def sweep_margin_ps(deck):
    """How far past the last code's edge each code's run stops, in ps."""
    found = re.findall(r"^\s*let const\.stop = fire \+ (\d+(?:\.\d+)?)p\s*$", deck, re.M)
    if len(found) != 1:
        raise ValueError(f"the sweep's stop is set {len(found)} times")
    if not re.search(r"^\s*if fire < 0 and stop < 2n\s*$", deck, re.M):
        raise ValueError("a run that misses its edge is not run again")
    return float(found[0])


def test_sweep_stops_well_past_the_next_edge():
    margin = sweep_margin_ps(DECK.read_text())
    assert margin == 25
    assert margin > 5 * LARGEST_STEP_PS


def test_sweep_margin_of_one_ps_is_too_short():
    deck = DECK.read_text().replace("let const.stop = fire + 25p", "let const.stop = fire + 1p")
    assert sweep_margin_ps(deck) < 5 * LARGEST_STEP_PS


def test_sweep_without_rerun_fails():
    deck = DECK.read_text().replace("if fire < 0 and stop < 2n", "if fire < 0")
    with pytest.raises(ValueError):
        sweep_margin_ps(deck)


def test_sweep_stop_missing_fails():
    deck = DECK.read_text().replace("let const.stop = fire + 25p", "")
    with pytest.raises(ValueError):
        sweep_margin_ps(deck)
