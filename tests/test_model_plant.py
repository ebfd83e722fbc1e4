import json
import math
from dataclasses import replace

import numpy as np
import pytest

from model.plant import T_REF, Filter, Plant, PlantParams

QUIET = dict(noise=False)


def params(**changes):
    return replace(PlantParams.typical(), **{**QUIET, **changes})


def controls(**changes):
    base = dict(band=6, range=0, icp=32, p=9, code=0, trim=32, cp_en=False, vhold=False,
                hold_hi=False, hold_lo=False, fast=False)
    return {**base, **changes}


# FILTER
def test_filter_charge_and_integral():
    p = params()
    cell = Filter(p, 0.3)
    current, duration = 40e-6, 2e-9
    charge = p.c1 * cell.v1 + p.c2 * cell.vctrl
    integral = cell.integral(current, duration)
    # reference: the same filter in 20 000 explicit Euler steps
    v1, v2, dt, area = 0.3, 0.3, duration / 20000, 0.0
    for _ in range(20000):
        i1 = (v2 - v1) / p.r1
        area += v2 * dt
        v2 += (current - i1) / p.c2 * dt
        v1 += i1 / p.c1 * dt
    cell.advance(current, duration)
    assert p.c1 * cell.v1 + p.c2 * cell.vctrl - charge == pytest.approx(current * duration, rel=1e-12)
    assert cell.vctrl == pytest.approx(v2, rel=1e-4)
    assert integral == pytest.approx(area, rel=1e-6)


# FREE RUNNING
def test_divider_period_is_n_vco_periods():
    p = params()
    vctrl = 0.33
    plant = Plant(p, vctrl=vctrl, bias=1.0)
    edges = []
    for cycle in range(40):
        edges += [cycle * T_REF + t for t in plant.step(controls(p=9)).div_edges]
    spacing = np.diff(edges)
    assert spacing == pytest.approx(25 / p.frequency(0, 6, vctrl), rel=1e-12)


def test_modulus_follows_p():
    p = params()
    plant = Plant(p, vctrl=0.33, bias=1.0)
    edges = []
    for cycle in range(40):
        edges += [cycle * T_REF + t for t in plant.step(controls(p=10)).div_edges]
    assert np.diff(edges) == pytest.approx(26 / p.frequency(0, 6, 0.33), rel=1e-12)


# HOLD
@pytest.mark.parametrize("flags, step", [({}, 0), ({"hold_hi": True}, 1), ({"hold_lo": True}, -1)])
def test_hold_levels(flags, step):
    p = params()
    plant = Plant(p, vctrl=0.0, bias=1.0)
    for _ in range(400):
        out = plant.step(controls(vhold=True, **flags))
    assert out.vctrl == pytest.approx(p.vmid + step * p.vdd / 14, abs=1e-12)


def test_hold_slews_at_the_buffer_current():
    p = params()
    plant = Plant(p, vctrl=0.0, bias=1.0)
    out = plant.step(controls(vhold=True))
    assert out.vctrl == pytest.approx(p.hold_drive * T_REF / (p.c1 + p.c2), rel=1e-9)


# LOOP SENSE
# A slow VCO leaves divd late: sign 1, UP, vctrl rises. A fast one the reverse.
@pytest.mark.parametrize("vctrl, late", [(0.30, 1), (0.40, 0)])
def test_sign_and_pump_direction(vctrl, late):
    p = params()
    target = 25 * p.f_ref
    plant = Plant(p, vctrl=vctrl, bias=1.0, vco_phase=25 - target * (T_REF / 2 - p.dtc(0)), div_phase=0.0)
    band = min(range(16), key=lambda b: abs(p.frequency(0, b, p.vmid) - target))
    outs = [plant.step(controls(band=band, cp_en=True)) for _ in range(3)]
    assert [o.sign for o in outs] == [late] * 3
    assert (outs[-1].vctrl > vctrl) == bool(late)


# PFD GAIN NEAR LOCK
@pytest.mark.parametrize("lead, net", [(2e-12, 2.6e-12), (-2e-12, -2.6e-12), (20e-12, 21.5e-12),
                                       (-20e-12, -21.5e-12)])
def test_pfd_net_pulse(lead, net):
    plant = Plant(params(pfd_gain=1.3, pfd_linear=5e-12), bias=1.0)
    plant.pfd_up, plant.pfd_dn = (0.0, lead) if lead >= 0 else (-lead, 0.0)
    now = max(plant.pfd_up, plant.pfd_dn)
    ends = dict((which, t) for t, which in plant._reset(now))
    assert (ends["up"] - plant.pfd_up) - (ends["dn"] - plant.pfd_dn) == pytest.approx(net, abs=1e-18)


# COLD START
def test_ring_waits_for_the_bias():
    p = params(bias_tau_fast=1e-6, ring_tau=10e-6)
    plant = Plant(p)
    cycles = round(1e-6 / T_REF)
    for _ in range(cycles):
        plant.step(controls(vhold=True, fast=True))
    t = cycles * T_REF
    assert plant.bias == pytest.approx(1 - math.exp(-t / 1e-6), rel=1e-9)
    # two lags: 1 - (tau e^-t/tau - lag e^-t/lag) / (tau - lag)
    expected = 1 - (1e-6 * math.exp(-t / 1e-6) - 10e-6 * math.exp(-t / 10e-6)) / (1e-6 - 10e-6)
    assert plant.ring == pytest.approx(expected, rel=1e-9)


# SAMPLER
def test_trim_moves_the_decision():
    p = params(trim_step=1e-12)
    plant = Plant(p, bias=1.0)
    ref = T_REF
    assert plant._sample(ref, controls(trim=32), [ref + 0.5e-12])[0] == 1
    assert plant._sample(ref, controls(trim=33), [ref + 0.5e-12])[0] == 0
    assert plant._sample(ref, controls(trim=31), [ref - 0.5e-12])[0] == 1
    assert plant._sample(ref, controls(trim=32), [ref - 0.5e-12])[0] == 0


# GARBLED INPUT
def test_json_round_trip(tmp_path):
    p = PlantParams.typical()
    p.to_json(tmp_path / "plant.json")
    back = PlantParams.from_json(tmp_path / "plant.json")
    assert np.array_equal(back.vco_freq, p.vco_freq) and back.r1 == p.r1


@pytest.mark.parametrize("change", [
    lambda d: d.pop("r1"),
    lambda d: d.update(extra=1),
    lambda d: d.update(r1=-1.0),
    lambda d: d.update(r1="3k"),
    lambda d: d.update(vco_freq=d["vco_freq"][:2]),
    lambda d: d["dtc_delay"].__setitem__(5, float("nan")),
    lambda d: d.update(dtc_delay=[1e-12] * 256),
    lambda d: d.update(vco_vctrl=d["vco_vctrl"][::-1]),
])
def test_garbled_json_fails(tmp_path, change):
    data = PlantParams.typical().to_dict()
    change(data)
    (tmp_path / "plant.json").write_text(json.dumps(data))
    with pytest.raises((ValueError, TypeError)):
        PlantParams.from_json(tmp_path / "plant.json")


def test_not_json_fails(tmp_path):
    (tmp_path / "plant.json").write_text("{ vdd: 0.7 ")
    with pytest.raises(ValueError):
        PlantParams.from_json(tmp_path / "plant.json")


@pytest.mark.parametrize("change", [{"band": 16}, {"icp": -1}, {"code": 256}, {"trim": 1.5},
                                    {"p": True}, {"vhold": 2}])
def test_bad_controls_fail(change):
    plant = Plant(params(), bias=1.0)
    with pytest.raises(ValueError):
        plant.step(controls(**change))


def test_missing_control_fails():
    plant = Plant(params(), bias=1.0)
    settings = controls()
    settings.pop("fast")
    with pytest.raises(ValueError):
        plant.step(settings)
