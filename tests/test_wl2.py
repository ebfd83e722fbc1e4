import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import wl2  # noqa: E402

LIMITS = (ROOT / "signoff" / "dtcpll.limits.toml").read_text()


def ladder(step=0.3, span=0.5, top=12.0):
    """Window ends of every setting: in each range the band's low end falls by
    step a code and every band spans span, so neighbours overlap by
    (span - step)/span."""
    edges = {}
    for range_code in range(wl2.RANGES):
        for band in range(wl2.BANDS):
            low = top - range_code - step * band
            edges[range_code, band] = (low, low + span)
    return edges


def log_of(edges):
    lines = []
    for (range_code, band), (low, high) in edges.items():
        lines.append(f"f_low_r{range_code}_b{band}_ghz = {low:.6f}")
        lines.append(f"f_high_r{range_code}_b{band}_ghz = {high:.6f}")
    return "\n".join(lines) + "\n"


# OSCILLATOR FIGURES
def test_known_ladder_overlaps_forty_percent():
    figures = wl2.oscillator_figures(ladder())
    assert figures["vco_overlap_min_pct"] == pytest.approx(40.0, abs=1e-9)
    assert figures["vco_fmax_ghz"] == pytest.approx(12.5)
    assert figures["vco_fmin_ghz"] == pytest.approx(12.0 - 3 - 0.3 * 15)


def test_steps_twice_as_wide_overlap_twenty_percent():
    # double the step of the known case: (0.5 - 0.6)/0.5 would be negative,
    # so the span is doubled too and the share halves against 40 %
    figures = wl2.oscillator_figures(ladder(step=0.8, span=1.0))
    assert figures["vco_overlap_min_pct"] == pytest.approx(20.0, abs=1e-9)


def test_gap_between_bands_reads_negative():
    figures = wl2.oscillator_figures(ladder(step=0.6, span=0.5))
    assert figures["vco_overlap_min_pct"] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("place", [(0, 0), (3, 14)])
def test_worst_pair_found_at_either_end(place):
    edges = ladder()
    range_code, band = place
    low, high = edges[range_code, band + 1]
    # the slower band of the pair reaches 0.1 GHz less far up
    edges[range_code, band + 1] = (low - 0.1, high - 0.1)
    figures = wl2.oscillator_figures(edges)
    assert figures["vco_overlap_min_pct"] == pytest.approx(0.1 / 0.5 * 100, abs=1e-9)


def test_only_neighbours_in_one_range_are_paired():
    # band 15 of range 0 and band 0 of range 1 do not overlap, and are no pair
    edges = ladder()
    for band in range(wl2.BANDS):
        low, high = edges[1, band]
        edges[1, band] = (low + 20.0, high + 20.0)
    assert wl2.oscillator_figures(edges)["vco_overlap_min_pct"] == pytest.approx(40.0, abs=1e-9)


def test_band_edges_read_from_log():
    edges = ladder()
    names = [f"f_{end}_r{r}_b{b}_ghz" for r in range(4) for b in range(16) for end in ("low", "high")]
    values = spice.figures(log_of(edges), names)
    read = wl2.band_edges(values)
    assert read[2, 7] == pytest.approx(edges[2, 7])
    assert len(read) == 64


def test_missing_setting_fails():
    edges = ladder()
    values = {f"f_{end}_r{r}_b{b}_ghz": edges[r, b][index]
              for r in range(4) for b in range(16) for index, end in enumerate(("low", "high"))}
    del values["f_high_r3_b15_ghz"]
    with pytest.raises(spice.BenchError, match="range 3 band 15"):
        wl2.band_edges(values)


@pytest.mark.parametrize("pair", [(8.0, 7.5), (8.0, 8.0), (math.nan, 8.0), (-1.0, 8.0)])
def test_garbled_window_ends_fail(pair):
    edges = ladder()
    values = {f"f_{end}_r{r}_b{b}_ghz": edges[r, b][index]
              for r in range(4) for b in range(16) for index, end in enumerate(("low", "high"))}
    values["f_low_r1_b4_ghz"], values["f_high_r1_b4_ghz"] = pair
    with pytest.raises(spice.BenchError):
        wl2.band_edges(values)


def test_garbled_log_line_fails():
    text = log_of(ladder()).replace("f_low_r0_b3_ghz = ", "f_low_r0_b3_ghz = x")
    names = [f"f_{end}_r{r}_b{b}_ghz" for r in range(4) for b in range(16) for end in ("low", "high")]
    with pytest.raises(spice.BenchError):
        spice.figures(text, names)


# WORST OVER TEMPERATURE
@pytest.mark.parametrize("order", [(8.7, 9.9), (9.9, 8.7)])
def test_top_band_worst_is_lower_either_order(order):
    assert wl2.worst("vco_fmax_ghz", order) == 8.7


@pytest.mark.parametrize("order", [(2.8, 6.5), (6.5, 2.8)])
def test_low_edge_worst_is_higher_either_order(order):
    assert wl2.worst("vco_fmin_ghz", order) == 6.5


@pytest.mark.parametrize("name", ["vco_overlap_min_pct", "dtc_range_ps", "stage1_fmax_ghz"])
def test_other_figures_worst_is_lower(name):
    assert wl2.worst(name, (200.0, 100.0)) == 100.0
    assert wl2.worst(name, (100.0, 200.0)) == 100.0


@pytest.mark.parametrize("values", [(), (math.nan, 1.0)])
def test_worst_of_nothing_fails(values):
    with pytest.raises(spice.BenchError):
        wl2.worst("dtc_range_ps", values)


# TEMPERATURES AND HEADER
def test_temperature_ends_from_the_locked_rows():
    assert wl2.temperature_ends(LIMITS, wl2.OSCILLATOR_FIGURES, 25.0) == (-40.0, 125.0)
    assert wl2.temperature_ends(LIMITS, (wl2.DTC_FIGURE,), 25.0) == (-40.0, 125.0)
    assert wl2.temperature_ends(LIMITS, ("div.count_errors",), 125.0) == (125.0,)


def test_rows_that_differ_in_temperature_fail():
    with pytest.raises(spice.BenchError, match="differ"):
        wl2.temperature_ends(LIMITS, ("vco.fmax_ghz", "div.count_errors"), 25.0)


def test_missing_row_and_garbled_limits_fail():
    with pytest.raises(spice.BenchError, match="no row"):
        wl2.temperature_ends(LIMITS, ("vco.nothing",), 25.0)
    with pytest.raises(spice.BenchError):
        wl2.temperature_ends("[[spec]\nname =", wl2.OSCILLATOR_FIGURES, 25.0)


def test_header_temperature_replaced():
    header = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
    text = wl2.header_at(header, -40.0)
    assert ".temp -40\n" in text and ".temp 25" not in text and ".param vdd=0.7" in text


@pytest.mark.parametrize("header", ["* tt\n.param vdd=0.7\n", ".temp 25\n.temp 125\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(spice.BenchError):
        wl2.header_at(header, 125.0)


# REPORT
def results(corner_temp):
    """Runs as the bench makes them: the oscillator at wl=2 only, the DTC and
    the first stage at both loads."""
    runs = []
    for temp, scale in ((-40.0, 1.1), (125.0, 1.0)):
        runs.append((2, temp, {"vco_fmin_ghz": 3.0 * scale * 0.8, "vco_fmax_ghz": 10.0 * scale * 0.8,
                               "vco_overlap_min_pct": 40.0 * scale}))
        for wl, load in ((1, 1.0), (2, 0.8)):
            runs.append((wl, temp, {"dtc_range_ps": 300.0 * scale / load}))
    runs += [(1, corner_temp, {"stage1_fmax_ghz": 19.0}), (2, corner_temp, {"stage1_fmax_ghz": 16.0})]
    return runs


def test_report_worst_beside_wl1_and_each_end():
    text = "\n".join(wl2.report(results(25.0)))
    values = spice.figures(text, ["vco_fmax_ghz", "vco_fmin_ghz", "vco_fmax_ghz_m40", "vco_fmax_ghz_125",
                                  "dtc_range_ps", "dtc_range_ps_wl1", "dtc_range_ps_wl1_125",
                                  "stage1_fmax_ghz", "stage1_fmax_ghz_wl1"])
    assert values["vco_fmax_ghz"] == pytest.approx(8.0)
    assert values["vco_fmin_ghz"] == pytest.approx(3.3 * 0.8)
    assert values["vco_fmax_ghz_m40"] == pytest.approx(8.8)
    assert values["vco_fmax_ghz_125"] == pytest.approx(8.0)
    assert values["dtc_range_ps"] == pytest.approx(375.0)
    assert values["dtc_range_ps_wl1"] == pytest.approx(300.0)
    assert values["dtc_range_ps_wl1_125"] == pytest.approx(300.0)
    assert values["stage1_fmax_ghz"] == 16.0 and values["stage1_fmax_ghz_wl1"] == 19.0
    assert "vco_fmax_ghz_wl1" not in text


def test_report_without_its_wl1_run_fails():
    runs = [run for run in results(25.0) if not (run[0] == 1 and "dtc_range_ps" in run[2] and run[1] == 125.0)]
    with pytest.raises(spice.BenchError, match="dtc_range_ps"):
        wl2.report(runs)


def test_report_without_a_wl2_run_fails():
    only_wl1 = [(1, 25.0, {"stage1_fmax_ghz": 19.0})]
    with pytest.raises(spice.BenchError, match="stage1_fmax_ghz"):
        wl2.report(only_wl1)


# VCO DECK
OBUF_INPUT = ("Rsoften", "Csoften", "Ccouple", "Rbias", "Nin_p", "Nin_n", "Ntrue1_p", "Ntrue1_n",
              "Npass_n", "Npass_p")
VCO_DECK = (ROOT / "benches" / "vco.sp").read_text()


def device_lines(text, names):
    """Each named device's words before its comment."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in names:
            found[words[0]] = words
    return found


def subcircuit(text, name):
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}")]


def test_vco_deck_obuf_input_is_the_block_own_input_stage():
    block = device_lines((ROOT / "blocks" / "obuf.sp").read_text(), OBUF_INPUT)
    copy = device_lines(subcircuit(VCO_DECK, "obuf_input"), OBUF_INPUT)
    assert sorted(copy) == sorted(OBUF_INPUT) == sorted(block)
    for name in OBUF_INPUT:
        assert copy[name] == block[name], name


def test_device_copy_that_differs_is_caught():
    block = device_lines((ROOT / "blocks" / "obuf.sp").read_text(), OBUF_INPUT)
    changed = subcircuit(VCO_DECK, "obuf_input").replace("Nin_n mid in vss vss nmos_lvt nfin=4",
                                                         "Nin_n mid in vss vss nmos_lvt nfin=2")
    assert device_lines(changed, OBUF_INPUT)["Nin_n"] != block["Nin_n"]


def test_vco_deck_runs_fast_low_into_real_loads():
    lines = [line.split() for line in VCO_DECK.splitlines() if line.strip() and not line.startswith("*")]
    assert ["Vfast", "fast", "0", "0"] in lines
    assert any(words[0] == "Xbias" and "fast" in words for words in lines)
    assert any(words[0] == "Xobuf_input" and words[1] == "clk" for words in lines)
    assert any(words[0] == "Xdivider_input" and words[1] == "clk" for words in lines)
    # no capacitor stands for a load on clk, and nothing holds the header's line
    assert not any(words[0].upper().startswith("C") and "clk" in words[1:3] for words in lines)
    assert not any(words[0].upper().startswith("V") and words[1] in ("ib", "ihdr_fixed") for words in lines)
    assert not any(words[0].lower() == ".ic" and "v(xring.supply)" in " ".join(words) for words in lines)


def test_vco_deck_walks_all_four_window_points_and_prints_every_row():
    for figure in ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "span_min_ghz", "span_lock_min_ghz",
                   "kvco_var_pct", "kvco_lock_ghzv"):
        assert f'echo "{figure} = ' in VCO_DECK
    assert "let window = vector(4)" in VCO_DECK
    assert "alter @Vcontrol[pwl] = stair" in VCO_DECK


# WL2 DECKS IN THE LOOP'S STATE
def deck_lines(template, loads, options=""):
    text = template.format(wl=2, temp="25", header="header.spice", netlist="netlist.spice", loads=loads,
                           options=options)
    return text, [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_landed_load_gets_wire_scale():
    deck = ".subckt thing a vdd vss\nN1 b a vss vss nmos_lvt nfin=2 l=21n\nCb b vss {cwire}\n.ends thing\n"
    scaled = wl2.deck_subcircuit(deck, "thing", "deck")
    assert scaled.splitlines()[0].split() == [".subckt", "thing", "a", "vdd", "vss", "wl=1"]
    assert "Cb b vss {cwire*wl}" in scaled
    assert "{cwire}" not in scaled


def test_landed_load_missing_or_without_wires_fails():
    with pytest.raises(spice.BenchError, match="no subckt other"):
        wl2.deck_subcircuit(".subckt thing a\nN1 b a 0 0 nmos_lvt\n.ends thing\n", "other", "deck")
    with pytest.raises(spice.BenchError, match="no wire load"):
        wl2.deck_subcircuit(".subckt thing a\nN1 b a 0 0 nmos_lvt\n.ends thing\n", "thing", "deck")


def test_oscillator_deck_runs_fast_low_into_the_vco_deck_loads():
    loads = wl2.landed_loads(wl2.VCO_DECK, ("divider_input", "obuf_input"))
    text, lines = deck_lines(wl2.OSCILLATOR, loads)
    assert ["Vfast", "fast", "0", "0"] in lines
    assert ["Xdivider_input", "clk", "vdd", "0", "divider_input", "wl=2"] in lines
    assert ["Xobuf_input", "clk", "vdd", "0", "obuf_input", "wl=2"] in lines
    assert not any(words[0].upper().startswith("C") and "clk" in words[1:3] for words in lines)
    # the loads' devices are the vco deck's own
    vco = device_lines(subcircuit(VCO_DECK, "obuf_input"), OBUF_INPUT)
    assert device_lines(subcircuit(text, "obuf_input"), OBUF_INPUT) == vco


def test_dtc_deck_runs_on_the_bias_block_into_real_loads():
    _, lines = deck_lines(wl2.DTC, wl2.landed_loads(wl2.DTC_DECK, ("pfd_input",)))
    assert ["Vfast", "fast", "0", "0"] in lines
    bias = [words for words in lines if words[0] == "Xbias"]
    assert len(bias) == 1 and bias[0][4] == "ib" and bias[0][6] == "fast"
    assert any(words[0] == "Xdut" and words[10] == "ib" for words in lines)
    assert any(words[0] == "Xsampler" and words[2] == "divd" for words in lines)
    assert any(words[0] == "Xpfd_input" and words[1] == "divd" for words in lines)
    assert not any(words[0].upper().startswith("R") and "ib" in words[1:3] for words in lines)
    assert not any(words[0].upper().startswith("C") and "divd" in words[1:3] for words in lines)


def test_landed_options_are_the_decks_own():
    assert wl2.landed_options(wl2.VCO_DECK) == ".options method=trap noopiter"
    assert wl2.landed_options(wl2.DTC_DECK) == ".options method=trap rshunt=1e11 noopiter vntol=1e-5"


def test_landed_options_need_exactly_one_line(tmp_path):
    none = tmp_path / "none.sp"
    none.write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(spice.BenchError, match="0 .options lines"):
        wl2.landed_options(none)
    two = tmp_path / "two.sp"
    two.write_text("title\n.options method=trap\n.options rshunt=1e12\n.end\n")
    with pytest.raises(spice.BenchError, match="2 .options lines"):
        wl2.landed_options(two)


def test_copied_decks_carry_the_landed_options():
    _, oscillator = deck_lines(wl2.OSCILLATOR, "", wl2.landed_options(wl2.VCO_DECK))
    _, dtc = deck_lines(wl2.DTC, "", wl2.landed_options(wl2.DTC_DECK))
    assert [".options", "method=trap", "noopiter"] in oscillator
    assert [".options", "method=trap", "rshunt=1e11", "noopiter", "vntol=1e-5"] in dtc
