import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty  # noqa: E402
import spice  # noqa: E402

PERIOD = 1 / 7.96e9
VDD = 0.7


def clock(high_fraction, cycles=20, edge=10e-12, step=0.5e-12, delay=3e-12):
    """A trapezoid clock with linear edges, high for high_fraction of each period."""
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(time - delay, PERIOD)
    high = high_fraction * PERIOD
    voltage = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    voltage = np.where(phase > high + edge, 0.0, voltage) * VDD
    return time, voltage


def write(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


# DUTY
def test_known_duty_reads_forty_percent():
    time, voltage = clock(0.40)
    assert duty.duty_pct(time, voltage, VDD / 2, 2 * PERIOD) == pytest.approx(40.0, abs=0.05)


def test_swapped_edges_read_sixty_percent():
    time, voltage = clock(0.40)
    assert duty.duty_pct(time, VDD - voltage, VDD / 2, 2 * PERIOD) == pytest.approx(60.0, abs=0.05)


def test_frequency_of_known_clock():
    time, voltage = clock(0.5)
    assert duty.frequency_hz(time, voltage, 2 * PERIOD) == pytest.approx(7.96e9, rel=1e-4)


def test_too_few_cycles_raise():
    time, voltage = clock(0.5, cycles=4)
    with pytest.raises(duty.MeasureError):
        duty.duty_pct(time, voltage, VDD / 2, 0.0)


def test_flat_signal_raises():
    time = np.linspace(0.0, 20 * PERIOD, 2000)
    with pytest.raises(duty.MeasureError):
        duty.duty_pct(time, np.full_like(time, VDD), VDD / 2, 0.0)


# SKEW
def test_skew_of_a_late_complement():
    time, true = clock(0.5)
    _, late = clock(0.5, delay=3e-12 + 2.5e-12)
    skew = duty.skew_s(time, true, VDD - late, VDD / 2, 2 * PERIOD)
    assert skew == pytest.approx(2.5e-12, abs=0.05e-12)


def test_skew_takes_the_worse_edge_in_both_orders():
    # the complement's rising edge is 1 ps late, its falling edge 3 ps late
    time, true = clock(0.5)
    _, shifted = clock(0.5 - 2e-12 / PERIOD, delay=3e-12 + 3e-12)
    for first, second in ((true, VDD - shifted), (VDD - shifted, true)):
        assert duty.skew_s(time, first, second, VDD / 2, 2 * PERIOD) == pytest.approx(3e-12, abs=0.1e-12)


def test_complement_missing_an_edge_raises():
    time, true = clock(0.5)
    complement = VDD - true
    # hold the complement high through one cycle in the middle
    hole = (time > 8 * PERIOD) & (time < 9.5 * PERIOD)
    complement[hole] = VDD
    with pytest.raises(duty.MeasureError):
        duty.skew_s(time, true, complement, VDD / 2, 2 * PERIOD)


# WAVEFORM FILES
def test_file_round_trip(tmp_path):
    time, voltage = clock(0.40)
    path = tmp_path / "waves.txt"
    write(path, time, voltage, VDD - voltage)
    read_time, waves = spice.waveforms(path, ["clkp", "clkn"])
    assert duty.duty_pct(read_time, waves["clkn"], VDD / 2, 2 * PERIOD) == pytest.approx(60.0, abs=0.05)


def test_missing_file_raises(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.waveforms(tmp_path / "absent.txt", ["clkp"])


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1\n1e-12 zz\n")
    with pytest.raises(spice.BenchError):
        spice.waveforms(path, ["clkp"])


def test_missing_column_raises(tmp_path):
    time, voltage = clock(0.40)
    path = tmp_path / "waves.txt"
    write(path, time, voltage)
    with pytest.raises(spice.BenchError):
        spice.waveforms(path, ["clkp", "clkn"])


# NETLIST COPIES
NETLIST = """* two levels
.subckt leaf a b vdd vss wl=1
Nup b a vdd vdd pmos_lvt nfin=2 l=21n  $ a comment
Ndown b a vss vss nmos_lvt nfin=2
+ l=21n delvtrand=0.5
C1 b vss {cwire*wl}
.ends leaf
.subckt top in out vdd vss wl=1
X1 in mid vdd vss leaf wl={wl}
X2 mid out vdd vss leaf wl={wl}
.ends top
"""


def test_every_transistor_gets_its_own_offset(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    text, names, count = duty.mismatched_netlist(duty.read_subcircuits(path), ["top"], np.random.default_rng(7))
    assert count == 4
    offsets = [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]
    assert len(offsets) == 4 and len(set(offsets)) == 4
    assert 0.5 not in offsets
    assert names["top"] in text and "leaf__top_X1" in text and "leaf__top_X2" in text
    assert "$" not in text


def test_missing_subcircuit_raises(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace(".subckt leaf", ".subckt other"))
    with pytest.raises(duty.MeasureError):
        duty.mismatched_netlist(duty.read_subcircuits(path), ["top"], np.random.default_rng(7))


# TUNING
class TableRing(duty.Ring):
    """Bands 9 % apart, 6 GHz/V inside a band, band 0 fastest; no simulation.
    Readings are kept as Ring keeps them, and calls counts the runs."""

    def __init__(self):
        self.calls = 0
        self.cache = {}

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.cache:
            self.calls += 1
            self.cache[key] = self.table(band, vctrl)
        return self.cache[key]

    def table(self, band, vctrl):
        return 10.5e9 / 1.09**band + 6e9 * (vctrl - 0.35)


def test_band_search_bisects_and_walks_to_the_same_band():
    ring = TableRing()
    bottom, top = 0.20, 0.50
    for reach_from_below, vctrl in ((True, bottom), (False, top)):
        found = ring.band_for(vctrl, reach_from_below)
        for start in range(16):
            assert ring.band_for(vctrl, reach_from_below, start) == found
        if reach_from_below:
            # fastest band still at or below 7.96 GHz
            assert ring.frequency(found - 1, vctrl) > duty.TARGET_HZ >= ring.frequency(found, vctrl)
        else:
            # slowest band still at or above 7.96 GHz
            assert ring.frequency(found, vctrl) >= duty.TARGET_HZ > ring.frequency(found + 1, vctrl)


def test_vctrl_search_takes_a_reading_already_within_tolerance():
    ring = TableRing()
    # band 3 reads 7.96 GHz at 0.35 + (7.96 - 10.5 / 1.09**3) / 6 V
    vctrl = 0.35 + (7.96e9 - 10.5e9 / 1.09**3) / 6e9
    ring.frequency(3, vctrl)
    found, frequency = ring.vctrl_for(3, 0.20, 0.50, guess=0.45)
    assert found == pytest.approx(vctrl, abs=1e-6) and ring.calls == 1


@pytest.mark.parametrize("guess", [None, 0.21, 0.49])
def test_vctrl_search_stops_on_count(guess):
    class SteppedRing(TableRing):
        # jumps across 7.96 GHz at 0.3 V, with no setting within 10 MHz of it
        def table(self, band, vctrl):
            return 7.90e9 if vctrl < 0.3 else 8.02e9
    ring = SteppedRing()
    with pytest.raises(duty.MeasureError):
        ring.vctrl_for(0, 0.20, 0.50, guess)
    assert ring.calls <= 14


def test_vctrl_found_inside_the_window():
    ring = TableRing()
    band = ring.band_for(0.20, True)
    vctrl, frequency = ring.vctrl_for(band, 0.20, 0.50)
    assert 0.20 <= vctrl <= 0.50
    assert abs(frequency - duty.TARGET_HZ) <= duty.TOLERANCE_HZ


def test_unreachable_band_raises():
    ring = TableRing()
    with pytest.raises(duty.MeasureError):
        ring.vctrl_for(15, 0.20, 0.50)


class ShiftedRing(TableRing):
    """TableRing moved by a factor, as one coarse range of the ring."""

    def __init__(self, factor):
        super().__init__()
        self.factor = factor

    def table(self, band, vctrl):
        return self.factor * super().table(band, vctrl)


def test_lowest_range_that_reaches_both_ends_is_chosen():
    rings = [ShiftedRing(0.5), ShiftedRing(1.0), ShiftedRing(1.2)]
    range_code, ring, band_low, band_high = duty.choose_range(rings, 0.20, 0.50)
    assert range_code == 1 and ring is rings[1]
    assert ring.frequency(band_low, 0.20) <= duty.TARGET_HZ
    assert ring.frequency(band_high, 0.50) >= duty.TARGET_HZ


def test_no_range_reaching_raises():
    with pytest.raises(duty.MeasureError):
        duty.choose_range([ShiftedRing(0.3), ShiftedRing(0.4)], 0.20, 0.50)


def test_retune_keeps_the_nominal_range_when_it_reaches():
    rings = [ShiftedRing(0.8), ShiftedRing(1.0), ShiftedRing(1.2)]
    code, band, vctrl = duty.retune(rings, 1, None, True, 0.20, 0.50)
    assert code == 1
    assert 0.20 <= vctrl <= 0.50


def test_retune_moves_to_the_nearest_range_that_reaches():
    # the nominal range 0 is too slow for this seed; range 1 is nearer than 2
    rings = [ShiftedRing(0.5), ShiftedRing(1.0), ShiftedRing(1.2)]
    code, band, vctrl = duty.retune(rings, 0, 3, False, 0.20, 0.50)
    assert code == 1
    assert abs(rings[1].frequency(band, vctrl) - duty.TARGET_HZ) <= duty.TOLERANCE_HZ


def test_retune_with_no_range_reaching_raises():
    with pytest.raises(duty.MeasureError):
        duty.retune([ShiftedRing(0.3), ShiftedRing(0.4)], 0, None, True, 0.20, 0.50)


# DECKS
NAMES = {"bias": "bias__bias", "vtoi": "vtoi__vtoi", "ring": "ring__ring", "restore": "restore__restore",
         "obuf": "obuf__obuf"}
START = {"ib": 0.324, "ib_cp": 0.37, "ib_uga": 0.37, "ib_dtc": 0.38, "vmid": 0.35, "xbias.nbias": 0.21}


def run_deck(band, buffer=True):
    return duty.deck("header.spice", "netlist.sp", NAMES, band, 0.35, 1.6e-9, 0.7, START, 0, buffer)


def test_off_band_plates_start_at_vdd():
    # band 5 has bits 3 and 1 off, so six plates over the three stages start at vdd
    text = run_deck(5)
    plates = [word for word in text.split() if word.startswith("v(xring.xstage")]
    assert len(plates) == 6
    assert all(word.endswith(("bottom3)=0.7", "bottom1)=0.7")) for word in plates)
    assert "uic" in text


def test_all_bands_on_leave_no_plate_initial_condition():
    lines = [line.strip() for line in run_deck(15).splitlines()]
    assert not any("bottom" in line for line in lines)


def test_bias_block_starts_at_its_operating_point():
    text = run_deck(2)
    assert "Xbias ib_cp ib ib_uga ib_dtc vmid fast vdd 0 bias__bias" in text
    assert "vfast fast 0 0" in text
    held = " ".join(line for line in text.splitlines() if line.startswith(".ic "))
    assert "v(ib)=0.324" in held and "v(ihdr_fixed)=0.324" in held and "v(xbias.nbias)=0.21" in held
    # no source holds the line
    assert not any(line.split()[0].lower().startswith(("v", "e")) and " ib " in f" {line} "
                   for line in text.splitlines() if line.strip() and not line.startswith((".", "*")))


def test_tuning_deck_leaves_out_the_buffer():
    tuning, full = run_deck(2, buffer=False), run_deck(2)
    assert "obuf__obuf" not in tuning and "v(clkp)" not in tuning
    assert "Xobuf clk clkp clkn vdd 0 obuf__obuf" in full and "v(clkp) v(clkn)" in full
    assert "Xdivider_input clk vdd 0 divider_input" in full and "cdivider" not in full


# BIAS OPERATING POINT
PRINTED = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
fast = 0.0000000000e+00
ib = 3.3521014563e-01
ib_cp = 3.6749228917e-01
ib_dtc = 3.7670869494e-01
ib_uga = 3.7035604587e-01
n.xbias.ncharge_cut#di = 3.6590728416e-06
vmid = 3.5000000000e-01
xbias.nbias = 2.1000000000e-01
xring.supply = 6.9000000000e-01
RUN COMPLETE
"""


def test_operating_point_reads_the_bias_nodes():
    values = duty.read_operating_point(PRINTED, "log")
    assert values["ib"] == pytest.approx(0.33521014563)
    assert values["xbias.nbias"] == pytest.approx(0.21)
    assert "xring.supply" not in values and "fast" not in values
    assert not any("#" in name for name in values)


@pytest.mark.parametrize("broken", [PRINTED.replace("ib = 3.3521014563e-01\n", ""),
                                    PRINTED.replace("xbias.nbias = 2.1000000000e-01", "xbias.nbias = nan"),
                                    PRINTED.replace("xbias.nbias = 2.1000000000e-01", "xbias.nbias = 2.1e-0x"),
                                    PRINTED.replace("xbias.nbias = 2.1000000000e-01\n", ""),
                                    ""])
def test_operating_point_missing_or_garbled_fails(broken):
    with pytest.raises(duty.MeasureError):
        duty.read_operating_point(broken, "log")


def test_operating_point_deck_runs_fast_low(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(duty.spice, "run", lambda folder, text: decks.append(text) or PRINTED)
    values = duty.operating_point(tmp_path, "header.spice", "netlist.sp", NAMES, 3, 0.3, 0.7, 2)
    assert values["ib"] == pytest.approx(0.33521014563)
    assert "vfast fast 0 0" in decks[0] and "\nop\n" in decks[0]
    assert "vrange1 range1 0 0.7" in decks[0] and "vband1 band1 0 0.7" in decks[0]


# TUNING RUN WINDOWS
def slow_ring(frequency):
    """simulate() stand-in: a square wave at frequency for as long as the deck asks."""
    def simulate(folder, text, names):
        stop = float(re.search(r"\.tran 1p (\S+)", text).group(1))
        time = np.arange(0.0, stop, 0.5e-12)
        osc = np.where(np.mod(time * frequency, 1.0) < 0.5, 0.0, 0.4)
        return time, {"osc": osc, "clk": osc}
    return simulate


def tuning_ring(tmp_path):
    return duty.Ring(tmp_path, "header.spice", "netlist.sp", NAMES, 0.7, START)


def test_fast_band_reads_from_the_short_run(monkeypatch, tmp_path):
    monkeypatch.setattr(duty, "simulate", slow_ring(7.9e9))
    ring = tuning_ring(tmp_path)
    assert ring.frequency(0, 0.35) == pytest.approx(7.9e9, rel=2e-3)
    assert ring.runs == 1


def test_slow_band_falls_back_to_the_long_run(monkeypatch, tmp_path):
    # 3.5 GHz gives under four rising edges after 0.35 ns in 1.1 ns
    monkeypatch.setattr(duty, "simulate", slow_ring(3.5e9))
    ring = tuning_ring(tmp_path)
    assert ring.frequency(0, 0.35) == pytest.approx(3.5e9, rel=2e-3)
    assert ring.runs == 2


@pytest.mark.parametrize("frequency", [2.0e9, 0.5e9])
def test_band_too_slow_for_both_runs_reads_below_its_bound(monkeypatch, tmp_path, frequency):
    # under four edges in 1 ns: taken as slow, at most one cycle more than seen
    monkeypatch.setattr(duty, "simulate", slow_ring(frequency))
    ring = tuning_ring(tmp_path)
    bound = ring.frequency(0, 0.35)
    assert frequency <= bound <= 4.0e9 < duty.TARGET_HZ
    assert ring.runs == 2


def test_too_slow_band_is_passed_over_by_the_search(monkeypatch, tmp_path):
    # bands 12 to 15 too slow to count: the bisection still lands on the fast side
    class SlowEndRing(TableRing):
        def table(self, band, vctrl):
            return 1.0e9 if band >= 12 else super().table(band, vctrl)
    ring = SlowEndRing()
    found = ring.band_for(0.20, True)
    assert ring.frequency(found - 1, 0.20) > duty.TARGET_HZ >= ring.frequency(found, 0.20)


# DUTY RUN SETTLING
def drifting_clock(duty_at, stop, step=0.5e-12, edge=10e-12):
    """A clock whose cycle k is high for duty_at(k T) of its period."""
    time = np.arange(0.0, stop, step)
    cycle = np.floor(time / PERIOD)
    phase = time - cycle * PERIOD
    high = np.array([duty_at(k * PERIOD) for k in cycle]) * PERIOD
    voltage = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    return time, voltage * VDD


def duty_runs(duty_p, duty_n):
    stops = []

    def run(stop, warm=False):
        stops.append(stop)
        time, clkp = drifting_clock(duty_p, stop)
        # the complement of a clock high for 1 - duty is high for duty
        _, clkn = drifting_clock(lambda t: 1.0 - duty_n(t), stop)
        return time, {"clkp": clkp, "clkn": VDD - clkn, "clk": clkp, "osc": clkp}
    return run, stops


def test_settled_duty_reads_the_first_window():
    run, stops = duty_runs(lambda t: 0.48, lambda t: 0.52)
    (duty_p, duty_n), frequency, _, stop, drift = duty.settled_duty(run, VDD / 2)
    assert stops == [duty.DUTY_WINDOWS[0][0]] and stop == stops[0]
    assert duty_p == pytest.approx(48.0, abs=0.1) and duty_n == pytest.approx(52.0, abs=0.1)
    assert frequency == pytest.approx(7.96e9, rel=1e-3) and drift < 0.05


@pytest.mark.parametrize("moving", ["clkp", "clkn"])
def test_drifting_duty_on_either_output_is_read_late(moving):
    settling = lambda t: 0.50 + 0.04 * np.exp(-t / 1.0e-9)
    steady = lambda t: 0.50
    run, stops = duty_runs(settling if moving == "clkp" else steady, settling if moving == "clkn" else steady)
    (duty_p, duty_n), _, _, stop, drift = duty.settled_duty(run, VDD / 2)
    assert stops == [window[0] for window in duty.DUTY_WINDOWS] and stop == stops[-1]
    late = {"clkp": duty_p, "clkn": duty_n}[moving]
    # read from 3.2 ns, where 4 % has decayed to about 0.1 to 0.2 %
    assert 50.05 < late < 50.3
    # the moving output's drift, whichever it is; the steady one's is near 0
    assert 0.03 < drift < duty.SETTLED_PCT


def test_duty_still_moving_at_the_long_run_reports_its_drift():
    run, stops = duty_runs(lambda t: 0.50 + 0.04 * np.exp(-t / 3.0e-9), lambda t: 0.50)
    (duty_p, _), _, _, stop, drift = duty.settled_duty(run, VDD / 2)
    assert stop == duty.DUTY_WINDOWS[-1][0] and len(stops) == len(duty.DUTY_WINDOWS)
    assert drift > duty.SETTLED_PCT and duty_p > 50.6


def test_seed_netlist_draws_all_but_the_bias(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace("top", "vtoi") + NETLIST.replace("top", "bias").replace("leaf", "cell")
                    + "".join(f".subckt {name} a vdd vss\nN1 a a vdd vdd pmos_lvt nfin=1 l=21n\n.ends {name}\n"
                              for name in ("ring", "restore", "obuf")))
    subcircuits = duty.read_subcircuits(path)
    text, names, devices = duty.seed_netlist(subcircuits, 3)
    assert devices == 4 + 3 and set(names) == {"vtoi", "ring", "restore", "obuf", "bias"}
    bias = text[text.index(f".subckt {names['bias']}"):text.index(f".ends {names['bias']}")]
    assert "delvtrand" not in bias and "delvtrand" in text
    again, _, _ = duty.seed_netlist(subcircuits, 3)
    assert again == text


# SAVED STATE
STATE = """* Intermediate Transient Solution
* Circuit: duty: ring, restore and output buffer
* Recorded at simulation time: 4.4e-09
.ic v(osc) = 0.412
.ic v(xring.node1) = 0.0312
.ic v(xring.xstage1.bottom1) = 0.05
.ic v(ib) = 0.31
.ic v(xobuf.control) = 0.2037
.ic v(clkp) = 0.69
"""


def test_state_reads_every_node():
    values = duty.read_state(STATE, "state.ic")
    assert values == pytest.approx({"osc": 0.412, "xring.node1": 0.0312, "xring.xstage1.bottom1": 0.05,
                                    "ib": 0.31, "xobuf.control": 0.2037, "clkp": 0.69})


@pytest.mark.parametrize("broken", [STATE.replace(".ic v(ib) = 0.31", "v(ib) 0.31"),
                                    STATE.replace("0.2037", "nan"),
                                    STATE.replace("0.2037", "0.2o37"),
                                    "\n".join(line for line in STATE.splitlines() if "xring" not in line),
                                    ""])
def test_state_garbled_or_without_the_ring_fails(broken):
    with pytest.raises(duty.MeasureError):
        duty.read_state(broken, "state.ic")


def warm_deck(band, buffer=True):
    return duty.deck("header.spice", "netlist.sp", NAMES, band, 0.35, 2.4e-9, 0.7, START, 0, buffer,
                     state=duty.read_state(STATE, "state.ic"))


def initial_values(text):
    words = " ".join(line[4:] for line in text.splitlines() if line.startswith(".ic ")).split()
    return {word[2:word.index(")")]: float(word.split("=")[1]) for word in words}


def test_warm_deck_starts_from_the_state_with_the_seed_bias_and_plates():
    values = initial_values(warm_deck(2))
    assert values["osc"] == 0.412 and values["xring.node1"] == 0.0312 and values["xobuf.control"] == 0.2037
    # the seed's own bias point wins over the saved one
    assert values["ib"] == 0.324 and values["ihdr_fixed"] == 0.324
    # band 2 turns bit 1 on, so its saved plate stays; the off plates start at vdd
    assert values["xring.xstage1.bottom1"] == 0.05
    assert values["xring.xstage1.bottom0"] == 0.7 and values["xring.xstage3.bottom3"] == 0.7
    # band 0 turns bit 1 off: the saved 0.05 V is replaced by vdd
    assert initial_values(warm_deck(0))["xring.xstage1.bottom1"] == 0.7
    assert "xring.node2" not in values and "uic" in warm_deck(2)


def test_warm_tuning_deck_drops_the_buffer_nodes():
    values = initial_values(warm_deck(2, buffer=False))
    assert "xobuf.control" not in values and "clkp" not in values and values["osc"] == 0.412


def test_ff_deck_runs_at_its_own_step_limit():
    assert duty.STEP_LIMITS == {"ff": 1.5e-12} and duty.STEP_LIMIT == 2e-12
    text = duty.deck("h.sp", "n.sp", NAMES, 0, 0.35, 0.7e-9, 0.735, START, step=duty.STEP_LIMITS["ff"])
    assert re.search(r"^\.tran 1p 7e-10 0 1\.5e-12 uic$", text, re.M)


def test_only_the_nominal_run_saves_its_state():
    assert "wrnodev state.ic" not in warm_deck(2)
    saved = duty.deck("header.spice", "netlist.sp", NAMES, 2, 0.35, 4.4e-9, 0.7, START, 0, save_state=True)
    assert saved.index("wrnodev state.ic") < saved.index("echo RUN COMPLETE")


# TUNING FROM THE NOMINAL
class CurvedRing(TableRing):
    """TableRing with a square-law tuning current, as the tuning diode gives."""

    def table(self, band, vctrl):
        return 10.5e9 / 1.09**band - 0.9e9 + 40e9 * (vctrl - 0.20) ** 2


class ScaledRing(CurvedRing):
    def __init__(self, factor):
        super().__init__()
        self.factor = factor

    def table(self, band, vctrl):
        return self.factor * super().table(band, vctrl)


def nominal_guides(ring, bottom=0.20, top=0.50):
    """Guides from a ring after the nominal search, with its readings cached."""
    guides = {}
    for end, reach_from_below in ((bottom, True), (top, False)):
        band = ring.band_for(end, reach_from_below)
        vctrl, _ = ring.vctrl_for(band, bottom, top)
        guides[reach_from_below] = duty.guide(ring, band, vctrl, end)
    return guides


def test_guide_fills_the_bands_between_readings():
    ring = CurvedRing()
    guides = nominal_guides(ring)
    low = guides[True]
    # band 2 at 0.20 V: 10.5e9 / 1.09**2 - 0.9e9 = 7.94 GHz, band 1 is 8.73 GHz
    assert low.band == 2 and low.bands[2] == pytest.approx(7.938e9, rel=1e-3)
    assert low.bands[1] == pytest.approx(8.733e9, rel=1e-3)
    # every band between the lowest and highest read has a value, falling with the code
    codes = sorted(low.bands)
    assert codes == list(range(codes[0], codes[-1] + 1))
    assert all(low.bands[code] > low.bands[code + 1] for code in codes[:-1])
    assert low.predict(1, 2, 7.0e9) == pytest.approx(7.0e9 * 8.733 / 7.938, rel=1e-3)
    assert low.predict(15, 2, 7.0e9) is None or 15 in low.bands


def test_guide_takes_bands_outside_its_span_from_the_other_end():
    ring = CurvedRing()
    guides = nominal_guides(ring)
    # the search read bands 1 to 15 at 0.20 V and 0 to 12 at 0.50 V
    assert 0 not in guides[True].bands and 13 not in guides[False].bands
    low = duty.guide(ring, guides[True].band, guides[True].vctrl, 0.20, 0.50)
    high = duty.guide(ring, guides[False].band, guides[False].vctrl, 0.50, 0.20)
    top, bottom = duty.band_table(ring, 0.50), duty.band_table(ring, 0.20)
    assert low.bands[0] == pytest.approx(ring.table(1, 0.20) * top[0] / top[1], rel=1e-9)
    assert high.bands[13] == pytest.approx(ring.table(12, 0.50) * bottom[13] / bottom[12], rel=1e-9)
    # bands read at the end keep their own readings
    assert low.bands[3] == ring.table(3, 0.20) and high.bands[2] == ring.table(2, 0.50)


def test_first_guess_follows_the_nominal_curve():
    guides = nominal_guides(CurvedRing())
    seed = ScaledRing(1.0)
    # the same ring: the parabola through the nominal's readings lands on 7.96 GHz
    guess = guides[True].first_guess(0.20, seed.frequency(2, 0.20))
    assert seed.frequency(2, guess) == pytest.approx(duty.TARGET_HZ, abs=1e6)
    # a seed 1 % slow needs a higher vctrl, and a fast one a lower
    assert guides[True].first_guess(0.20, 0.99 * seed.frequency(2, 0.20)) > guides[True].vctrl + 0.005
    assert guides[False].first_guess(0.50, 1.01 * seed.frequency(guides[False].band, 0.50)) < guides[False].vctrl


def test_guide_without_the_nominal_reading_fails():
    ring = TableRing()
    ring.cache = {}
    with pytest.raises(duty.MeasureError):
        duty.guide(ring, 2, 0.21, 0.20)


@pytest.mark.parametrize("factor", [0.80, 0.90, 0.97, 1.0, 1.004, 1.03, 1.12, 1.25])
@pytest.mark.parametrize("reach_from_below", [True, False])
def test_tuning_from_the_guide_keeps_the_band_rule(factor, reach_from_below):
    guides = nominal_guides(CurvedRing())
    seed = ScaledRing(factor)
    end = 0.20 if reach_from_below else 0.50
    band, vctrl, frequency = duty.tune_end(seed, guides[reach_from_below], end, reach_from_below, 0.20, 0.50)
    assert band == seed.band_for(end, reach_from_below)
    assert 0.20 <= vctrl <= 0.50 and abs(frequency - duty.TARGET_HZ) <= duty.TOLERANCE_HZ
    assert seed.frequency(band, vctrl) == pytest.approx(frequency)


@pytest.mark.parametrize("reach_from_below, factor, calls", [(True, 1.25, 2), (False, 0.75, 2), (False, 1.25, 3)])
def test_guided_walk_passes_over_placed_bands_in_either_direction(reach_from_below, factor, calls):
    # 25 % off moves the band by three to four codes, inward at the low end for a
    # fast seed and at the high end for a slow one, outward otherwise
    guide_end = nominal_guides(CurvedRing())[reach_from_below]
    end = 0.20 if reach_from_below else 0.50
    guided, walked, bisected = ScaledRing(factor), ScaledRing(factor), ScaledRing(factor)
    band = guided.band_for(end, reach_from_below, guide_end.band, guide_end)
    assert band == walked.band_for(end, reach_from_below, guide_end.band) == bisected.band_for(end, reach_from_below)
    assert abs(band - guide_end.band) >= 3
    assert guided.calls == calls < walked.calls


def test_a_seed_like_the_nominal_takes_few_runs():
    guides = nominal_guides(CurvedRing())
    seed = ScaledRing(1.0)
    duty.tune_end(seed, guides[True], 0.20, True, 0.20, 0.50)
    # the end's reading and at most two of the secant; band 1 at 0.20 V is 10 % fast
    assert seed.calls <= 3


def test_next_band_near_the_target_is_simulated():
    # band 1 at 0.20 V reads 7.95 GHz, inside the margin, so it is read and chosen
    guides = nominal_guides(CurvedRing())
    seed = ScaledRing(7.95e9 / (10.5e9 / 1.09 - 0.9e9))
    band, _, _ = duty.tune_end(seed, guides[True], 0.20, True, 0.20, 0.50)
    assert band == 1 == seed.band_for(0.20, True)


@pytest.mark.parametrize("error", [0.995, 1.005])
def test_a_band_table_off_by_less_than_the_margin_keeps_the_band_rule(error):
    guides = nominal_guides(CurvedRing())
    guides[True].bands = {code: value * (error if code < 2 else 1.0) for code, value in guides[True].bands.items()}
    base = 10.5e9 / 1.09 - 0.9e9
    # seeds whose band 1 at 0.20 V lies from 1.5 % below to 1.5 % above 7.96 GHz
    for factor in np.linspace(0.985, 1.015, 13) * 7.96e9 / base:
        seed = ScaledRing(factor)
        band, _, _ = duty.tune_end(seed, guides[True], 0.20, True, 0.20, 0.50)
        assert band == seed.band_for(0.20, True)


def test_target_outside_the_window_fails():
    guides = nominal_guides(CurvedRing())
    with pytest.raises(duty.MeasureError):
        duty.tune_end(ScaledRing(0.5), guides[True], 0.20, True, 0.20, 0.50)


def test_retune_with_a_guide_moves_range_when_the_nominal_cannot_reach():
    guides = nominal_guides(CurvedRing())
    rings = [ShiftedRing(0.5), ShiftedRing(1.0), ShiftedRing(1.2)]
    code, band, vctrl = duty.retune(rings, 0, guides[True].band, True, 0.20, 0.50, guides[True])
    assert code == 1
    assert abs(rings[1].frequency(band, vctrl) - duty.TARGET_HZ) <= duty.TOLERANCE_HZ


@pytest.mark.parametrize("reach_from_below", [True, False])
def test_moved_range_walks_from_the_nominal_band_under_the_band_rule(reach_from_below):
    # range 0 cannot reach; range 1 walks from the guide's band instead of bisecting
    guide_end = nominal_guides(CurvedRing())[reach_from_below]
    end = 0.20 if reach_from_below else 0.50
    rings = [ShiftedRing(0.5), ShiftedRing(1.0)]
    code, band, vctrl = duty.retune(rings, 0, guide_end.band, reach_from_below, 0.20, 0.50, guide_end)
    bisected = ShiftedRing(1.0)
    assert code == 1 and band == bisected.band_for(end, reach_from_below)
    bisected.vctrl_for(band, 0.20, 0.50)
    assert abs(rings[1].frequency(band, vctrl) - duty.TARGET_HZ) <= duty.TOLERANCE_HZ
    assert rings[1].calls <= bisected.calls


# WARM DUTY RUNS
def warm_then_cold(duty_p, cold_p):
    calls = []

    def run(stop, warm):
        calls.append(warm)
        time, clkp = drifting_clock(duty_p if warm else cold_p, stop)
        return time, {"clkp": clkp, "clkn": VDD - clkp, "clk": clkp, "osc": clkp}
    return run, calls


def windows():
    return duty.duty_windows("tt", True)


def test_settled_warm_run_is_read_alone():
    run, calls = warm_then_cold(lambda t: 0.48, lambda t: 0.40)
    (duty_p, duty_n), _, _, stop, _ = duty.settled_duty(run, VDD / 2, windows())
    assert calls == [True] and stop == duty.WARM_DUTY_WINDOWS[0][0]
    assert duty_p == pytest.approx(48.0, abs=0.1) and duty_n == pytest.approx(52.0, abs=0.1)


def test_drifting_warm_run_is_run_again_cold():
    run, calls = warm_then_cold(lambda t: 0.48 + 0.05 * np.exp(-t / 1.0e-9), lambda t: 0.47)
    (duty_p, _), _, _, stop, _ = duty.settled_duty(run, VDD / 2, windows())
    assert calls == [True, False] and stop == duty.DUTY_WINDOWS[0][0]
    assert duty_p == pytest.approx(47.0, abs=0.1)


def test_window_top_from_the_supply_finds_its_readings():
    # 0.7 - 0.2 is not 0.5 in floating point; readings are keyed on the rounded value
    top = 0.7 - duty.WINDOW_MARGIN_V
    guides = nominal_guides(CurvedRing(), 0.20, top)
    seed = ScaledRing(1.02)
    band, vctrl, frequency = duty.tune_end(seed, guides[False], top, False, 0.20, top)
    assert band == seed.band_for(top, False) and abs(frequency - duty.TARGET_HZ) <= duty.TOLERANCE_HZ


def test_warm_run_drifting_less_than_a_cold_one_may_still_be_run_again():
    # 3 % decaying with 0.6 ns moves the warm reading by about 0.05 point
    # between 1.2 and 1.6 ns: settled for a cold run, not for a warm one
    run, calls = warm_then_cold(lambda t: 0.48 + 0.03 * np.exp(-t / 0.6e-9), lambda t: 0.47)
    *_, drift = duty.settled_duty(run, VDD / 2, windows()[:1])
    assert duty.WARM_SETTLED_PCT < drift < duty.SETTLED_PCT
    run, calls = warm_then_cold(lambda t: 0.48 + 0.03 * np.exp(-t / 0.6e-9), lambda t: 0.47)
    duty.settled_duty(run, VDD / 2, windows())
    assert calls == [True, False]


def test_ss_reads_its_warm_run_late_and_a_moved_range_runs_cold():
    assert duty.duty_windows("tt", True) == [(2.8e-9, 1.6e-9, 1.2e-9, True), (4.4e-9, 3.2e-9, 2.4e-9, False)]
    assert duty.duty_windows("ff", True) == duty.duty_windows("tt", True)
    assert duty.duty_windows("ss", True) == [(4.0e-9, 2.8e-9, 2.4e-9, True), (4.4e-9, 3.2e-9, 2.4e-9, False)]
    for corner in ("tt", "ss", "ff"):
        assert duty.duty_windows(corner, False) == [(4.4e-9, 3.2e-9, 2.4e-9, False)]


def test_ss_warm_run_settling_with_an_overshoot_is_read_after_it():
    # 2 % ringing down with 0.6 ns: off by 0.1 point at 1.6 ns, settled by 2.8 ns
    ringing = lambda t: 0.49 + 0.02 * np.exp(-t / 0.6e-9) * np.cos(t / 0.5e-9)
    run, calls = warm_then_cold(ringing, lambda t: 0.47)
    (duty_p, _), _, _, stop, drift = duty.settled_duty(run, VDD / 2, duty.duty_windows("ss", True))
    assert calls == [True] and stop == 4.0e-9 and drift < duty.WARM_SETTLED_PCT
    assert duty_p == pytest.approx(49.0, abs=0.03)
    run, calls = warm_then_cold(ringing, lambda t: 0.47)
    duty.settled_duty(run, VDD / 2, duty.duty_windows("tt", True))
    assert calls == [True, False]
