import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.loop import Loop
from model.noise import NoiseError, Profile

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise as bench  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


class HighPass:
    """A stand-in loop: 1 - H is an ideal first-order high-pass of corner fc."""

    def __init__(self, corner, n=25.536):
        self.corner = corner
        self.n = n

    def error_transfer(self, f):
        f = np.asarray(f, dtype=float)
        return 1j * f / (self.corner + 1j * f)

    def closed_loop(self, f):
        return 1 - self.error_transfer(f)


def flat(level, kind="vco", name="flat"):
    f = np.logspace(3, 9, 61)
    return Profile(name, kind, f, np.full_like(f, level))


# INTEGRATION
def test_white_phase_noise_integrates_to_known_rms():
    level = 1e-12
    jitter = noise.rj_ps([flat(level)], HighPass(1e-3))
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * 7.98e9) / PS
    assert jitter.total_ps == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_through_high_pass():
    a, corner = 1e2, 4e6
    f = np.logspace(3, 9, 601)
    profile = Profile("walk", "vco", f, a / f ** 2)
    jitter = noise.rj_ps([profile], HighPass(corner))
    phase2 = a / corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    expected = math.sqrt(phase2) / (2 * math.pi * 7.98e9) / PS
    assert jitter.total_ps == pytest.approx(expected, rel=2e-3)


def test_factor_two_in_profile_moves_rj_by_root_two():
    loop = Loop(1.5e9, 80e-6, 3.7e3, 88e-12, 2.9e-12)
    f = np.logspace(3, 9, 61)
    profile = Profile("ring", "vco", f, 1e2 / f ** 2 + 1e8 / f ** 3)
    single = noise.rj_ps([profile], loop).total_ps
    double = noise.rj_ps([profile.scaled(2)], loop).total_ps
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_sources_add_in_power():
    loop = Loop(1.5e9, 80e-6, 3.7e3, 88e-12, 2.9e-12)
    one, two = flat(1e-13, name="one"), flat(3e-13, "input", name="two")
    jitter = noise.rj_ps([one, two], loop)
    assert jitter.total_ps ** 2 == pytest.approx(
        jitter.by_source_ps["one"] ** 2 + jitter.by_source_ps["two"] ** 2, rel=1e-12)


def test_input_source_is_multiplied_by_n_in_band():
    f = np.logspace(3, 9, 61)
    profile = Profile("pump", "input", f, np.full_like(f, 1e-14))
    loop = HighPass(1e12)            # H = 1 everywhere in the band
    jitter = noise.rj_ps([profile], loop)
    expected = 25.536 * math.sqrt(1e-14 * (1e8 - 1e4)) / (2 * math.pi * 7.98e9) / PS
    assert jitter.total_ps == pytest.approx(expected, rel=1e-3)


def test_vco_source_is_suppressed_in_band_and_input_source_is_not():
    loop = Loop(1.5e9, 80e-6, 3.7e3, 88e-12, 2.9e-12)
    f = np.array([1e4])
    assert noise.output_transfer("vco", loop, f)[0] < 1e-3
    assert noise.output_transfer("input", loop, f)[0] == pytest.approx(loop.n ** 2, rel=1e-3)


# CONVERSIONS
def test_frequency_noise_to_phase_noise():
    # 50 Hz/rtHz at 1 MHz is S_phi = 2.5e-9 rad^2/Hz, L = -89.03 dBc/Hz
    s_phi = noise.phase_from_frequency(1e6, 50.0 ** 2)
    assert s_phi == pytest.approx(2.5e-9, rel=1e-12)
    assert noise.l_dbc(s_phi) == pytest.approx(-89.03, abs=0.01)


def test_l_and_s_phi_round_trip():
    assert noise.s_phi_of_l(-90.0) == pytest.approx(2e-9, rel=1e-12)
    assert noise.l_dbc(noise.s_phi_of_l(-117.5)) == pytest.approx(-117.5, abs=1e-9)


def test_timing_noise_to_phase():
    assert noise.timing_to_phase(1e-30, 312.5e6) == pytest.approx((2 * math.pi * 312.5e6) ** 2 * 1e-30)


def test_profile_is_not_extrapolated():
    with pytest.raises(NoiseError):
        flat(1e-12).at(2e9)


def test_bad_profiles_fail():
    f = np.logspace(3, 9, 5)
    with pytest.raises(NoiseError):
        Profile("x", "vco", f, np.array([1, 1, np.nan, 1, 1.0]))
    with pytest.raises(NoiseError):
        Profile("x", "output", f, np.ones(5))
    with pytest.raises(NoiseError):
        Profile("x", "vco", f[::-1], np.ones(5))
    with pytest.raises(NoiseError):
        noise.rj_ps([flat(1e-12), flat(1e-12)], HighPass(1e6))


# WORST PICKS
def test_worst_corner_in_both_orders():
    assert noise.worst_corner({"tt": 1.2, "ss": 2.5, "ff": 0.9}) == "ss"
    assert noise.worst_corner({"ff": 0.9, "ss": 2.5, "tt": 1.2}) == "ss"
    assert noise.worst_corner({"ss": 0.9, "tt": 2.5}) == "tt"
    with pytest.raises(NoiseError):
        noise.worst_corner({"tt": float("nan")})


def test_worst_source_in_both_orders():
    loop = Loop(1.5e9, 80e-6, 3.7e3, 88e-12, 2.9e-12)
    small, large = flat(1e-14, name="small"), flat(1e-12, name="large")
    assert noise.rj_ps([small, large], loop).worst_source() == "large"
    assert noise.rj_ps([large, small], loop).worst_source() == "large"


# RING SENSITIVITY
def synthetic_edges(period, count, kicks, shifts):
    edges = np.arange(count) * period + 0.3 * period
    kicked = edges.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[edges > kick] += shift
    return edges, kicked


def test_isf_from_edges_known_answer():
    period, charge = 125e-12, 2e-15
    kicks = 24 * period + np.arange(8) * 6.618 * period
    shifts = np.array([-0.2, 0.1, 0.3, -0.05, 0.0, 0.25, -0.3, 0.15]) * 1e-12
    edges, kicked = synthetic_edges(period, 120, kicks, shifts)
    phases, h = bench.isf_from_edges(edges, kicked, kicks, charge)
    expected_phase = ((kicks - 0.3 * period) / period) % 1
    order = np.argsort(expected_phase)
    assert phases == pytest.approx(expected_phase[order], abs=1e-9)
    # a delay (positive shift) is a phase lag: negative h
    assert h == pytest.approx(-2 * math.pi * shifts[order] / period / charge, rel=1e-6)


def test_isf_with_kicks_of_both_signs():
    period, charge = 125e-12, 2e-15
    kicks = 24 * period + np.arange(6) * 6.618 * period
    signs = bench.kick_signs(6)
    h_true = np.array([1.0, -0.5, 2.0, 0.3, -1.0, 0.8]) * 1e13
    shifts = -h_true * signs * charge * period / (2 * math.pi)
    edges, kicked = synthetic_edges(period, 100, kicks, shifts)
    phases, h = bench.isf_from_edges(edges, kicked, kicks, charge * signs)
    order = np.argsort(((kicks - 0.3 * period) / period) % 1)
    assert h == pytest.approx(h_true[order], rel=1e-6)


@pytest.mark.parametrize("spacing", [4.618, 6.618])
def test_isf_at_the_bench_spacing_and_the_old_one(spacing):
    period, charge = 125e-12, 2e-15
    kicks = 24 * period + np.arange(8) * spacing * period
    shifts = np.array([0.2, -0.1, 0.3, -0.05, 0.4, -0.25, 0.3, -0.15]) * 1e-12
    edges, kicked = synthetic_edges(period, 120, kicks, shifts)
    phases, h = bench.isf_from_edges(edges, kicked, kicks, charge)
    order = np.argsort(((kicks - 0.3 * period) / period) % 1)
    assert h == pytest.approx(-2 * math.pi * shifts[order] / period / charge, rel=1e-6)
    assert bench.KICK_SPACING == 4.618


def test_isf_fails_on_kicks_without_clean_edges_between():
    period = 125e-12
    kicks = 24 * period + np.arange(6) * 3.3 * period
    edges, kicked = synthetic_edges(period, 80, kicks, np.full(6, 0.1e-12))
    with pytest.raises(bench.BenchError):
        bench.isf_from_edges(edges, kicked, kicks, 2e-15)


def test_isf_fails_on_a_lost_edge():
    period = 125e-12
    kicks = 24 * period + np.arange(4) * 6.618 * period
    edges, kicked = synthetic_edges(period, 80, kicks, np.zeros(4))
    with pytest.raises(bench.BenchError):
        bench.isf_from_edges(edges, np.delete(kicked, 40), kicks, 2e-15)


def test_ring_spectrum_white_and_flicker_corner():
    f = np.array([1e5, 1e6, 1e7])
    white = 4e3                      # rad^2/s^2/Hz, h^2 S
    terms = np.array([30.0, 40.0])   # h sqrt(S_fl) at 1 MHz, adds to 2500
    s_phi, flicker = bench.ring_spectrum(white, terms, f)
    assert flicker == pytest.approx(2500)
    assert s_phi[1] == pytest.approx((4e3 + 2500) / (2 * math.pi * 1e6) ** 2)
    assert bench.flicker_corner(white, flicker) == pytest.approx(1e6 * 2500 / 4e3)


# DTC
def dtc_case(ramp_own=0.0, start_own=0.0, ramp_bias=0.0, start_bias=0.0):
    f = np.logspace(3, 12, 91)
    ones = np.ones_like(f)
    return {"slope": 0.5e9, "ramp_time": 442e-12, "current": 12e-6,
            "spectra": {"current": (f, ramp_bias * ones, ramp_own * ones),
                        "start": (f, start_bias * ones, start_own * ones),
                        "threshold": (f, 0 * ones, 0 * ones)}}


def test_white_ramp_current_gives_known_edge_jitter():
    s_i = 1e-24
    f, parts = bench.dtc_timing(dtc_case(ramp_own=s_i))
    sigma = math.sqrt(bench.integrate(f, parts["ramp"]))
    assert sigma == pytest.approx(math.sqrt(s_i * 442e-12 / 2) / 12e-6, rel=0.01)


def test_start_level_noise_over_slope():
    s_v = 1e-16
    f, parts = bench.dtc_timing(dtc_case(start_own=s_v))
    assert parts["start"][0] == pytest.approx(s_v / 0.5e9 ** 2)


def test_bias_shares_add_in_amplitude():
    f, parts = bench.dtc_timing(dtc_case(ramp_bias=1e-24, start_bias=1e-16))
    ramp = (442e-12 / 12e-6) ** 2 * 1e-24 * np.sinc(f[0] * 442e-12) ** 2
    start = 1e-16 / 0.5e9 ** 2
    assert parts["bias"][0] == pytest.approx((math.sqrt(ramp) + math.sqrt(start)) ** 2, rel=1e-9)


def test_sampling_keeps_the_variance_of_white_noise():
    f = np.logspace(3, 12, 181)
    level = 1e-30
    folded = bench.sampled(f, np.full_like(f, level), np.array([1e6, 3e7]))
    assert folded == pytest.approx(2 * level * 1e12 / 312.5e6, rel=0.01)


# NGSPICE OUTPUT
def test_noise_print_is_read():
    plot = bench.read_raw(CASES / "noise_print.txt")[0]
    assert plot["frequency"][0] == pytest.approx(1e3)
    assert plot["frequency"].size == 7
    devices = [bench.Device("n.xbias.ncp", "n", ("ib_cp", "pbias", "vdd", "vdd"))]
    total, flicker = bench.device_noise(plot, devices, "case")["n.xbias.ncp"]
    assert np.all(total >= flicker)


def test_garbled_noise_print_fails():
    with pytest.raises(bench.BenchError):
        bench.read_raw(CASES / "noise_print_garbled.txt")


def test_truncated_noise_print_fails(tmp_path):
    text = (CASES / "noise_print.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw(short)


def test_missing_noise_print_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "absent.txt")


def test_missing_device_fails():
    plot = bench.read_raw(CASES / "noise_print.txt")[0]
    with pytest.raises(bench.BenchError):
        bench.device_noise(plot, [bench.Device("n.xbias.nabsent", "n", ())], "case")


def test_log_without_completion_fails():
    with pytest.raises(spice.BenchError):
        spice.check_log("Circuit: x\nnoise simulation(s) aborted\n", "case")
    with pytest.raises(spice.BenchError):
        spice.check_log("Circuit: x\n", "case")
    with pytest.raises(spice.BenchError):
        spice.check_log("Error: no such vector onoise\nRUN COMPLETE\n", "case")
    with pytest.raises(spice.BenchError):
        spice.check_log("Warning from checkvalid: vector x is not available or has zero length.\n"
                        "RUN COMPLETE\n", "case")
    assert spice.check_log("Circuit: x\nRUN COMPLETE\n", "case")


def test_echoed_figures_must_be_numbers():
    assert spice.figures("header_current = 2.1e-3\n", ["header_current"]) == {"header_current": 2.1e-3}
    with pytest.raises(spice.BenchError):
        spice.figures("header_current = nan\n", ["header_current"])
    with pytest.raises(spice.BenchError):
        spice.figures("", ["header_current"])


# NETLIST
def test_flatten_names_and_nodes():
    cells = bench.read_netlist(ROOT / "tests" / "cases" / "noise_netlist.sp")
    nets = {"a": "osc", "supply": "vsup", "vss": "0"}
    devices = {d.name: d for d in bench.flatten(cells, "top", "xtop", nets)}
    assert devices["n.xtop.xinner.nup"].nodes == ("xtop.mid", "osc", "vsup", "vsup")
    assert devices["r.xtop.rload"].nodes == ("xtop.mid", "0")
    assert bench.instance(cells, "top", "xtop", nets) == "xtop osc vsup 0 top"
    with pytest.raises(bench.BenchError):
        bench.instance(cells, "top", "xtop", {"a": "osc"})


def test_passive_values():
    params = {"rscale": 1.2, "cscale": 0.8}
    assert bench.passive("{3.477k*rscale}", params) == pytest.approx(4172.4)
    assert bench.passive("{92.28p*cscale}", params) == pytest.approx(73.824e-12)
    with pytest.raises(bench.BenchError):
        bench.passive("{1k*lscale}", params)


def test_edges_cross_the_middle_of_a_low_swing():
    time = np.linspace(0, 2e-9, 4001)
    supply = 0.34                   # the ring's swing at ss tops out near VDD/2
    wave = 0.5 * supply * (1 + np.sin(2 * np.pi * 7.2e9 * time))
    level = bench.mid_level(time, wave, 0.2e-9)
    assert level == pytest.approx(0.17, abs=1e-3)
    edges = bench.crossings(time, wave, level)
    assert bench.mean_frequency(edges, 0.2e-9) == pytest.approx(7.2e9, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.mid_level(time, wave, 3e-9)


def test_band_candidates_bracket_the_target():
    # range 0 falls from 9.5 to 5.9 GHz over the bands, 7.98 GHz near band 4
    table = {(0, 0): 9.52e9, (0, 5): 7.61e9, (0, 10): 6.29e9, (0, 15): 5.3e9,
             (1, 0): 11.2e9, (1, 5): 9.06e9, (1, 10): 7.53e9, (1, 15): 6.42e9}
    wanted = bench.band_candidates(table, [0, 1])
    assert (0, 4) in wanted and (0, 3) in wanted
    assert (1, 8) in wanted and (1, 9) in wanted
    assert all(pair not in table for pair in wanted)
    with pytest.raises(bench.BenchError):
        bench.band_candidates({(0, 0): 6e9, (0, 5): 7e9}, [0])


# EXCESS CHANNEL NOISE AND FIGURE OF MERIT
def card_and_header(tmp_path, card_text):
    card = tmp_path / "kit.pm"
    card.write_text(card_text)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {card}\n.option seed=1\n.temp 25\n.param vdd=0.7\n")
    return header


def test_excess_header_sets_ntnoi_on_every_model(tmp_path):
    card = (".model nmos_lvt bsimcmg_va type = 1\n+version = 107\n"
            ".model pmos_lvt bsimcmg_va type = -1\n+version = 107\n")
    header = card_and_header(tmp_path, card)
    path = bench.excess_header(header, tmp_path / "excess")
    text = path.read_text()
    assert ".temp 25" in text and str(tmp_path / "kit.pm") not in text
    copied = (tmp_path / "excess" / "excess_kit.pm").read_text().splitlines()
    assert copied.count("+ntnoi = 2") == 2
    for index, line in enumerate(copied):
        if line.startswith(".model"):
            assert copied[index + 1] == "+ntnoi = 2"
    assert (tmp_path / "kit.pm").read_text() == card


def test_excess_header_needs_a_bsimcmg_card(tmp_path):
    header = card_and_header(tmp_path, ".model r1 r\n")
    with pytest.raises(spice.BenchError):
        bench.excess_header(header, tmp_path / "excess")


def test_excess_header_refuses_a_card_that_sets_ntnoi(tmp_path):
    header = card_and_header(tmp_path, ".model nmos_lvt bsimcmg_va type = 1\n+ntnoi = 1\n")
    with pytest.raises(spice.BenchError):
        bench.excess_header(header, tmp_path / "excess")


def test_ring_figure_of_merit_known_answer():
    # N22's ring: -94.6 dBc/Hz at 1 MHz, 7.98 GHz, 5.44 mA from 0.7 V
    assert bench.ring_fom(-94.6, 7.98e9, 5.44e-3 * 0.7) == pytest.approx(166.83, abs=0.01)
    # twice the power costs 3 dB, 6 dB more noise costs 6 dB
    assert bench.ring_fom(-94.6, 7.98e9, 2 * 5.44e-3 * 0.7) == pytest.approx(166.83 - 3.01, abs=0.01)
    assert bench.ring_fom(-88.6, 7.98e9, 5.44e-3 * 0.7) == pytest.approx(166.83 - 6.0, abs=0.01)
    with pytest.raises(spice.BenchError):
        bench.ring_fom(-94.6, 7.98e9, 0.0)


def test_profiles_round_trip_through_a_case():
    profiles = [flat(1e-12, "vco", "ring"), flat(1e-15, "input", "dtc")]
    back = noise.profiles_from_json(noise.profiles_to_json(profiles))
    assert [(p.name, p.kind) for p in back] == [("ring", "vco"), ("dtc", "input")]
    assert np.allclose(back[0].s_phi, 1e-12)
    with pytest.raises(NoiseError):
        noise.profiles_from_json([{"name": "ring", "kind": "vco", "frequency": [1e3, 1e9]}])
    with pytest.raises(NoiseError):
        noise.profiles_from_json([])


# KICK PLACEMENT
def test_ring_period_from_edges():
    edges = 1e-9 + np.arange(40) * 125.4e-12
    assert bench.ring_period(edges, 2e-9) == pytest.approx(125.4e-12)
    with pytest.raises(bench.BenchError):
        bench.ring_period(edges[:12], 2e-9)


def largest_phase_gap(period, kicks, first_edge):
    phases = np.sort(((kicks - first_edge) / period) % 1)
    return float(np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))))


@pytest.mark.parametrize("spacing", [4.618, 6.618])
def test_kicks_on_the_true_period_fill_the_cycle(spacing, monkeypatch):
    monkeypatch.setattr(bench, "KICK_SPACING", spacing)
    period = 124.36e-12
    kicks = bench.kick_times(period, bench.SETTLE_CYCLES * period)
    assert largest_phase_gap(period, kicks, 0.0) < 0.1


def test_kicks_on_a_guessed_period_can_bunch(monkeypatch):
    # tt in the check run of a44209f: the ring at 124.36 ps, the kicks placed on 125.31 ps
    monkeypatch.setattr(bench, "KICK_SPACING", 6.618)
    guess = 1 / 7.98e9
    kicks = bench.kick_times(guess, bench.SETTLE_CYCLES * guess)
    assert largest_phase_gap(124.36e-12, kicks, 0.0) > 0.25
