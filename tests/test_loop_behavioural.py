import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402

PERIOD = 3.2e-9
FIRST_PUMPED_EDGE = 12.8e-9   # the reference edge after the pump turns on at 9.85 ns
SOURCES = (ROOT / "rtl" / "sources.f").read_text().split() + [
    "tb/loop/monitor.sv", "tb/loop/behavioural_divider.sv", "tb/loop/behavioural_dtc.sv",
    "tb/loop/behavioural_pfd.sv", "tb/loop/top_behavioural.sv"]


def test_behavioural_loop_locks_with_the_core_in_the_loop(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "top_behavioural", "-o",
                    str(tmp_path / "loop_behavioural.vvp")] + [str(ROOT / f) for f in SOURCES],
                   check=True)
    shutil.copy(ROOT / "benches" / "loop_behavioural.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "vctrl_end" in result.stdout, result.stdout[-2000:]

    log = edges.read_edges(tmp_path / "edges.txt")
    settling = edges.judge_lock(log, FIRST_PUMPED_EDGE - 0.5 * PERIOD, PERIOD)
    assert settling.initial_ps > 50, "the run must start from a late divider edge"
    assert settling.locked
    assert settling.count_errors == 0
