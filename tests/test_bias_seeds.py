import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_seeds  # noqa: E402
import duty  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12


def ring(frequency, stop=2e-9, settle=0.2e-9):
    """A sine of the given frequency whose swing grows in over settle."""
    time = np.arange(0.0, stop, STEP)
    envelope = np.minimum(1.0, time / settle)
    return time, VDD / 2 * (1 + envelope * np.sin(2 * np.pi * frequency * time))


def clock(rises, high, stop, edge=20e-12):
    """A trapezoid high for `high` after each rise in `rises`."""
    time = np.arange(0.0, stop, STEP)
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0.0, 1.0)
        down = np.clip((time - rise - high) / edge, 0.0, 1.0)
        level = np.maximum(level, up - down)
    return time, VDD * level


PERIOD = bias_seeds.REFERENCE_PERIOD
DIV_RISES = (0.1e-9, 0.1e-9 + PERIOD)
STOP = DIV_RISES[1] + PERIOD


def div_wave():
    return clock(DIV_RISES, 1e-9, STOP)


# FREQUENCY
def test_frequency_of_a_known_ring():
    time, voltage = ring(8e9)
    assert bias_seeds.frequency_ghz(time, voltage) == pytest.approx(8.0, rel=1e-3)


def test_half_the_frequency_reads_half():
    time, voltage = ring(4e9, stop=3e-9)
    assert bias_seeds.frequency_ghz(time, voltage) == pytest.approx(4.0, rel=1e-3)


def test_start_up_before_the_settling_time_is_left_out():
    # 6 GHz for the first 0.8 ns, then 8 GHz
    time = np.arange(0.0, 2e-9, STEP)
    phase = np.where(time < 0.8e-9, 6e9 * time, 6e9 * 0.8e-9 + 8e9 * (time - 0.8e-9))
    voltage = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    assert bias_seeds.frequency_ghz(time, voltage) == pytest.approx(8.0, rel=1e-3)


def test_too_few_edges_raise():
    time, voltage = ring(2e9, stop=2e-9)
    with pytest.raises(BenchError):
        bias_seeds.frequency_ghz(time, voltage)


def test_flat_line_raises():
    time = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(BenchError):
        bias_seeds.frequency_ghz(time, np.full_like(time, VDD))


# DTC DELAY
def test_delay_of_the_second_cycle():
    time, div = div_wave()
    _, divd = clock([rise + 300e-12 for rise in DIV_RISES], 0.5e-9, STOP)
    delay, late = bias_seeds.dtc_delay_ps(time, div, divd, VDD / 2)
    assert delay == pytest.approx(300.0, abs=0.5)
    assert not late


def test_second_cycle_is_the_one_read():
    time, div = div_wave()
    _, divd = clock([DIV_RISES[0] + 250e-12, DIV_RISES[1] + 400e-12], 0.5e-9, STOP)
    delay, late = bias_seeds.dtc_delay_ps(time, div, divd, VDD / 2)
    assert delay == pytest.approx(400.0, abs=0.5)
    assert not late


def test_divd_stuck_high_reads_a_period_and_late():
    time, div = div_wave()
    divd = np.where(time > 20e-12, VDD, 0.0)
    delay, late = bias_seeds.dtc_delay_ps(time, div, divd, VDD / 2)
    assert delay == pytest.approx(1e12 * PERIOD, rel=1e-3)
    assert late


def test_edge_after_div_falls_is_read_not_late():
    time, div = div_wave()
    _, divd = clock([rise + 1.2e-9 for rise in DIV_RISES], 20e-12, STOP)
    delay, late = bias_seeds.dtc_delay_ps(time, div, divd, VDD / 2)
    assert delay == pytest.approx(1200.0, abs=0.5)
    assert not late


def test_first_cycle_edge_landing_in_the_second_reads_late():
    # the first cycle fires 0.2 ns into the second, which alone would read 200 ps
    time, div = div_wave()
    _, divd = clock([DIV_RISES[1] + 200e-12], 20e-12, STOP)
    delay, late = bias_seeds.dtc_delay_ps(time, div, divd, VDD / 2)
    assert late
    assert delay >= 1e12 * PERIOD * 0.99


def test_missing_div_edge_raises():
    time, div = clock(DIV_RISES[:1], 1e-9, STOP)
    with pytest.raises(BenchError):
        bias_seeds.dtc_delay_ps(time, div, div, VDD / 2)


def test_span_is_the_later_code_less_the_earlier():
    assert bias_seeds.span_ps((340.0, False), (650.0, False)) == pytest.approx(310.0)
    assert bias_seeds.span_ps((650.0, False), (340.0, False)) == pytest.approx(-310.0)


@pytest.mark.parametrize("late", [(True, False), (False, True)])
def test_late_code_gives_no_span(late):
    assert bias_seeds.span_ps((3200.0, late[0]), (3500.0, late[1])) == 0.0


# PICKING AND ORDER
LINES = {1: 0.330, 2: 0.461, 3: 0.237, 4: 0.428, 5: 0.250}


def test_extremes_in_both_orders():
    backwards = dict(reversed(list(LINES.items())))
    for values in (LINES, backwards):
        assert bias_seeds.extremes(values, 2, True) == [2, 4]
        assert bias_seeds.extremes(values, 2, False) == [3, 5]


def test_extremes_of_too_few_raise():
    with pytest.raises(BenchError):
        bias_seeds.extremes({1: 0.3}, 2, True)


def test_worst_figures_in_both_orders():
    fast = {0: 12.7, 22: 6.7, 31: 8.1}
    slow = {0: 4.1, 12: 6.4, 4: 6.2}
    dtc = {0: (342.0, 309.0), 12: (3200.0, 0.0), 27: (1210.0, 303.0)}
    for flip in (False, True):
        order = (lambda values: dict(reversed(list(values.items())))) if flip else dict
        worst = bias_seeds.worst_figures(order(fast), order(slow), order(dtc))
        assert worst == {"fmax_worst_ghz": 6.7, "fmin_worst_ghz": 6.4, "dtc_t0_max_ps": 3200.0,
                         "dtc_t0_min_ps": 342.0, "dtc_span_min_ps": 0.0}


def test_worst_of_nothing_raises():
    with pytest.raises(BenchError):
        bias_seeds.worst_figures({}, {0: 4.0}, {0: (300.0, 300.0)})


def test_frequency_falling_with_the_line_passes():
    assert bias_seeds.falls_with_line([(0.337, 12.7), (0.461, 6.7), (0.428, 8.1)])


def test_frequency_rising_with_the_line_fails():
    assert not bias_seeds.falls_with_line([(0.337, 6.7), (0.461, 12.7), (0.428, 8.1)])
    assert not bias_seeds.falls_with_line([(0.337, 12.7), (0.461, 8.1), (0.428, 6.7)])


def test_sigma_of_a_known_spread():
    assert bias_seeds.sigma_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)


# OPERATING POINT
LOG = """line_v = 3.368000e-01
ib_dtc_ua = 1.002800e+01
ib_cp_ua = 9.393000e+00
ib_uga_ua = 9.759000e+00
RUN COMPLETE
"""


def test_operating_point_reads_the_line_and_currents():
    values = bias_seeds.read_operating_point(LOG, VDD)
    assert values == {"line_v": pytest.approx(0.3368), "ib_dtc_ua": pytest.approx(10.028),
                      "ib_cp_ua": pytest.approx(9.393), "ib_uga_ua": pytest.approx(9.759)}


@pytest.mark.parametrize("broken", [
    LOG.replace("ib_cp_ua = 9.393000e+00\n", ""),
    LOG.replace("1.002800e+01", "1.0028e+0x"),
    LOG.replace("9.759000e+00", "-9.759000e+00"),
    LOG.replace("3.368000e-01", "7.5e-01"),
    "",
])
def test_operating_point_missing_or_garbled_fails(broken):
    with pytest.raises(BenchError):
        bias_seeds.read_operating_point(broken, VDD)


# LOADS
def test_loads_come_from_the_pump_and_dtc_netlists():
    netlist = duty.read_subcircuits(ROOT / "blocks" / "dtc.sp")
    pump = duty.read_subcircuits(ROOT / "blocks" / "cp.sp")
    text = bias_seeds.load_subcircuits(netlist, pump)
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(".")]
    assert "Cib" in names and sum(name.startswith("Xib") for name in names) >= 2
    assert {"Xreference", "Xreference_quarter", "Ncopy_n", "Ntriode_n"} <= set(names)
    assert sum(name.startswith("Nugabias") for name in names) == 4


def test_missing_dtc_diode_raises():
    netlist = {"dtc": (".subckt dtc ib vss", ["Nsink0 sink0 ib vss vss nmos_lvt nfin=1 l=84n"])}
    pump = duty.read_subcircuits(ROOT / "blocks" / "cp.sp")
    with pytest.raises(BenchError):
        bias_seeds.load_subcircuits(netlist, pump)


# STARTING STATE
STATE = {"xbias.nbias": 0.27732, "xbias.xdtc_switch.a": 0.41, "ib_dtc": 0.255977, "ib_vtoi": 0.354388,
         "xring.node1": 0.0, "xring.xstage1.bottom3": 0.0, "osc": 0.0, "vctrl": 0.35, "vdd": 0.7,
         "band0": 0.0, "range1": 0.0, "xrestore.in": 0.31}


def test_dtc_start_takes_the_bias_nodes_alone():
    values = bias_seeds.bias_state(STATE)
    assert values == {"xbias.nbias": 0.27732, "xbias.xdtc_switch.a": 0.41, "ib_dtc": 0.255977,
                      "ib_vtoi": 0.354388}
    text = bias_seeds.initial_lines(values)
    assert all(line.startswith(".ic ") for line in text.splitlines())
    assert "v(xbias.nbias)=0.27732" in text


def test_state_without_bias_nodes_raises():
    with pytest.raises(BenchError):
        bias_seeds.bias_state({"xring.node1": 0.0, "osc": 0.0})


def test_ring_start_sets_the_setting_and_the_ring():
    values = bias_seeds.ring_start(STATE, (3, 9), 0.5, VDD)
    assert values["vctrl"] == 0.5 and values["ihdr_fixed"] == 0.354388
    assert values["range1"] == VDD and values["range0"] == VDD
    assert (values["band3"], values["band2"], values["band1"], values["band0"]) == (VDD, 0.0, 0.0, VDD)
    assert values["xring.node1"] == 0.0 and values["xring.node2"] == VDD and values["osc"] == 0.0
    # bands 2 and 1 off: their plates start at vdd, the on bands' plates are left free
    plates = {name for name in values if ".bottom" in name}
    assert plates == {f"xring.xstage{stage}.bottom{bit}" for stage in (1, 2, 3) for bit in (2, 1)}
    assert values["xrestore.in"] == 0.31 and values["xbias.nbias"] == 0.27732
