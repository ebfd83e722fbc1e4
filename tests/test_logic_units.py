import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = [ROOT / line.strip() for line in (ROOT / "rtl" / "sources.f").read_text().splitlines() if line.strip()]
BUILD = Path(os.environ.get("RTL_BUILD", ROOT / "build" / "rtl"))

# Toplevel, cocotb module and the number of cases it holds
UNITS = [
    ("div_count", "test_unit_div_count", 15),
    ("ssc", "test_unit_ssc", 4),
    ("lms", "test_unit_lms", 5),
    ("trim_servo", "test_unit_trim", 4),
]


@pytest.mark.parametrize("top, module, expected", UNITS)
def test_unit_on_icarus(monkeypatch, top, module, expected):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    from cocotb_tools.runner import get_results, get_runner

    monkeypatch.syspath_prepend(str(TB))
    build = BUILD / "units" / top
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=top, build_dir=build, build_args=["-Wall", f"-I{ROOT / 'rtl'}"],
                 timescale=("1ps", "1ps"), always=True)
    try:
        results = runner.test(test_module=module, hdl_toplevel=top, test_dir=build, seed=1)
    except SystemExit as stop:
        pytest.fail(f"cocotb run stopped with exit status {stop.code}, log above")
    tests, failed = get_results(results)
    assert failed == 0, f"{failed} of {tests} cocotb cases failed"
    assert tests == expected, f"cocotb ran {tests} cases, expected {expected}"
