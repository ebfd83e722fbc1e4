import os

import pytest

from benches import run_times


def make_run(top, name, start, end, log="figure = 1\n", kind="run"):
    folder = top / name
    folder.mkdir(parents=True)
    (folder / f"{kind}.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    os.utime(folder / f"{kind}.log.cmd", (start, start))
    if log is not None:
        (folder / f"{kind}.log").write_text(log)
        os.utime(folder / f"{kind}.log", (end, end))
    return folder


def test_known_times(tmp_path):
    make_run(tmp_path, "loop/tt", 1000.0, 1000.0 + 25 * 60, "locked = 1\ncore_minutes = 38.5\n", "command")
    # a command bench's own ngspice runs carry no .cmd file and are not counted again
    (tmp_path / "loop/tt/settling").mkdir()
    (tmp_path / "loop/tt/settling/run.log").write_text("RUN COMPLETE\n")
    make_run(tmp_path, "vco/ss", 1060.0, 1060.0 + 3 * 60)
    runs = {run.name: run for run in run_times.read_runs(tmp_path)}
    assert runs["loop/tt"].wall_minutes == pytest.approx(25.0)
    assert runs["loop/tt"].core_minutes == pytest.approx(38.5)
    assert runs["loop/tt"].printed
    assert runs["vco/ss"].wall_minutes == pytest.approx(3.0)
    assert runs["vco/ss"].core_minutes == pytest.approx(3.0)
    assert not runs["vco/ss"].printed
    text = run_times.report(list(runs.values()))
    lines = text.splitlines()
    # longest first, whatever the order found
    assert lines[2].startswith("| loop/tt | 0.0 | 25.0 | 38.5 |")
    assert lines[3].startswith("| vco/ss | 1.0 | 3.0 | <= 3.0 |")
    assert lines[-1] == "benches: 2 runs over 25.0 minutes, 42 core-minutes at most"


def test_order_found_does_not_matter(tmp_path):
    make_run(tmp_path, "a/tt", 0.0, 60.0)
    make_run(tmp_path, "b/tt", 0.0, 600.0)
    first = run_times.report(run_times.read_runs(tmp_path)).splitlines()[2]
    assert first.startswith("| b/tt |")


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "dtc/tt", 0.0, 60.0, log=None)
    with pytest.raises(run_times.RunTimeError, match="run.log.cmd without run.log"):
        run_times.read_runs(tmp_path)


def test_garbled_core_minutes_fails(tmp_path):
    make_run(tmp_path, "model/tt", 0.0, 60.0, "core_minutes = twelve\n", "command")
    with pytest.raises(run_times.RunTimeError, match="twelve"):
        run_times.read_runs(tmp_path)


def test_log_older_than_start_fails(tmp_path):
    make_run(tmp_path, "duty/ff", 600.0, 60.0)
    with pytest.raises(run_times.RunTimeError, match="older"):
        run_times.read_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no run folder"):
        run_times.read_runs(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1
