import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_all  # noqa: E402
import plot_cold_start  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def trace(lock_at):
    return [{"us": 0.1 * step, "f_ghz": 7.98, "vctrl": 0.35, "lock": int(step >= lock_at), "range": 1,
             "band": 7, "state": "track"} for step in range(100)]


def test_lock_time_is_first_locked_cycle():
    assert plot_cold_start.lock_time(trace(37)) == pytest.approx(3.7)


def test_lock_time_needs_lock():
    with pytest.raises(ValueError):
        plot_cold_start.lock_time(trace(1000))


def test_cold_start_draw(tmp_path):
    output = tmp_path / "cold.png"
    assert plot_cold_start.draw(trace(20), output, "case") == pytest.approx(2.0)
    assert 0 < output.stat().st_size < 150_000


def test_cold_start_without_plant_fails(tmp_path):
    assert plot_cold_start.main([str(tmp_path / "plant.json"), str(tmp_path / "cold.png")]) == 1


def test_worst_corner_in_both_orders(tmp_path):
    folder = tmp_path / "full"
    shutil.copytree(CASES / "full", folder)
    assert plot_all.worst_corner([folder], "rj_ps") == "ss"
    figures = folder / "spec" / "model" / "tt" / "figures.json"
    data = json.loads(figures.read_text())
    data["rj_ps"] = 6.0
    figures.write_text(json.dumps(data))
    assert plot_all.worst_corner([folder], "rj_ps") == "tt"


def test_worst_corner_without_model():
    assert plot_all.worst_corner([CASES / "dtcpll.sim.vco"], "rj_ps") is None


def test_model_figure_missing_fails(tmp_path):
    folder = tmp_path / "full"
    shutil.copytree(CASES / "full", folder)
    (folder / "spec" / "model" / "ss" / "figures.json").write_text("{")
    with pytest.raises(plot_all.PlotError):
        plot_all.worst_corner([folder], "rj_ps")


def test_folder_without_spec_fails(tmp_path):
    assert plot_all.main([str(tmp_path), "--out", str(tmp_path / "plots")]) == 1


def test_run_without_plot_inputs_fails(tmp_path):
    assert plot_all.main([str(CASES / "dtcpll.sim.vco"), "--out", str(tmp_path / "plots")]) == 1
