import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / line.strip() for line in (ROOT / "rtl" / "sources.f").read_text().splitlines() if line.strip()]
TB = ROOT / "tb"
BUILD = Path(os.environ.get("RTL_BUILD", ROOT / "build" / "rtl"))

# Six sequence cases, three at the word ends and one reset case
COCOTB_TESTS = 10


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path


def test_core_on_icarus(monkeypatch):
    require("iverilog")
    require("vvp")
    from cocotb_tools.runner import get_results, get_runner

    monkeypatch.syspath_prepend(str(TB))
    runner = get_runner("icarus")
    runner.build(
        sources=RTL,
        hdl_toplevel="dtcpll_core",
        build_dir=BUILD / "icarus",
        build_args=["-Wall", f"-I{ROOT / 'rtl'}"],
        timescale=("1ps", "1ps"),
        always=True,
    )
    try:
        results = runner.test(
            test_module="test_core",
            hdl_toplevel="dtcpll_core",
            test_dir=BUILD / "icarus",
            seed=1,
        )
    except SystemExit as stop:
        pytest.fail(f"cocotb run stopped with exit status {stop.code}, log above")

    tests, failed = get_results(results)
    assert failed == 0, f"{failed} of {tests} cocotb tests failed"
    assert tests == COCOTB_TESTS, f"cocotb ran {tests} tests, expected {COCOTB_TESTS}"


@pytest.mark.parametrize("top", ["dtcpll_core", "dtcpll_logic", "ssc"])
def test_synthesises_without_latches(top):
    yosys = require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    script = "; ".join([
        f"read_slang --top {top} -I {ROOT / 'rtl'} " + " ".join(str(path) for path in RTL),
        f"synth -top {top}",
        "check -assert",
        "select -assert-none t:$_DLATCH* t:$dlatch* t:$adlatch* t:$_SR_* t:$sr",
        "select -assert-min 1 t:$_DFF_*",
        "stat",
    ])
    done = subprocess.run(
        [yosys, "-p", script], cwd=BUILD, capture_output=True, text=True
    )
    log = BUILD / f"yosys_{top}.log"
    log.write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"yosys failed, log in {log}:\n{done.stdout[-3000:]}{done.stderr[-2000:]}"
    assert "Latch inferred" not in done.stdout
