import importlib.util
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.measures import MeasureError, worst_high, worst_low

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice import BenchError, Corner, check_log, figures  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# PRINTED FIGURES
def test_figures_read():
    text = "junk\nf0 = 7.98E+09\n  f1=-1.5e-3 \nfirst = 2\n"
    assert figures(text, ["f0", "f1"]) == {"f0": 7.98e9, "f1": -1.5e-3}


@pytest.mark.parametrize("text", ["f0 = 1\nf0 = 2\n", "f0 = \n", "f0 = abc\n", "f0 = nan\n", "g0 = 1\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(BenchError):
        figures(text, ["f0"])


@pytest.mark.parametrize("text", ["f0 = 1\n", "f0 = 1\ndoAnalyses: TRAN:  Timestep too small\nRUN COMPLETE\n",
                                  "Error on line 3\nRUN COMPLETE\n", "tran simulation(s) aborted\nRUN COMPLETE"])
def test_failed_runs_fail(text):
    with pytest.raises(BenchError):
        check_log(text, "deck")


def test_complete_run_passes():
    check_log("f0 = 1\nRUN COMPLETE\n", "deck")


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0)])
def test_worst_in_either_order(values):
    assert worst_low(values) == 1.0 and worst_high(values) == 3.0


@pytest.mark.parametrize("values", [(), (1.0, float("nan"))])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        worst_low(values)


# BAND FIT
def test_band_fit_recovers_a_capacitor_bank():
    # f = 1/sqrt(a + c b) with a different a a range
    truth = np.array([[1 / math.sqrt(a + 2e-22 * b) for b in range(16)]
                      for a in (1.2e-20, 1.0e-20, 0.8e-20, 0.6e-20)])
    bands = (0, 7, 15)
    fitted = bench.fit_bands(bands, truth[:, bands])
    assert fitted == pytest.approx(truth, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_search_takes_the_range_by_its_middle_band(order):
    centre = np.zeros((4, 16))
    middles = [6.0e9, 7.9e9, 8.3e9, 9.0e9]
    for r, k in enumerate(order):
        # each range falls 3 % a band from its middle band's frequency
        centre[r] = middles[k] * 1.03 ** (7 - np.arange(16))
    r, b = bench.nearest(centre)
    assert r == order.index(1)
    assert b == min(range(16), key=lambda band: abs(centre[r, band] - 7.98e9))
    # a nearer band in another range does not move the pick
    centre[order.index(0), 0] = 7.98e9
    assert bench.nearest(centre) == (r, b)


def test_band_fit_rejects_rising_bands():
    with pytest.raises(bench.BenchError):
        bench.fit_bands((0, 15), np.array([[7e9, 8e9]] * 4))


# LAGS
def test_rise_time_of_an_exponential():
    t = np.linspace(0, 40e-6, 8001)
    assert bench.rise_time(t, 1 - np.exp(-t / 2e-6)) == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.rise_time(t, np.exp(-t / 2e-6))


def test_two_lags_recovered():
    t = np.array(bench.BIAS_TIMES + [60e-6])
    tau, lag = 0.8e-6, 20e-6
    bias = 1 - np.exp(-t / tau)
    ring = 1 - (tau * np.exp(-t / tau) - lag * np.exp(-t / lag)) / (tau - lag)
    fitted_tau, fitted_lag = bench.fit_lags(t, bias, ring)
    assert fitted_tau == pytest.approx(tau, rel=0.05)
    assert fitted_lag == pytest.approx(lag, rel=0.02)


# FILTER VALUES
NETLIST = """* cells
.subckt lf vctrl vhold hold_hi hold_lo vmid vdd vss wl=1
R1 vctrl top {3.477k*rscale}
C1 top vss {92.28p*cscale}
C2 vctrl vss {3.076p*cscale}
.ends lf
"""


def corner(tmp_path, text, rscale=1.2, cscale=0.8):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return Corner("x", 0.7, 25.0, rscale, cscale, path, path, tmp_path)


def test_filter_values_take_the_corner_scales(tmp_path):
    r1, c1, c2 = bench.filter_values(corner(tmp_path, NETLIST))
    assert (r1, c1, c2) == pytest.approx((3.477e3 * 1.2, 92.28e-12 * 0.8, 3.076e-12 * 0.8), rel=1e-12)


@pytest.mark.parametrize("text", [NETLIST.replace("R1 ", "Rx "), NETLIST.replace(".subckt lf", ".subckt lff"),
                                  NETLIST.replace("{92.28p*cscale}", "92.28p")])
def test_filter_values_garbled_fail(tmp_path, text):
    with pytest.raises(bench.BenchError):
        bench.filter_values(corner(tmp_path, text))


# PUMP
def pump_values(ratios):
    values = {}
    for seed, ratio in zip(bench.SEEDS, ratios):
        values[f"seed_up_{seed}"], values[f"seed_dn_{seed}"] = 20e-6, 20e-6 * ratio
    return values


@pytest.mark.parametrize("ratios", [(1.02, 0.93, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0),
                                    (1.0, 1.0, 1.0, 1.0, 1.0, 1.05, 0.93, 1.02)])
def test_worst_seed_in_either_order(ratios):
    grid = np.linspace(0.1, 0.6, 11)
    up = np.full((64, 11), 20e-6)
    dn = up * 1.01
    ratio, worst_pct, nominal_pct = bench.cp_seed_ratio(pump_values(ratios), up, dn, grid)
    assert worst_pct == pytest.approx(-7.0) and nominal_pct == pytest.approx(1.0)
    assert ratio == pytest.approx(0.93 / 1.01)


def test_pump_tables_flowing_backwards_fail():
    grid = [0.3, 0.4]
    values = {"iup_0_0": 1e-6, "iup_0_1": 1e-6, "idn_0_0": 1e-6, "idn_0_1": -1e-6}
    with pytest.raises(bench.BenchError):
        bench.cp_tables(values, [0], grid)


def test_missing_corner_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        Corner.from_environment()


def test_bias_figures_from_synthetic_runs():
    tau, lag, slow_tau = 0.5e-6, 3e-6, 300e-6
    times = np.array(bench.BIAS_TIMES)
    bias = list(1e-5 * (1 - np.exp(-times / tau)))
    ring = list(5e-3 * (1 - (tau * np.exp(-times / tau) - lag * np.exp(-times / lag)) / (tau - lag)))
    fast = bias + ring + [5e-3, 5e-3 * 0.9995, 1e-5]
    slow_times = np.array(bench.SLOW_TIMES + [bench.SLOW_END - 1e-6])
    slow = list(5e-3 * (1 - np.exp(-slow_times / slow_tau)))
    figures = bench.bias_figures(fast, slow)
    assert figures["tau_fast"] == pytest.approx(tau, rel=0.03)
    assert figures["ring_tau"] == pytest.approx(lag, rel=0.03)
    assert figures["tau_slow"] == pytest.approx(slow_tau, rel=0.03)
    assert figures["release_step"] == pytest.approx(-5e-4, rel=1e-6)


def test_bias_figures_without_current_fail():
    count = len(bench.BIAS_TIMES)
    with pytest.raises(bench.BenchError):
        bench.bias_figures([0.0] * (2 * count + 3), [0.0] * (len(bench.SLOW_TIMES) + 1))


def test_leakage_sized_pump_current_is_zero():
    values = {"iup_0_0": -4e-9, "iup_0_1": 3e-9, "idn_0_0": 2e-9, "idn_0_1": -1e-9}
    up, dn = bench.cp_tables(values, [0], [0.3, 0.4])
    assert up.tolist() == [[0.0, 3e-9]] and dn.tolist() == [[2e-9, 0.0]]


# CODES THE MODEL READS
def test_dtc_fine_codes_reach_past_one_period():
    # 1.2 ps a code from 300 ps: one period of 7.8174 GHz (127.9 ps) is code 106.6
    coarse = {c: 300e-12 + 1.2e-12 * c for c in list(range(0, 256, 8)) + [255]}
    codes = bench.dtc_fine_codes(coarse, 7.8174e9)
    assert codes == list(range(112))
    # a halved LSB about doubles the codes read
    coarse = {c: 300e-12 + 0.6e-12 * c for c in coarse}
    assert bench.dtc_fine_codes(coarse, 7.8174e9) == list(range(219))


def test_dtc_fine_codes_all_when_the_span_is_short():
    coarse = {c: 300e-12 + 0.4e-12 * c for c in list(range(0, 256, 8)) + [255]}
    assert bench.dtc_fine_codes(coarse, 7.8174e9) == list(range(256))


def test_dtc_table_keeps_measured_codes_and_fills_between():
    measured = {0: 1.0, 8: 9.5, 255: 300.0, 4: 4.2}
    table = bench.dtc_table(measured)
    assert len(table) == 256
    assert table[4] == 4.2 and table[8] == 9.5
    assert table[6] == pytest.approx((4.2 + 9.5) / 2)
    with pytest.raises(BenchError):
        bench.dtc_table({0: 1.0, 8: 9.0})


def test_pump_codes_cover_the_neighbours_and_the_seed_code():
    assert bench.pump_codes([10, 12]) == [9, 10, 11, 12, 13, 32]
    assert bench.pump_codes([0, 63]) == [0, 1, 32, 62, 63]


def test_fill_codes_scales_by_the_typical_table():
    class Table:
        icp = tuple(range(64))
    measured = [10, 11]
    up = np.array([[10.0, 10.0], [11.0, 12.0]])
    full_up, full_dn = bench.fill_codes(up, 2 * up, measured, Table())
    assert full_up[10].tolist() == [10.0, 10.0]
    assert full_up[22].tolist() == pytest.approx([22.0, 24.0])     # nearest measured is 11, scaled by 2
    assert full_up[5].tolist() == pytest.approx([5.0, 5.0])       # nearest is 10, halved
    assert full_up[0].tolist() == [0.0, 0.0]
    assert full_dn[22].tolist() == pytest.approx([44.0, 48.0])


def test_noise_figures_replace_the_stand_ins():
    from model.plant import PlantParams
    params = PlantParams.typical()
    measured = bench.noisy(params, {"dtc_jitter_ps": 3.94, "sampler_jitter_ps": 0.05,
                                    "vco_l1mhz_8ghz_dbc": -93.5})
    assert measured.dtc_jitter == pytest.approx(3.94e-12)
    assert measured.sampler_noise == pytest.approx(0.05e-12)
    assert measured.vco_noise_dbc == -93.5
    assert "noise bench" in measured.source["noise"]
    with pytest.raises(KeyError):
        bench.noisy(params, {"dtc_jitter_ps": 3.94})


def test_chosen_codes_of_temperatures_and_draws():
    assert sorted(bench.chosen_codes({25.0: 29, 125.0: 33})) == [29, 33]
    assert sorted(bench.chosen_codes({25.0: {"low": 28, "high": 30}, -40.0: {"low": 27, "high": 29}})) == [27, 28, 29, 30]


def test_decks_with_the_bias_run_fast_low(tmp_path):
    corner = Corner("tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    (tmp_path / "cells.spice").write_text((ROOT / "blocks" / "pfd.sp").read_text()
                                          + (ROOT / "blocks" / "sampler.sp").read_text())
    decks = [bench.vco_deck(corner, [(0, 0, 0.35)]), bench.cp_deck(corner, [1], [0.1, 0.35, 0.6]),
             bench.dtc_deck(corner, [0, 1])]
    for deck in decks:
        assert "xbias " in deck
        assert "vfast fast 0 0\n" in deck
        assert "vfast fast 0 {vdd}" not in deck


def test_dtc_fine_codes_cover_the_lms_start():
    # at ss the ideal gain is 74 codes while LMS starts at 110: the start sets the reach
    coarse = {c: 300e-12 + 1.73e-12 * c for c in list(range(0, 256, 8)) + [255]}
    assert bench.dtc_fine_codes(coarse, 7.8174e9) == list(range(79))
    assert bench.dtc_fine_codes(coarse, 7.8174e9, start_gain=109.7) == list(range(115))


def test_spur_codes_past_the_measured_ones_fail():
    measured = {c: 0.0 for c in list(range(121)) + list(range(128, 256, 8)) + [255]}
    assert bench.read_past_measured(121 - 1, measured) == 120
    with pytest.raises(BenchError):
        bench.read_past_measured(121, measured)
    with pytest.raises(BenchError):
        bench.read_past_measured(3, {0: 0.0, 1: 0.0, 3: 0.0})


# DTC LOADS
def test_dtc_deck_loads_divd_with_copies_of_the_loop_inputs(tmp_path):
    corner = Corner("tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    (tmp_path / "cells.spice").write_text((ROOT / "blocks" / "pfd.sp").read_text()
                                          + (ROOT / "blocks" / "sampler.sp").read_text())
    deck = bench.dtc_deck(corner, [0])
    top = re.sub(r"^\.subckt.*?^\.ends.*?$", "", deck, flags=re.M | re.S)
    instances = [line.split() for line in top.splitlines() if line[:1] in "xX"]
    loads = sorted(words[-1] for words in instances if "divd" in words[1:-1] and words[-1] != "dtc")
    assert loads == ["pfd_input", "sampler_input"]
    assert "cload" not in deck
    assert "Ndivn1 divd_b divd vss vss nmos_lvt nfin=2 l=21n" in deck
    assert "Xdivd divd line vdd vss vss vss vss vss vdd vss sampler_delay wl={wl}" in deck


def test_dtc_deck_without_the_load_cells_fails(tmp_path):
    corner = Corner("tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    (tmp_path / "cells.spice").write_text((ROOT / "blocks" / "sampler.sp").read_text())
    with pytest.raises(BenchError):
        bench.dtc_deck(corner, [0])
    with pytest.raises(BenchError):
        bench.dtc_deck(replace(corner, netlist=tmp_path / "missing.spice"), [0])


def test_divd_input_copy_of_the_blocks():
    from model.measures import divd_input_copy
    pfd = divd_input_copy((ROOT / "blocks" / "pfd.sp").read_text(), "pfd")
    assert pfd[0] == ".subckt pfd_input divd vdd vss wl=1" and pfd[-1] == ".ends pfd_input"
    assert [line.split()[0] for line in pfd[1:-1]] == ["Ndivn1", "Ndivp1", "Ndivn2", "Ndivp2", "Cdivd_b",
                                                       "Cdivd_clock"]
    sampler = divd_input_copy((ROOT / "blocks" / "sampler.sp").read_text(), "sampler")
    assert len(sampler) == 3 and sampler[1].split()[:2] == ["Xdivd", "divd"]


@pytest.mark.parametrize("edits", [[("Ndivn1 divd_b divd", "Ndivn1 divd_b ref"),
                                    ("Ndivp1 divd_b divd", "Ndivp1 divd_b ref")],
                                   [(".subckt pfd ", ".subckt pfd2 ")]])
def test_divd_input_copy_garbled_fails(edits):
    from model.measures import divd_input_copy
    text = (ROOT / "blocks" / "pfd.sp").read_text()
    for old, new in edits:
        text = text.replace(old, new)
    with pytest.raises(MeasureError):
        divd_input_copy(text, "pfd")


# RUN ORDER OF THE OSCILLATOR DECK
def test_run_order_of_the_centre_points():
    points = [(r, b, 0.35) for r in range(4) for b in (0, 7, 15)]
    order, slower = bench.run_order(points)
    assert [points[k][:2] for k in order[:4]] == [(0, 15), (0, 7), (0, 0), (1, 15)]
    assert slower[0] is None
    assert points[slower[3]][:2] == (0, 15) and points[slower[4]][:2] == (1, 15)


@pytest.mark.parametrize("reverse", [False, True])
def test_run_order_refers_to_points_no_faster(reverse):
    points = [(0, 4, v) for v in (0.1, 0.2, 0.3)] + [(1, 4, 0.35), (1, 3, 0.35)]
    if reverse:
        points = points[::-1]
    order, slower = bench.run_order(points)
    assert sorted(order) == list(range(len(points)))
    for position, (k, j) in enumerate(zip(order, slower)):
        if j is None:
            continue
        assert j in order[:position]
        assert points[j][0] <= points[k][0] and points[j][1] >= points[k][1] and points[j][2] <= points[k][2]
    assert [points[k] for k in order][:3] == [(0, 4, 0.1), (0, 4, 0.2), (0, 4, 0.3)]


def test_sampler_searches_end_at_one_resolution():
    ends = {2 * span / 2 ** tries for span, tries in bench.SAMPLER_SEARCHES}
    assert len(ends) == 1 and ends.pop() == pytest.approx(0.0586e-12, rel=1e-2)
    assert bench.SAMPLER_SEARCHES[0][0] < bench.SAMPLER_SEARCHES[1][0]


# BIAS START OF THE DTC DECKS
def test_bias_nodes_of_the_block():
    nodes = bench.bias_nodes((ROOT / "blocks" / "bias.sp").read_text())
    assert "xbias.nbias" in nodes and "xbias.pbias" in nodes
    assert not any(node.split(".")[1] in ("ib_cp", "ib_dtc", "vmid", "vdd", "vss", "fast") for node in nodes)


def test_bias_nodes_without_the_block_fail():
    with pytest.raises(BenchError):
        bench.bias_nodes((ROOT / "blocks" / "pfd.sp").read_text())


# DTC RUNS AGAIN WHERE AN OPERATING POINT FAILED
def fake_runs(tmp_path, monkeypatch, outcomes):
    """ngspice stand-in: each call takes the next outcome, a dict of printed
    delays and the error text it leaves (None for a clean run)."""
    calls = []

    def ngspice(corner, name, deck, names, may_fail=()):
        printed, error = outcomes[len(calls)]
        calls.append((name, deck))
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("".join(f"d{c} = {v:.6E}\n" for c, v in printed.items()) + "RUN COMPLETE\n")
        (folder / "run.err").write_text(error or "")
        if error or any(n[1:].isdigit() and int(n[1:]) not in printed for n in names):
            raise BenchError(f"failed: {name}")
        return {f"d{c}": v for c, v in printed.items()}

    monkeypatch.setattr(bench, "ngspice", ngspice)
    monkeypatch.setattr(bench, "bias_start", lambda corner, name: ".ic v(xbias.nbias)=0.27")
    monkeypatch.setattr(bench, "dtc_deck", lambda corner, codes, start=None: f"{codes} {start}")
    return calls


def test_dtc_codes_whose_operating_point_failed_run_again(tmp_path, monkeypatch):
    corner = Corner("ff", 0.735, -40.0, 0.8, 0.8, tmp_path / "h", tmp_path / "n", tmp_path)
    failed = "Error: Transient op failed, timestep too small\n"
    calls = fake_runs(tmp_path, monkeypatch, [({0: 2.3e-10, 16: 2.5e-10}, failed), ({8: 2.4e-10}, None)])
    values = bench.run_dtc(corner, "dtc_coarse", [0, 8, 16])
    assert values == pytest.approx({0: 2.3e-10, 8: 2.4e-10, 16: 2.5e-10})
    assert calls[1] == ("dtc_coarse_ic", "[8] .ic v(xbias.nbias)=0.27")


def test_dtc_runs_fail_on_another_error_or_on_every_start(tmp_path, monkeypatch):
    corner = Corner("ff", 0.735, -40.0, 0.8, 0.8, tmp_path / "h", tmp_path / "n", tmp_path)
    fake_runs(tmp_path, monkeypatch, [({0: 2.3e-10}, "Error: singular matrix\n")])
    with pytest.raises(BenchError):
        bench.run_dtc(corner, "dtc_a", [0, 8])
    failed = "Error: Transient op failed, timestep too small\n"
    fake_runs(tmp_path, monkeypatch, [({0: 2.3e-10}, failed), ({}, failed), ({}, failed)])
    with pytest.raises(BenchError):
        bench.run_dtc(corner, "dtc_b", [0, 8])
