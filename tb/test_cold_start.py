import os

import cocotb

import plants
from harness import Harness, record_figure
from model.plant import PlantParams

# Bound by count: 128 us of REF cycles, over three times the lock-time limit
LIMIT = 40000


@cocotb.test()
async def cold_start(dut):
    """One cold start from vctrl = 0 with the corner's plant, jitter off: search, calibration, LMS, lock."""
    params = plants.quiet(PlantParams.from_json(os.environ["LOGIC_PARAMS"]))
    h = Harness(dut, params, seed=0)
    await h.start()
    waited = await h.until(lambda out: out["lock"] == 1, LIMIT)
    assert waited is not None, f"no lock in {LIMIT} cycles, state {h.state()}, search_err {h.last['search_err']}"
    lock_us = h.time_us()
    record_figure("lock_us", round(lock_us, 3))
    dut._log.info("lock at %.3f us, range %d band %d icp %d", lock_us, h.last["range"], h.last["band"],
                  h.last["icp"])
