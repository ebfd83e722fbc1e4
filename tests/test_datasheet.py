import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def run(tmp_path, *folders, datasheet_file=None, pending=None):
    args = [str(folder) for folder in folders] + [
        "--limits", str(CASES / "limits.toml"), "--config", str(CASES / "dtcpll.toml"),
        "--pending", str(pending or CASES / "pending"), "--run", "the run of commit 0000000, 1 January 2026"]
    if datasheet_file:
        args += ["--datasheet", str(datasheet_file)]
    else:
        args += ["--out", str(tmp_path / "results.md")]
    status = datasheet.main(args)
    text = (tmp_path / "results.md").read_text() if status == 0 and not datasheet_file else None
    return status, text


def line_of(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| `{row}`")]
    assert len(found) == 1, f"{row}: {found}"
    return [part.strip() for part in found[0].strip("|").split("|")]


def copy_full(tmp_path):
    folder = tmp_path / "full"
    shutil.copytree(CASES / "full", folder)
    return folder


# RESULTS
def test_worst_of_each_corner(tmp_path):
    status, text = run(tmp_path, CASES / "full")
    assert status == 0
    header = next([part.strip() for part in line.strip("|").split("|")] for line in text.splitlines()
                  if line.startswith("| Row"))
    assert header == ["Row", "Kind", "Limit", "tt", "ss", "Unit", "Source", "Status"]
    low = line_of(text, "duty_low")
    assert low[3:5] == ["48.8", "46.5"]
    assert low[-1] == "missed at ss"
    high = line_of(text, "duty_high")
    assert high[3:5] == ["52.5", "50.2"]
    assert high[-1] == "met"


def test_worst_in_both_orders(tmp_path):
    folder = copy_full(tmp_path)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    status, text = run(tmp_path, folder)
    assert status == 0
    assert line_of(text, "duty_low")[3:5] == ["48.8", "46.5"]
    assert line_of(text, "duty_high")[3:5] == ["52.5", "50.2"]
    assert line_of(text, "loop_bandwidth")[3] == "4.35"


def test_two_sided_row_takes_least_margin(tmp_path):
    status, text = run(tmp_path, CASES / "full")
    bandwidth = line_of(text, "loop_bandwidth")
    assert bandwidth[2] == "3.6 to 4.4"
    assert bandwidth[3] == "4.35"
    assert bandwidth[4] == ""


def test_temperature_ends_in_order(tmp_path):
    status, text = run(tmp_path, CASES / "full")
    edge = line_of(text, "osc_high_edge")
    assert edge[3:5] == ["13.64 / 11.95", "9.79 / 7.9"]
    assert edge[-1] == "missed at ss 125 C"
    assert edge[6] == "transistors, vco deck, schematic"


def test_pending_and_goal(tmp_path):
    status, text = run(tmp_path, CASES / "full")
    assert line_of(text, "flow_violations")[-1] == "pending: not built yet: the flow is later work"
    assert line_of(text, "logic_power")[1] == "reported"
    assert line_of(text, "total_power_mw")[-1] == "pending: needs the logic's power"
    pulse = line_of(text, "pfd_reset_pulse")
    assert pulse[1] == "block"
    assert pulse[-1] == "missed at ss; pending: 25.3 ps at ss against 15 to 20"
    assert "| `noise-divider` | divider jitter not measured |" in text
    assert "verdict OPEN" in text


def test_goal_sums_its_rows(tmp_path):
    folder = copy_full(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as stream:
        stream.write("logic_power,tt,1.2,mW,schematic\n")
    status, text = run(tmp_path, folder)
    assert status == 0
    goal = line_of(text, "total_power_mw")
    assert goal[3] == "4.5"
    assert goal[-1].startswith("met")


def test_sim_folders_leave_other_benches_not_run(tmp_path):
    status, text = run(tmp_path, CASES / "dtcpll.sim.vco")
    assert status == 0
    edge = line_of(text, "osc_high_edge")
    assert edge[3] == "13.64 / 11.95"
    assert line_of(text, "duty_low")[-1] == "not run: no duty bench in this run"
    assert "no model bench" in text


# SECTIONS FROM THE RUN FOLDERS
def test_noise_groups_are_root_sum_square(tmp_path):
    status, text = run(tmp_path, CASES / "full")
    lines = {line.split("|")[1].strip(): [part.strip() for part in line.strip("|").split("|")]
             for line in text.splitlines() if line.startswith("| ")}
    assert lines["tuning path (bias, vtoi, headers, R1), kit's cards"][2:4] == ["5", "5"]
    assert lines["ring devices, kit's cards"][2:4] == ["0", "1.5"]
    assert lines["ring devices, NTNOI = 2"][2] == "6"
    assert lines["total, kit's cards"][2:4] == ["5", "5.2"]


def test_power_reads_printed_figures(tmp_path):
    status, text = run(tmp_path, CASES / "full")
    lines = {line.split("|")[1].strip(): [part.strip() for part in line.strip("|").split("|")]
             for line in text.splitlines() if line.startswith("| ")}
    assert lines["bias"][2:4] == ["0.0888", "not run"]
    assert lines["every analog block"][2:4] == ["3.3", "not run"]


def test_datasheet_markers_rewritten(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    status, _ = run(tmp_path, CASES / "full", datasheet_file=sheet)
    assert status == 0
    text = sheet.read_text()
    assert "\nold\n" not in text
    assert "| `duty_low`" in text
    assert text.endswith("Text after the tables stays.\n")
    status, _ = run(tmp_path, CASES / "full", datasheet_file=sheet)
    assert sheet.read_text() == text


# BAD INPUTS
def test_missing_marker_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text((CASES / "datasheet.md").read_text().replace("<!-- end of power -->\n", ""))
    assert run(tmp_path, CASES / "full", datasheet_file=sheet)[0] == 1


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path, tmp_path / "absent")[0] == 1


def test_folder_without_values_fails(tmp_path):
    folder = tmp_path / "dtcpll.sim.vco"
    folder.mkdir()
    assert run(tmp_path, folder)[0] == 1


def test_row_without_figure_or_pending_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("".join(line + "\n" for line in (CASES / "pending").read_text().splitlines()
                               if "flow_violations" not in line))
    assert run(tmp_path, CASES / "full", pending=pending)[0] == 1


@pytest.mark.parametrize("bad", [
    "duty_low,tt,forty,%,schematic",
    "duty_low,tt,48.8,%",
    "duty_low,corner9,48.8,%,schematic",
    "no_such_row,tt,1,,schematic",
    "duty_low,tt,nan,%,schematic",
])
def test_garbled_line_fails(tmp_path, bad):
    folder = copy_full(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as stream:
        stream.write(bad + "\n")
    assert run(tmp_path, folder)[0] == 1


def test_wrong_header_fails(tmp_path):
    folder = copy_full(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,value", "row,value,where"))
    assert run(tmp_path, folder)[0] == 1


def test_model_figures_missing_a_part_fail(tmp_path):
    folder = copy_full(tmp_path)
    figures = folder / "spec" / "model" / "tt" / "figures.json"
    figures.write_text(figures.read_text().replace('"rj_pump_ps"', '"rj_pumped_ps"'))
    assert run(tmp_path, folder)[0] == 1
