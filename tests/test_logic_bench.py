import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"


def run(*args):
    return subprocess.run([sys.executable, str(BENCH), *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("text", ["{not json", '{"vdd": 0.7}', '{"vdd": 0.7, "colour": 1}'])
def test_cold_start_with_garbled_parameters_fails(tmp_path, text):
    params = tmp_path / "params.json"
    params.write_text(text)
    done = run("--cold-start", str(params), "--out", str(tmp_path / "out"))
    assert done.returncode != 0
    assert "lock_us" not in done.stdout


def test_cold_start_with_no_parameter_file_fails(tmp_path):
    done = run("--cold-start", str(tmp_path / "missing.json"), "--out", str(tmp_path / "out"))
    assert done.returncode != 0
    assert "lock_us" not in done.stdout


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_worker_counts_read_from_its_log(tmp_path):
    log = tmp_path / "worker.log"
    log.write_text("noise\nworker_cases = 17\nmore = 3\nworker_failures = 2\n")
    assert bench_module().worker_counts(log) == (17, 2)


@pytest.mark.parametrize("text", ["worker_cases = 17\n", "worker_failures = 0\n", "", "worker_cases = many\nworker_failures = 0\n"])
def test_worker_log_without_counts_fails(tmp_path, text):
    log = tmp_path / "worker.log"
    log.write_text(text)
    module = bench_module()
    with pytest.raises(module.BenchError):
        module.worker_counts(log)


def test_help_names_the_cold_start():
    done = run("--help")
    assert done.returncode == 0 and "--cold-start" in done.stdout
