import argparse
import json
import os
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[1]
for path in (str(ROOT / "benches"), str(ROOT / "tb"), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)

LIMIT = 40000   # REF cycles, as the model bench's cold start


# COCOTB CASE
@cocotb.test()
async def cold_start_trace(dut):
    """The model bench's cold start with the corner's plant, jitter off, recording each REF cycle."""
    import plants
    from harness import Harness
    from model.plant import PlantParams

    params = plants.quiet(PlantParams.from_json(os.environ["LOGIC_PARAMS"]))
    harness = Harness(dut, params, seed=0)
    trace = []

    def record(h, outputs):
        if getattr(h, "out", None) is None:
            return
        trace.append({"us": h.time_us() if h.released_ps is not None else 0.0, "f_ghz": h.out.f_vco * 1e-9,
                      "vctrl": h.out.vctrl, "lock": outputs["lock"], "range": outputs["range"],
                      "band": outputs["band"], "state": h.state()})

    harness.watch.append(record)
    await harness.start()
    waited = await harness.until(lambda out: out["lock"] == 1, LIMIT)
    await harness.cycles(600)
    Path(os.environ["LOGIC_OUT"], "trace.json").write_text(json.dumps(trace))
    assert waited is not None, f"no lock in {LIMIT} cycles, state {harness.state()}"


# TRACE AND PLOT
def run_trace(params, out):
    import logic

    out.mkdir(parents=True, exist_ok=True)
    (out / "trace.json").unlink(missing_ok=True)
    env = {"LOGIC_OUT": str(out), "LOGIC_PARAMS": str(Path(params).resolve())}
    cases, failures = logic.run_module(out, "plot_cold_start", env)
    if failures:
        raise logic.BenchError(f"the cold start did not lock; log in {out}")
    return json.loads((out / "trace.json").read_text())


def lock_time(trace):
    for point in trace:
        if point["lock"] == 1:
            return point["us"]
    raise ValueError("the trace never shows lock")


def draw(trace, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not trace:
        raise ValueError("empty trace")
    time = [point["us"] for point in trace]
    locked = lock_time(trace)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=80)
    frequency = [point["f_ghz"] for point in trace]
    top.plot(time, frequency, linewidth=0.7)
    top.axhline(7.98, color="grey", linewidth=0.5)
    top.set_ylabel("VCO (GHz)")
    top.set_ylim(0, max(frequency) * 1.05)
    bottom.plot(time, [point["vctrl"] for point in trace], linewidth=0.7)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from reset release (us)")
    for axis in (top, bottom):
        axis.axvline(locked, color="red", linewidth=0.6)
        axis.grid(True, alpha=0.3)
    top.set_title(f"{title}: lock at {locked:.2f} us", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return locked


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start through the RTL around the plant of a model bench run")
    parser.add_argument("plant", help="plant.json from the model bench's corner folder")
    parser.add_argument("png")
    parser.add_argument("--out", default=str(ROOT / "build" / "cold_start_trace"), help="simulation folder")
    parser.add_argument("--title", default="cold start, model around the RTL")
    args = parser.parse_args(argv)
    if not Path(args.plant).is_file():
        print(f"cold start plot: no plant file {args.plant}", file=sys.stderr)
        return 1
    import logic

    try:
        trace = run_trace(args.plant, Path(args.out).resolve())
        locked = draw(trace, args.png, args.title)
    except (logic.BenchError, OSError, ValueError, KeyError) as error:
        print(f"cold start plot: {error}", file=sys.stderr)
        return 1
    print(f"lock at {locked:.3f} us into {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
