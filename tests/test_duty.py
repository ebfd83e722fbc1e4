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
    """Bands 9 % apart, 6 GHz/V inside a band, band 0 fastest; no simulation."""

    def __init__(self):
        self.calls = 0

    def frequency(self, band, vctrl):
        self.calls += 1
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

    def frequency(self, band, vctrl):
        return self.factor * super().frequency(band, vctrl)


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
NAMES = {"vtoi": "vtoi__vtoi", "ring": "ring__ring", "restore": "restore__restore", "obuf": "obuf__obuf"}


def run_deck(band, buffer=True):
    return duty.deck("header.spice", "netlist.sp", NAMES, band, 0.35, 1.6e-9, 0.7, 0.324, 0, buffer)


def test_off_band_plates_start_at_vdd():
    # band 5 has bits 3 and 1 off, so six plates over the three stages start at vdd
    text = run_deck(5)
    plates = [word for word in text.split() if word.startswith("v(xring.xstage")]
    assert len(plates) == 6
    assert all(word.endswith("bottom3)={vdd}") or word.endswith("bottom1)={vdd}") for word in plates)
    assert "uic" in text and "vib ib 0 0.324000" in text


def test_all_bands_on_leave_no_empty_initial_condition():
    lines = [line.strip() for line in run_deck(15).splitlines()]
    assert ".ic" not in lines
    assert not any("bottom" in line for line in lines)


def test_tuning_deck_leaves_out_the_buffer():
    tuning, full = run_deck(2, buffer=False), run_deck(2)
    assert "obuf__obuf" not in tuning and "v(clkp)" not in tuning
    assert "Xobuf clk clkp clkn vdd 0 obuf__obuf" in full and "v(clkp) v(clkn)" in full


def test_bias_line_reads_its_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(duty.spice, "run", lambda folder, text: "line_v = 3.2416665342e-01\nRUN COMPLETE\n")
    assert duty.bias_line_v(tmp_path, "header.spice") == pytest.approx(0.32416665)


@pytest.mark.parametrize("output", ["line_v = nan\n", "v(ib) = 3.24e-01\n", ""])
def test_bias_line_without_its_figure_fails(monkeypatch, tmp_path, output):
    monkeypatch.setattr(duty.spice, "run", lambda folder, text: output)
    with pytest.raises(spice.BenchError):
        duty.bias_line_v(tmp_path, "header.spice")
