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
