import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import plants  # noqa: E402
from model import calibration  # noqa: E402
from model.plant import PlantParams  # noqa: E402

KVCO = 3.0e9


def linear(kvco=KVCO):
    """Typical plant with straight tuning lines, range 2 band 7 at the SSC centre at vmid."""
    params = PlantParams.typical()
    vctrl = np.asarray(params.vco_vctrl)
    offsets = np.array([[0.3e9 * (4 * (r - 2) + (b - 7) / 4) for b in range(16)] for r in range(4)])
    freq = plants.F_CENTRE + offsets[:, :, None] + kvco * (vctrl - params.vmid)[None, None, :]
    return plants.changed(params, vco_freq=freq)


# SSC RAMP
def test_ramp_of_the_default_triangle():
    assert plants.ssc_ramp(PlantParams.typical()) == pytest.approx(2.5e12, rel=1e-5)


# OFFSETS
def test_tracking_error_known_answer():
    params = linear()
    found = plants.ssc_offsets(params, calibration.read_table())
    assert (found["range"], found["band"]) == (2, 7)
    assert found["vctrl"] == pytest.approx(params.vmid)
    assert found["kvco"] == pytest.approx(KVCO)

    # Typical pump: 2.09 uA a code, DN 4.7 % above UP, no droop at vmid
    icp = 2.09e-6 * found["code"] * (1 + 1.047) / 2 * 1.22
    expected = (140.03e-12 + 4.668e-12) * 2.5e12 * 3.2e-9 / (KVCO * icp)
    assert found["icp"] == pytest.approx(icp, rel=1e-6)
    assert found["tracking"] == pytest.approx(expected, rel=1e-4)
    assert 3e-12 < found["tracking"] < 8e-12


def test_pump_offset_follows_the_mismatch_sign():
    params = linear()
    table = calibration.read_table()
    found = plants.ssc_offsets(params, table)
    assert found["pump"] == pytest.approx(0.047 / 1.0235 * 19.7e-12, rel=1e-3)
    swapped = plants.changed(params, icp_up=params.icp_dn, icp_dn=params.icp_up)
    assert plants.ssc_offsets(swapped, table)["pump"] == pytest.approx(-found["pump"], rel=1e-3)


def test_sampler_offset_passed_through():
    params = plants.changed(linear(), sampler_offset=-15e-12)
    assert plants.ssc_offsets(params, calibration.read_table())["sampler"] == -15e-12


def test_flat_band_fails():
    params = plants.changed(PlantParams.typical(), vco_freq=np.full((4, 16, 15), plants.F_CENTRE))
    with pytest.raises(ValueError):
        plants.ssc_offsets(params, calibration.read_table())


# LOWEST GAIN
def test_lowest_gain_in_both_orders():
    table = calibration.read_table()
    strong, weak = linear(), plants.changed(linear(), c1=2 * 140.03e-12, c2=2 * 4.668e-12)
    assert plants.ssc_offsets(weak, table)["tracking"] == pytest.approx(
        2 * plants.ssc_offsets(strong, table)["tracking"], rel=1e-6)
    assert plants.lowest_gain({"strong": strong, "weak": weak}, table) == "weak"
    assert plants.lowest_gain({"weak": weak, "strong": strong}, table) == "weak"


def test_lowest_gain_of_nothing_fails():
    with pytest.raises(ValueError):
        plants.lowest_gain({}, calibration.read_table())


def test_committed_corner_plant_is_the_lowest_of_the_check_run():
    """ss's plant from the check run of 13ec6b4, the one the SSC corner cases load, reads and holds the
    largest tracking error of the corners whose figures the note gives (5.8 and 3.4 ps at tt and ff)."""
    params = PlantParams.from_json(ROOT / "tests" / "cases" / "plant_ss_13ec6b4.json")
    found = plants.ssc_offsets(params, calibration.read_table())
    assert params.corner == "ss"
    assert found["tracking"] == pytest.approx(7.91e-12, rel=0.01)
