import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import spice  # noqa: E402

VCO = loop.PERIOD / loop.RATIO


# MEASURES PARSER
def test_measures_reads_meas_and_echo_lines():
    text = ("first               =  1.047657e-09\n"
            "supply              = -1.2e-03 from=  9.8e-09 to=  1.3e-08\n"
            "f3 = 8.9899E+09\n"
            "vctrl_end = .35\n"
            "unrelated = words\n")
    values = spice.figures(text, ["first", "supply", "f3", "vctrl_end"])
    assert values == {"first": 1.047657e-09, "supply": -1.2e-03, "f3": 8.9899e9,
                      "vctrl_end": 0.35}


@pytest.mark.parametrize("line", ["f3 = nan", "f3 = 1.2.3", "f3 =", "f3 = 5e", "f3 = --1"])
def test_measures_refuses_an_unreadable_figure(line):
    with pytest.raises(spice.BenchError):
        spice.figures(line + "\n", ["f3"])


def test_measures_refuses_a_missing_figure():
    with pytest.raises(spice.BenchError):
        spice.figures("first = 1e-9\n", ["first", "last"])


# PRE-RUN FREQUENCY
def test_pre_run_frequency_known_answer():
    values = {"vco_first": 4e-9, "vco_last": 4e-9 + 60 / 8e9}
    assert loop.pre_run_frequency(values, 60) == pytest.approx(8e9, rel=1e-12)
    # counting twice the periods over the same span reads twice the frequency
    assert loop.pre_run_frequency(values, 120) == pytest.approx(16e9, rel=1e-12)


def test_pre_run_frequency_refuses_swapped_or_missing_edges():
    with pytest.raises(loop.BenchError):
        loop.pre_run_frequency({"vco_first": 5e-9, "vco_last": 4e-9}, 60)
    with pytest.raises(loop.BenchError):
        loop.pre_run_frequency({"vco_first": float("nan"), "vco_last": 4e-9}, 60)
    with pytest.raises(loop.BenchError):
        loop.pre_run_frequency({"vco_first": 4e-9, "vco_last": 5e-9}, 0)
    with pytest.raises(KeyError):
        loop.pre_run_frequency({"vco_first": 4e-9}, 60)


# DTC LINE AND GAIN WORD
def test_dtc_gain_known_answer():
    delays = {code: 300e-12 + code * 1.1e-12 for code in loop.DTC_CODES}
    t0, lsb, word = loop.dtc_gain(delays, VCO)
    assert t0 == pytest.approx(300e-12, rel=1e-9)
    assert lsb == pytest.approx(1.1e-12, rel=1e-9)
    assert word == round(VCO / 1.1e-12 * 64)
    assert word / 64 == pytest.approx(113.64, abs=0.01)
    # twice the LSB halves the word
    doubled = {code: 300e-12 + code * 2.2e-12 for code in loop.DTC_CODES}
    assert loop.dtc_gain(doubled, VCO)[2] == pytest.approx(word / 2, abs=1)


def test_dtc_gain_fits_through_a_bow():
    # a parabola symmetric about mid-scale leaves the slope alone
    delays = {code: 300e-12 + code * 1.1e-12 + 0.7e-12 * ((code - 127.5) / 127.5) ** 2
              for code in range(256)}
    assert loop.dtc_gain(delays, VCO)[1] == pytest.approx(1.1e-12, rel=1e-6)


def test_dtc_gain_refuses_a_falling_or_short_line():
    falling = {code: 600e-12 - code * 1.1e-12 for code in loop.DTC_CODES}
    with pytest.raises(loop.BenchError):
        loop.dtc_gain(falling, VCO)
    with pytest.raises(loop.BenchError):
        loop.dtc_gain({0: 300e-12}, VCO)
    with pytest.raises(loop.BenchError):
        loop.dtc_gain({0: 300e-12, 255: float("nan")}, VCO)
    with pytest.raises(loop.BenchError):
        loop.dtc_gain({0: 300e-12, 255: 300.1e-12}, VCO)  # the word would overflow 8.6 bits


# K_VCO AND LOCK VCTRL
def linear_table(kvco, lock=0.33, points=(0.1, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6)):
    return [(v, loop.F_TARGET + kvco * (v - lock)) for v in points]


def test_lock_point_known_answer_in_any_order():
    vctrl, kvco = loop.lock_point(linear_table(6e9), loop.F_TARGET)
    assert vctrl == pytest.approx(0.33, abs=1e-9)
    assert kvco == pytest.approx(6e9, rel=1e-9)
    shuffled = list(reversed(linear_table(6e9)))
    assert loop.lock_point(shuffled, loop.F_TARGET) == pytest.approx((vctrl, kvco))
    # twice the gain about a lock point that is not on a table point
    vctrl, kvco = loop.lock_point(linear_table(12e9, lock=0.32), loop.F_TARGET)
    assert (vctrl, kvco) == pytest.approx((0.32, 12e9))


def test_lock_point_refuses_a_falling_short_or_missing_table():
    falling = [(v, loop.F_TARGET - 6e9 * (v - 0.33)) for v in (0.1, 0.3, 0.35, 0.5)]
    with pytest.raises(loop.BenchError):
        loop.lock_point(falling, loop.F_TARGET)
    with pytest.raises(loop.BenchError):
        loop.lock_point(linear_table(6e9)[:2], loop.F_TARGET)
    with pytest.raises(loop.BenchError):
        loop.lock_point(linear_table(6e9, lock=0.7), loop.F_TARGET)


def test_band_choice_in_both_orders():
    frequencies = {(0, 4): 8.3e9, (0, 5): 8.05e9, (0, 6): 7.8e9, (1, 0): 7.99e9}
    # range 1 holds one band that does not span the target, range 0 does
    assert loop.choose_band(frequencies, 8.0e9) == (0, 5)
    reordered = dict(reversed(list(frequencies.items())))
    assert loop.choose_band(reordered, 8.0e9) == (0, 5)
    with pytest.raises(loop.BenchError):
        loop.choose_band({}, 8.0e9)


# REFERENCE PLACEMENT
def test_placed_reference_late_and_early():
    delayed = [1.0e-9, 4.2e-9, 7.4e-9, 10.6e-9]
    first, third = loop.placed_reference(delayed, 20e-12)
    assert third == pytest.approx(10.6e-9 - 20e-12)
    assert first == pytest.approx(third - 2 * loop.PERIOD)
    first, third = loop.placed_reference(delayed, -20e-12)
    assert third == pytest.approx(10.6e-9 + 20e-12)
    with pytest.raises(loop.BenchError):
        loop.placed_reference(delayed[:3], 20e-12)


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_settling_run_holds_the_model_window_and_its_lock_window(step):
    import edges
    third = 9.2e-9
    stop = loop.run_stop(third, loop.SETTLING_CYCLES)
    reference = [third + k * loop.PERIOD for k in range(-2, 200) if third + k * loop.PERIOD < stop]
    delayed = [edge + step * 0.9 ** max(k - 2, 0) for k, edge in enumerate(reference)]
    log = edges.EdgeLog(reference, [edge for edge in delayed if edge < stop], [], [])
    errors = edges.phase_errors(log, third - 0.5 * loop.PERIOD, loop.PERIOD)
    assert len(errors) == loop.STEP_WINDOW + 1
    assert errors[0][1] == pytest.approx(step)
    # lock is judged on the last 16, cycles 65 to 80, inside the model's window
    window = errors[-edges.LOCK_WINDOW:]
    assert window[0][0] == pytest.approx(third + 65 * loop.PERIOD)
    assert window[-1][0] == pytest.approx(third + loop.STEP_WINDOW * loop.PERIOD)


def pulses_of(source):
    values = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))[1:]
    return [(points[index][0], points[index + 2][0]) for index in range(0, len(points), 4)]


def test_reference_pairs_every_divider_edge_of_the_start_up():
    first, step = 5.534e-9, 20e-12
    delayed = [0.311e-9, 2.579e-9, first + step, first + step + loop.PERIOD]
    leads = loop.lead_references(delayed, first, step)
    assert leads == pytest.approx([2.579e-9 - step])
    # an edge before the lone pulse pairs with it, not with a lead
    assert loop.lead_references([0.9e-9, 2.579e-9], first, step) == pytest.approx([2.559e-9])
    pulses = pulses_of(loop.reference_source(0.7, first, first + 1.5 * loop.PERIOD, leads))
    rises = [rise for rise, _ in pulses]
    assert rises == pytest.approx([loop.WAKE_REFERENCE, 2.559e-9, first, first + loop.PERIOD])
    assert pulses[0][1] == pytest.approx(loop.WAKE_REFERENCE + loop.WAKE_WIDTH)
    assert all(fall < later for (_, fall), later in zip(pulses, rises[1:]))
    assert pulses[2][1] - pulses[2][0] == pytest.approx(loop.PERIOD / 2)


def corners_of(line):
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    return [float(t) for t in words[0::2]], [float(v) for v in words[1::2]]


def test_sampler_breakpoints_cover_the_window_after_each_rise():
    times, values = corners_of(loop.sampler_breakpoints([1e-9, 1e-9 + loop.PERIOD], 10e-9))
    assert times[0] == 0 and set(values) == {0.0}
    window = [t for t in times[1:] if t < 2e-9]
    assert len(window) == 141
    assert window[0] == pytest.approx(1.06e-9) and window[-1] == pytest.approx(1.2e-9)
    assert all(b - a == pytest.approx(1e-12) for a, b in zip(window, window[1:]))
    assert len(times) == 1 + 2 * 141
    assert all(b > a for a, b in zip(times, times[1:]))


def test_sampler_breakpoints_merge_close_rises_and_stop_at_the_run_end():
    times, _ = corners_of(loop.sampler_breakpoints([1e-9, 1.05e-9], 10e-9))
    assert len(times) == 1 + 191 and all(b > a for a, b in zip(times, times[1:]))
    times, _ = corners_of(loop.sampler_breakpoints([1e-9], 1.1e-9))
    assert max(times) < 1.1e-9
    with pytest.raises(loop.BenchError):
        loop.sampler_breakpoints([1e-9], 1e-9)
    with pytest.raises(loop.BenchError):
        loop.sampler_breakpoints([], 1e-9)


def test_reference_rises_are_the_source_edges():
    rises = loop.reference_rises(2.6e-9, 9.1e-9, [1.5e-9])
    assert rises == pytest.approx([loop.WAKE_REFERENCE, 1.5e-9, 2.6e-9, 5.8e-9, 9.0e-9])
    pulses = pulses_of(loop.reference_source(0.7, 2.6e-9, 9.1e-9, [1.5e-9]))
    assert [rise for rise, _ in pulses] == pytest.approx(rises)
    assert loop.SAMPLER_BREAK_CORNERS == ("ff",)


def test_reference_edges_out_of_order_fail():
    with pytest.raises(loop.BenchError):
        loop.reference_source(0.7, 2.6e-9, 9e-9, leads=[2.59e-9])


# START POINT
RAW = """Title: closed loop, start_point run
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(vctrl)\tvoltage
\t3\tv(n.xring.nup#di)\tvoltage
\t4\tv(xmmd.xfirst.tb)\tvoltage
Values:
 0\t0.000000000000000e+00
\t7.000000000000000e-01
\t3.912400000000000e-01
\t1.000000000000000e-02
\t6.990000000000000e-01
 1\t2.000000000000000e-12
\t7.000000000000000e-01
\t3.900000000000000e-01
\t1.000000000000000e-02
\t6.000000000000000e-01
"""


def test_first_point_reads_the_node_voltages_at_time_zero(tmp_path):
    (tmp_path / "point.raw").write_text(RAW)
    assert loop.first_point(tmp_path / "point.raw") == (("vctrl", 0.39124),
                                                         ("xmmd.xfirst.tb", 0.699))


@pytest.mark.parametrize("broken", [RAW.replace("No. Variables: 5", "No. Variables: x"),
                                    RAW.split("Values:")[0], "",
                                    RAW.replace("3.912400000000000e-01", "nan")])
def test_first_point_refuses_a_garbled_file(broken, tmp_path):
    (tmp_path / "point.raw").write_text(broken)
    with pytest.raises(loop.BenchError):
        loop.first_point(tmp_path / "point.raw")


# PUMP CURRENT
def test_pump_currents_known_answer_and_sign():
    values = {"up0": 10e-6, "dn0": -9e-6, "up1": 20e-6, "dn1": -22e-6}
    assert loop.pump_currents(values, range(2)) == pytest.approx({0: 9.5e-6, 1: 21e-6})
    with pytest.raises(loop.BenchError):
        loop.pump_currents({"up0": -10e-6, "dn0": 9e-6}, range(1))
    # a code that is off is left out, whatever the sign of its leakage
    off = {"up0": -1e-12, "dn0": 2e-12, "up1": 20e-6, "dn1": -22e-6}
    assert loop.pump_currents(off, range(2)) == pytest.approx({1: 21e-6})
    with pytest.raises(KeyError):
        loop.pump_currents({"up0": 10e-6}, range(1))


# DIVIDER FIT
def divider_reference(delay=40e-12, clock=125e-12, high=16):
    edge = 5e-9
    return {"clock": clock, f"div{loop.DIVIDER_TEST_EDGE}": edge, "last_clk": edge - delay,
            "fall": edge + high * clock}


def test_divider_fit_known_answer():
    tested = {1.5: 27.0, 2.5: 25.0, 3.5: 26.0, 4.5: 26.0, 5.5: 26.0}
    fit = loop.divider_fit(divider_reference(), tested)
    assert fit.delay == pytest.approx(40e-12)
    assert fit.high_count == 16
    assert fit.read_offset == pytest.approx(3.0)
    assert fit.sample_count == 25 - 3
    assert loop.divider_fit(divider_reference(high=8), tested).high_count == 8


def test_divider_fit_refuses_two_read_points_or_none():
    with pytest.raises(loop.BenchError):
        loop.divider_fit(divider_reference(), {1.5: 26.0, 2.5: 25.0, 3.5: 26.0})
    with pytest.raises(loop.BenchError):
        loop.divider_fit(divider_reference(), {1.5: 25.0, 2.5: 25.0})
    with pytest.raises(loop.BenchError):
        loop.divider_fit(divider_reference(), {1.5: 25.0, 2.5: 25.5})
    with pytest.raises(loop.BenchError):
        loop.divider_fit(divider_reference(delay=-5e-12), {1.5: 25.0, 2.5: 26.0})


# WAVEFORM FILES
def test_waveform_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0.0 0.0 0.7\n 1e-12 0.35 0.7\n 2e-12 0.7 0.0\n")
    times, (first, second) = loop.waveform_columns(path, 2)
    assert times == [0.0, 1e-12, 2e-12]
    assert second == [0.7, 0.7, 0.0]
    path.write_text(" 0.0 0.0\n 1e-12 0.35 0.7\n")
    with pytest.raises(loop.BenchError):
        loop.waveform_columns(path, 2)
    path.write_text(" 0.0 0.0 x\n 1e-12 0.35 0.7\n")
    with pytest.raises(loop.BenchError):
        loop.waveform_columns(path, 2)


# MODEL RESPONSE
def test_model_share_starts_at_the_step_and_falls():
    lock = loop.LockPoint(0, 5, 0.336, 6.56e9, [], 1, 17.5e-6, 7000, 3e-10, 1.2e-12, None,
                          (3.477e3, 92.28e-12, 3.076e-12))
    share = loop.model_share(lock, loop.STEP_WINDOW)
    assert len(share) == loop.STEP_WINDOW
    assert share[0] == pytest.approx(1.0, abs=1e-3)
    assert 0.5 < share[10] < 0.9
    assert min(share) < 0
    assert not any(math.isnan(value) for value in share)


# FILTER AND PUMP CODE
def test_filter_values_follow_the_corner_scales(tmp_path):
    typical = spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, tmp_path, tmp_path, tmp_path)
    slow = spice.Corner("ss", 0.665, 125.0, 1.2, 1.2, tmp_path, tmp_path, tmp_path)
    r1, c1, c2 = loop.filter_values(typical)
    assert c1 / c2 == pytest.approx(30, rel=0.01)
    assert loop.filter_values(slow) == pytest.approx((1.2 * r1, 1.2 * c1, 1.2 * c2))


def test_pump_code_puts_the_bandwidth_nearest_4_mhz():
    from model.loop import Loop
    filter_rc = (3.477e3, 92.28e-12, 3.076e-12)
    currents = {code: (code + 1) * 5e-6 for code in range(64)}
    code = loop.choose_pump_code(6.6e9, currents, filter_rc)
    bandwidth = Loop(6.6e9, currents[code], *filter_rc, n=loop.RATIO).bandwidth()
    for other in (code - 1, code + 1):
        assert abs(Loop(6.6e9, currents[other], *filter_rc, n=loop.RATIO).bandwidth() - 4e6) \
            >= abs(bandwidth - 4e6)
    # twice the K_vco wants about half the current
    half = loop.choose_pump_code(13.2e9, currents, filter_rc)
    assert currents[half] == pytest.approx(currents[code] / 2, rel=0.15)


def test_pump_code_fails_when_no_code_gives_a_loop():
    filter_rc = (3.477e3, 92.28e-12, 3.076e-12)
    with pytest.raises(loop.BenchError, match="no I_cp code"):
        loop.choose_pump_code(6.6e9, {code: 0.0 for code in range(4)}, filter_rc)


# BAND SEARCH
@pytest.mark.parametrize("rising", [True, False])
def test_band_search_finds_the_nearest_band_either_way(rising):
    frequencies = {band: 5.5e9 + 0.31e9 * (band if rising else 15 - band) for band in range(16)}
    asked = []

    def measure(bands):
        asked.append(list(bands))
        return {band: frequencies[band] for band in bands}

    band, seen = loop.search_band(measure, {0: frequencies[0], 15: frequencies[15]}, 8.0e9)
    best = min(frequencies, key=lambda b: abs(frequencies[b] - 8.0e9))
    assert band == best
    assert len(asked) == 2 and all(len(round_) <= loop.BAND_PROBES for round_ in asked)
    assert all(seen[b] == frequencies[b] for b in seen)


def test_band_search_outside_the_span_takes_the_nearer_end():
    frequencies = {band: 8.5e9 + 0.1e9 * band for band in range(16)}
    band, _ = loop.search_band(lambda bands: pytest.fail("no probe expected"),
                               {0: frequencies[0], 15: frequencies[15]}, 8.0e9)
    assert band == 0


def test_band_search_refuses_a_missing_or_folded_band():
    frequencies = {band: 5.5e9 + 0.31e9 * band for band in range(16)}
    with pytest.raises(loop.BenchError):
        loop.search_band(lambda bands: {}, {0: frequencies[0], 15: frequencies[15]}, 8.0e9)
    folded = dict(frequencies)
    folded[4] = 9.9e9
    with pytest.raises(loop.BenchError):
        loop.search_band(lambda bands: {b: folded[b] for b in bands},
                         {0: folded[0], 15: folded[15]}, 8.0e9)


def test_probe_bands_spread_and_small_gaps():
    assert loop.probe_bands(0, 15, 3) == [4, 8, 11]
    assert loop.probe_bands(4, 8, 3) == [5, 6, 7]
    assert loop.probe_bands(4, 5, 3) == []


# PUMP CODES
def test_target_current_known_answer():
    kvco, filter_rc = 3.37e9, (2292.0, 140.03e-12, 4.668e-12)
    current = loop.target_current(kvco, filter_rc, 1e-6, 200e-6)
    bandwidth = loop.Loop(kvco, current, *filter_rc, n=loop.RATIO).bandwidth()
    assert bandwidth == pytest.approx(loop.BANDWIDTH_TARGET, rel=1e-4)
    # the loop gain is I_cp K_vco: twice the K_vco asks for half the current
    assert loop.target_current(2 * kvco, filter_rc, 1e-6, 200e-6) == pytest.approx(current / 2,
                                                                                    rel=1e-3)
    # a span that misses the target gives its nearer end
    assert loop.target_current(kvco, filter_rc, 1e-6, current / 2) == pytest.approx(current / 2)
    assert loop.target_current(kvco, filter_rc, 2 * current, 4 * current) == pytest.approx(
        2 * current)
    with pytest.raises(loop.BenchError):
        loop.target_current(kvco, filter_rc, 2e-6, 1e-6)


def test_pump_window_inside_the_dac():
    assert loop.pump_window(32, 6, 63) == [30, 31, 32, 33, 34, 35]
    assert loop.pump_window(1, 6, 63) == [1, 2, 3, 4, 5, 6]
    assert loop.pump_window(63, 6, 63) == [58, 59, 60, 61, 62, 63]


def test_fit_pump_moves_its_codes_to_the_choice(monkeypatch):
    kvco, filter_rc = 3.37e9, (2292.0, 140.03e-12, 4.668e-12)
    unit = 1.85e-6
    reads = []

    def read(corner, name, vctrl, codes):
        reads.append(list(codes))
        return {code: code * unit for code in codes}

    monkeypatch.setattr(loop, "read_pump", read)
    monkeypatch.setattr(loop, "bus_width", lambda cell, prefix: 6)
    ideal = loop.choose_pump_code(kvco, {code: code * unit for code in range(1, 64)}, filter_rc)
    # a right unit reads one window about the ideal code
    predicted, currents, chosen = loop.fit_pump(None, 0.36, kvco, filter_rc, unit)
    assert chosen == ideal and predicted in reads[0] and len(reads) == 1
    # a unit half the real one predicts twice the code; the window walks down to it
    reads.clear()
    _, currents, chosen = loop.fit_pump(None, 0.36, kvco, filter_rc, unit / 2)
    assert chosen == ideal and len(reads) == 2
    assert all(len(codes) <= loop.PUMP_CODES for codes in reads)
    # and up from a unit twice the real one
    reads.clear()
    _, currents, chosen = loop.fit_pump(None, 0.36, kvco, filter_rc, unit * 2)
    assert chosen == ideal and len(reads) == 2


# DIVIDER TESTER LOG
def test_tested_cycles_known_answer_and_garbled(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("C 1000 25 -1\nP 1500 0\nC 2000 25 0\nC 3000 25 -1\nP 3600 1\n"
                    "C 4000 26 1\nC 5000 25 -1\n")
    found = loop.tested_cycles(path, 2)
    assert sorted(found) == [0, 1]
    assert found[0] == pytest.approx((25, 1.5e-12, 1e-12))
    assert found[1] == pytest.approx((26, 3.6e-12, 3e-12))
    with pytest.raises(loop.BenchError):
        loop.tested_cycles(path, 3)          # the third test never ran
    for garbled in ("C 1000 25 0\nC 2000 x 1\n", "P 1000\n", "Q 1 2 3\n",
                    "C 1000 25 -1\nP 1500 0\nC 2000 25 0\nP 2500 0\nC 3000 26 0\n",
                    "C 1000 25 -1\nC 2000 25 0\nP 2500 0\n",      # changed after its end
                    "P 500 0\nC 2000 25 0\n"):                       # no start of its cycle
        path.write_text(garbled)
        with pytest.raises(loop.BenchError):
            loop.tested_cycles(path, 1)


def test_divider_offsets_from_the_tester_log(tmp_path, monkeypatch):
    # the tt run of 3f1e3e5: a mixed word at 2.39 periods, taken from 3.39 on
    text = ("C 2322853 18 -1\nC 5474853 25 -1\nC 8626853 25 -1\nP 11476853 0\n"
            "C 12030853 27 0\nP 14754853 1\nC 15307853 26 1\nP 17905853 2\n"
            "C 18585853 26 2\nP 21057853 3\nC 21863853 26 3\nP 24209853 4\n"
            "C 25141853 26 4\nC 28293853 25 -1\n")
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "divider.txt").write_text(text)
    reference = {"div1": 2.32098e-09, "div2": 5.4727e-09, "div3": 8.62402e-09,
                 "fall": 5.4727e-09 + 16 * 1.26069e-10, "clock": 1.26069e-10,
                 "last_clk": 5.36073e-09}
    monkeypatch.setattr(loop, "compile_tester", lambda corner: tmp_path / "t.vvp")
    monkeypatch.setattr(loop, "ngspice", lambda *args: ("", 0.0))
    monkeypatch.setattr(loop, "measures", lambda text, names: reference)
    monkeypatch.setattr(loop, "divider_deck", lambda *args: "")

    class Place:
        folder = tmp_path

    fit = loop.fit_divider(Place, None, None)
    assert fit.read_offset == pytest.approx(2.89, abs=0.01)
    assert fit.delay == pytest.approx(112.0e-12, abs=0.1e-12)
    assert fit.sample_count == 23
    assert fit.high_count == 16


# OWN PERIOD OF THE PAIRED RUNS
def test_period_error_known_answer_both_signs():
    first = 4e-9
    slow = loop.period_error(first, first + 100 * VCO * 1.0003, 100)
    fast = loop.period_error(first, first + 100 * VCO * 0.9997, 100)
    assert slow == pytest.approx(3e-4, rel=1e-6)
    assert fast == pytest.approx(-3e-4, rel=1e-6)
    # counting half the periods over the same span reads twice the period
    assert loop.period_error(first, first + 100 * VCO, 50) == pytest.approx(1.0)


def test_hold_period_at_its_limit_both_signs():
    assert loop.hold_period("late", 1.9e-4) == 1.9e-4
    assert loop.hold_period("early", -1.9e-4) == -1.9e-4
    for error in (2.1e-4, -2.1e-4, float("nan")):
        with pytest.raises(loop.BenchError):
            loop.hold_period("late", error)


def test_period_error_refuses_swapped_or_missing_edges():
    with pytest.raises(loop.BenchError):
        loop.period_error(5e-9, 4e-9, 100)
    with pytest.raises(loop.BenchError):
        loop.period_error(4e-9, float("nan"), 100)
    with pytest.raises(loop.BenchError):
        loop.period_error(4e-9, 5e-9, 0)


def test_start_periods_before_the_pump():
    assert loop.start_periods(loop.RING_SETTLED + 3.05e-9) == 23
    with pytest.raises(loop.BenchError):
        loop.start_periods(loop.RING_SETTLED + 1e-9)


def test_raw_point_reads_the_last_sweep_point(tmp_path):
    (tmp_path / "sweep.raw").write_text(RAW)
    assert loop.raw_point(tmp_path / "sweep.raw", -1) == (("vctrl", 0.39), ("xmmd.xfirst.tb", 0.6))


def test_interpolate_inside_and_past_the_ends():
    table = [(0.3, 1.0), (0.1, 0.0), (0.2, 0.5)]
    assert loop.interpolate(table, 0.25) == pytest.approx(0.75)
    assert loop.interpolate(table, 0.0) == 0.0
    assert loop.interpolate(table, 0.5) == 1.0


# FALLBACKS
def test_failed_on_reads_both_logs(tmp_path):
    (tmp_path / "run.err").write_text("Error: Transient op failed, timestep too small\n")
    assert loop.failed_on(tmp_path, loop.OPERATING_POINT_FAILED)
    assert not loop.failed_on(tmp_path, ("no such vector",))
    (tmp_path / "run.err").unlink()
    assert not loop.failed_on(tmp_path, loop.OPERATING_POINT_FAILED)


def test_run_deck_retries_a_failed_point_once_and_nothing_else(tmp_path, monkeypatch):
    calls = []

    def fake(corner, name, deck, files=()):
        calls.append(name)
        folder = tmp_path / name
        folder.mkdir()
        if "vntol" not in name:
            (folder / "run.err").write_text(reason)
            raise loop.BenchError("ngspice exited with 1")
        return "done", 1.0

    class Place:
        folder = tmp_path

    monkeypatch.setattr(loop, "ngspice", fake)
    monkeypatch.setattr(loop, "loop_deck", lambda *args, **keywords: "")
    reason = "Error: The operating point could not be simulated successfully.\n"
    text, _, folder = loop.run_deck(Place, "late", None, 0.36, None, None, False)
    assert text == "done" and calls == ["late", "late_vntol0.0001"]
    assert folder == tmp_path / "late_vntol0.0001"
    # a run that stopped for another cause is not run again
    calls.clear()
    reason = "doAnalyses: TRAN:  Timestep too small; time = 1.5e-08\n"
    with pytest.raises(loop.BenchError):
        loop.run_deck(Place, "early", None, 0.36, None, None, False)
    assert calls == ["early"]
    # nor is a settling deck, which has no tighter tolerance to leave
    calls.clear()
    reason = "Error: The operating point could not be simulated successfully.\n"
    with pytest.raises(loop.BenchError):
        loop.run_deck(Place, "settling", None, 0.36, None, None, True)
    assert calls == ["settling"]


def test_oscillator_points_leave_out_a_point_without_clock(monkeypatch):
    seen = {}

    def fake(corner, name, deck, files=(), may_fail=()):
        seen[name] = may_fail
        # the deck's first point gave no clock: its measures failed, no figure
        return "f1 = 8.1e9\ns1 = 0.37\n", 1.0

    monkeypatch.setattr(loop, "ngspice", fake)
    monkeypatch.setattr(loop, "oscillator_deck", lambda corner, points, line=None: "")
    points = [loop.Tuning(0, 15, 0.35), loop.Tuning(1, 0, 0.35)]
    found = loop.oscillator_points(None, "range", points, decks=1)
    assert found == {loop.Tuning(1, 0, 0.35): (8.1e9, 0.37)}
    assert set(seen["range0"]) == {"first", "last"}


def test_oscillator_points_run_slowest_first_in_either_order(monkeypatch):
    slow, middle, fast = (loop.Tuning(0, 15, 0.2), loop.Tuning(0, 15, 0.4),
                          loop.Tuning(1, 0, 0.35))
    for points in ([fast, middle, slow], [slow, middle, fast]):
        assert loop.slowest_first(points) == [slow, middle, fast]
    # the end bands of two ranges: the band counts for more than the range
    assert loop.slowest_first([loop.Tuning(0, 0, 0.35), loop.Tuning(1, 15, 0.35)]) == \
        [loop.Tuning(1, 15, 0.35), loop.Tuning(0, 0, 0.35)]

    def fake(corner, name, deck, files=(), may_fail=()):
        return "f0 = 5e9\ns0 = 0.30\nf1 = 6e9\ns1 = 0.32\nf2 = 9e9\ns2 = 0.36\n", 1.0

    monkeypatch.setattr(loop, "ngspice", fake)
    monkeypatch.setattr(loop, "oscillator_deck", lambda corner, points, line=None: "")
    found = loop.oscillator_points(None, "table", [fast, middle, slow], decks=1)
    assert found == {slow: (5e9, 0.30), middle: (6e9, 0.32), fast: (9e9, 0.36)}


def test_oscillator_deck_stops_past_the_last_rise_and_falls_back_to_the_whole_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n"
                               for cell in ("bias", "vtoi", "ring", "restore")))
    corner = SimpleNamespace(name="tt", vdd=0.7, header=tmp_path / "header.spice", netlist=netlist)
    deck = loop.oscillator_deck(corner, [loop.Tuning(1, 0, 0.35), loop.Tuning(0, 15, 0.35)])
    full = (loop.OSCILLATOR_FIRST_RISE + loop.OSCILLATOR_PERIODS + 4) / 3.5e9
    assert deck.count("tran 1p $&stop 0 2p") == 4
    assert f"let stop = {full:.4g}" in deck
    assert deck.count("let stop = 1.1*last + 0.1n") == 2
    assert deck.count(f"if last <= first and stop < {full:.4g}") == 2
    # the slower point runs first, with the whole length
    assert deck.index("alter vctrl dc=0.35") < deck.index("echo f0")
    assert deck.index("alter vband0 dc=0.7") < deck.index("alter vband0 dc=0.0")


def test_line_start_gives_the_line_and_the_bias_point():
    line = loop.HeaderLine(0.35317, tuple((f"xbias.node{k}", 0.1 * k) for k in range(10)))
    lines = loop.line_start(line)
    assert lines[0] == ".ic v(ib_vtoi)=0.353170"
    # eight nodes a line
    assert len(lines) == 3
    assert lines[1].startswith(".nodeset v(xbias.node0)=0 v(xbias.node1)=0.1 ")
    assert lines[2] == ".nodeset v(xbias.node8)=0.8 v(xbias.node9)=0.9"
    assert loop.line_start(line, bias=False) == [".ic v(ib_vtoi)=0.353170"]
    assert loop.line_start(None) == []


def test_solve_line_needs_the_bias_nodes(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path)
    (tmp_path / "line").mkdir()
    raw = ("Title: line\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
           "No. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(ib_vtoi)\tvoltage\n"
           "\t2\tv(xring.supply)\tvoltage\nValues:\n 0\t0\n\t0.35\n\t0.37\n")
    (tmp_path / "line" / "point.raw").write_text(raw)
    monkeypatch.setattr(loop, "ngspice", lambda *args, **kwargs: ("line = 0.35\nheld = 0.37\n", 1.0))
    monkeypatch.setattr(loop, "line_deck", lambda *args: "")
    with pytest.raises(loop.BenchError, match="no node of the bias block"):
        loop.solve_line(corner, "line", None, 0.37)
    (tmp_path / "line" / "point.raw").write_text(raw.replace("No. Variables: 3", "No. Variables: 4")
                                                 .replace("\t2\tv(xring.supply)\tvoltage\n",
                                                          "\t2\tv(xring.supply)\tvoltage\n\t3\tv(xbias.charge)\tvoltage\n")
                                                 .replace("\t0.37\n", "\t0.37\n\t0.735\n"))
    line = loop.solve_line(corner, "line", None, 0.37)
    assert line.volts == pytest.approx(0.35)
    assert line.bias_point == (("xbias.charge", 0.735),)


# CHARGE TOLERANCE
def test_charge_tolerance_by_deck_and_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a b\n.ends\n")
    corners = {name: SimpleNamespace(name=name, header=tmp_path / "header.spice", netlist=netlist)
               for name in ("tt", "ss", "ff")}
    for corner in corners.values():
        assert loop.charge_tolerance(corner, True) == 1e-17
    for corner in corners.values():
        assert loop.charge_tolerance(corner, False) is None
    options = loop.header(corners["ff"], ["pfd"], loop.TRANSISTOR_RELTOL, chgtol=1e-15)[-1]
    assert options.endswith("reltol=0.0001 vntol=1e-05 chgtol=1e-15")
    assert "chgtol" not in loop.header(corners["tt"], ["pfd"], loop.TRANSISTOR_RELTOL)[-1]


def test_fit_divider_reads_the_log_of_its_retried_run(tmp_path, monkeypatch):
    text = ("C 2322853 18 -1\nC 5474853 25 -1\nC 8626853 25 -1\nP 11476853 0\n"
            "C 12030853 27 0\nP 14754853 1\nC 15307853 26 1\nP 17905853 2\n"
            "C 18585853 26 2\nP 21057853 3\nC 21863853 26 3\nP 24209853 4\n"
            "C 25141853 26 4\nC 28293853 25 -1\n")
    reference = {"div1": 2.32098e-09, "div2": 5.4727e-09, "div3": 8.62402e-09,
                 "fall": 5.4727e-09 + 16 * 1.26069e-10, "clock": 1.26069e-10,
                 "last_clk": 5.36073e-09}
    calls = []

    def fake(corner, name, deck, files=()):
        calls.append(name)
        folder = tmp_path / name
        folder.mkdir()
        if name == "divider":
            (folder / "run.err").write_text("Error: Transient op failed, timestep too small\n")
            (folder / "divider.txt").write_text("garbled\n")
            raise loop.BenchError("ngspice exited with 1")
        (folder / "divider.txt").write_text(text)
        return "", 1.0

    monkeypatch.setattr(loop, "compile_tester", lambda corner: tmp_path / "t.vvp")
    monkeypatch.setattr(loop, "ngspice", fake)
    monkeypatch.setattr(loop, "measures", lambda text, names: reference)
    monkeypatch.setattr(loop, "divider_deck", lambda *args: "")
    fit = loop.fit_divider(SimpleNamespace(folder=tmp_path), None, None)
    assert calls == ["divider", "divider_vntol0.0001"]
    assert fit.read_offset == pytest.approx(2.89, abs=0.01)
