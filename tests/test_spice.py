import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

# A stand-in for ngspice: it prints the deck's "out:" lines on stdout and its
# "err:" lines on stderr, and exits with the code of its "exit:" line.
FAKE_NGSPICE = f"""#!{sys.executable}
import sys
code = 0
for line in open(sys.argv[-1]).read().splitlines():
    kind, _, text = line.partition(": ")
    if kind == "out":
        print(text)
    elif kind == "err":
        print(text, file=sys.stderr)
    elif kind == "exit":
        code = int(text)
sys.exit(code)
"""

MARKED = [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21",
    "tran simulation(s) aborted",
    "Error: &vco_last: no such variable.",
    "Error on line 12 :",
    "Transient solution failed -",
    "Error: measure  vco_last  when(WHEN) : out of interval",
    "vctrl_end: meas failed",
    " meas tran first when v(clk)=0.35 rise=4 failed!",
    "Error: no such vector onoise",
    "Error: cannot open file start.txt",
    "Warning from checkvalid: vector x is not available or has zero length.",
    "Too many iterations without convergence",
    "Fatal error: out of memory",
    "Note: no simulations run",
    "Error: incomplete or empty netlist",
]


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    osdi = tmp_path / "pdk" / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def deck(*lines):
    return "\n".join(lines) + "\n"


# FIGURES
def test_figures_known_answer():
    text = ("first               =  1.047657e-09\n"
            "supply              = -1.2e-03 from=  9.8e-09 to=  1.3e-08\n"
            "kvco = 3.0194E+09\n"
            "other = words\n")
    values = spice.figures(text, ["first", "supply", "kvco"])
    assert values == {"first": 1.047657e-09, "supply": -1.2e-03, "kvco": 3.0194e9}


def test_figure_printed_by_meas_and_echo_reads_once():
    text = "div3                =  1.047657e-09\ndiv3 = 1.04765712345e-09\n"
    assert spice.figures(text, ["div3"])["div3"] == pytest.approx(1.04765712345e-09, rel=1e-12)


def test_missing_figure_fails():
    with pytest.raises(spice.BenchError, match="last"):
        spice.figures("first = 1e-9\n", ["first", "last"])


@pytest.mark.parametrize("line", ["f0 = 1.2.3", "f0 = nan", "f0 = 1e999", "f0 = 5e", "f0 = 3.1 ps",
                                  "f0 = ", "f0 = 0x10"])
def test_garbled_figure_fails(line):
    with pytest.raises(spice.BenchError):
        spice.figures(line + "\n", ["f0"])


@pytest.mark.parametrize("text", ["f0 = 1.0\nf0 = 2.0\n", "f0 = 2.0\nf0 = 1.0\n", "f0 = 1.0\nf0 = -1.0\n"])
def test_figure_printed_twice_with_another_value_fails(text):
    with pytest.raises(spice.BenchError):
        spice.figures(text, ["f0"])


# RUNNER
def test_run_returns_stdout_and_keeps_stderr_apart(fake):
    folder = fake / "runs" / "one"
    text = spice.run(folder, deck("out: f0 = 2.5", "err: Warning: singular matrix", "out: RUN COMPLETE"))
    assert spice.figures(text, ["f0"]) == {"f0": 2.5}
    assert "singular" not in text
    assert "singular" in (folder / "run.err").read_text()
    assert (folder / "run.log").read_text() == text
    init = (folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init
    assert f"osdi {fake / 'pdk' / 'asap7/models/osdi/bsimcmg.osdi'}" in init


def test_run_copies_files_beside_the_deck(fake):
    source = fake / "core.vvp"
    source.write_text("compiled")
    spice.run(fake / "run", deck("out: RUN COMPLETE"), files=[source])
    assert (fake / "run" / "core.vvp").read_text() == "compiled"


def test_non_zero_exit_fails(fake):
    with pytest.raises(spice.BenchError, match="exited with 1"):
        spice.run(fake / "run", deck("out: RUN COMPLETE", "exit: 1"))


def test_run_without_completion_fails(fake):
    with pytest.raises(spice.BenchError, match="did not complete"):
        spice.run(fake / "run", deck("out: f0 = 1", "err: RUN COMPLETE"))


@pytest.mark.parametrize("stream", ["out", "err"])
@pytest.mark.parametrize("message", MARKED)
def test_failure_marker_fails_the_run(fake, stream, message):
    folder = fake / "run"
    with pytest.raises(spice.BenchError, match=str(folder / "run.log")):
        spice.run(folder, deck(f"{stream}: {message}", "out: RUN COMPLETE"))


def test_failed_measure_passes_only_where_the_deck_expects_it(fake):
    failed = deck("out:  meas tran first when v(clk)=0.35 rise=4 failed!",
                  "err: Error: measure  first  when(WHEN) : out of interval",
                  "out: RUN COMPLETE")
    spice.run(fake / "expected", failed, may_fail=("first", "last"))
    with pytest.raises(spice.BenchError):
        spice.run(fake / "unexpected", failed, may_fail=("last",))


def test_missing_pdk_fails(fake, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.BenchError, match="PDK_ROOT"):
        spice.run(fake / "run", deck("out: RUN COMPLETE"))
    monkeypatch.setenv("PDK_ROOT", str(fake / "nokit"))
    with pytest.raises(spice.BenchError, match="not found"):
        spice.run(fake / "run", deck("out: RUN COMPLETE"))


# CORNER
SETTINGS = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
            "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "0.8", "SIGNOFF_HEADER": "/runs/header.spice",
            "SIGNOFF_NETLIST": "/runs/cells.spice", "SIGNOFF_DIR": "/runs/ss"}


def test_corner_read_from_the_environment(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    corner = spice.Corner.from_environment()
    assert corner == spice.Corner("ss", 0.665, 125.0, 1.2, 0.8, Path("/runs/header.spice"),
                                  Path("/runs/cells.spice"), Path("/runs/ss"))
    assert corner.vmid == pytest.approx(0.3325)


@pytest.mark.parametrize("missing", sorted(SETTINGS))
def test_corner_missing_a_setting_fails(monkeypatch, missing):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(spice.BenchError, match=missing):
        spice.Corner.from_environment()


def test_corner_with_a_garbled_number_fails(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "0.665V")
    with pytest.raises(spice.BenchError):
        spice.Corner.from_environment()


# WAVEFORMS
@pytest.mark.parametrize("time", [[0, 1, 1, 2], [0, 2, 1, 3]])
def test_waveform_time_not_rising_fails(tmp_path, time):
    time = np.concatenate([time, np.arange(4, 14)]) * 1e-12
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([time, np.zeros_like(time)]))
    with pytest.raises(spice.BenchError):
        spice.waveforms(path, ["clk"])
