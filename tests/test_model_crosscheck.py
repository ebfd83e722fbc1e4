import math

import fracpll
import numpy as np
import pytest

from model.loop import T_REF, Loop, size_filter
from model.measures import integrated_jitter

# The filter as drawn in the first build, for K_vco 6.6 GHz/V and 20 uA.
DRAWN = Loop(6.6e9, 20e-6, 3.477e3, 92.28e-12, 3.076e-12)


def impedance(loop, delay):
    # fracpll's C1 is the shunt capacitor and R2 C2 the series branch.
    def z(w):
        w = np.asarray(w, dtype=float)
        shift = np.exp(-1j * w * T_REF / 2) if delay else 1.0
        return fracpll.second_order_impedance(w, loop.c2, loop.r1, loop.c1) * shift
    return z


LOOPS = [DRAWN, size_filter(1.5e9, 80e-6), DRAWN.scaled(1.25, 1.2, 1.2), DRAWN.scaled(0.91, 0.8, 0.8)]


@pytest.mark.parametrize("loop", LOOPS)
@pytest.mark.parametrize("delay", (True, False))
def test_margin_and_bandwidth_agree(loop, delay):
    ours = loop if delay else Loop(loop.kvco, loop.icp, loop.r1, loop.c1, loop.c2, delay=False)
    theirs = fracpll.closed_loop_response(loop.icp, loop.kvco, loop.n, impedance(loop, delay), 1 / T_REF)
    assert ours.crossover() == pytest.approx(theirs["f_crossover_hz"], rel=1e-6)
    assert ours.phase_margin() == pytest.approx(theirs["phase_margin_deg"], abs=1e-3)
    assert ours.bandwidth() == pytest.approx(theirs["f_3db_hz"], rel=1e-6)
    assert ours.peaking_db() == pytest.approx(theirs["peaking_db"], abs=1e-3)


def test_delay_is_counted_by_both():
    with_delay = fracpll.stability(DRAWN.icp, DRAWN.kvco, DRAWN.n, impedance(DRAWN, True), 1 / T_REF)
    without = fracpll.stability(DRAWN.icp, DRAWN.kvco, DRAWN.n, impedance(DRAWN, False), 1 / T_REF)
    assert without["phase_margin_deg"] - with_delay["phase_margin_deg"] == pytest.approx(
        math.degrees(2 * math.pi * DRAWN.crossover() * T_REF / 2), rel=1e-3)


PROFILES = [
    # offsets (Hz), L (dBc/Hz): flat, 1/f^2, and a loop-shaped profile with a flicker part
    ([1e4, 1e8], [-110, -110]),
    ([1e4, 1e5, 1e6, 1e7, 1e8], [-50, -70, -90, -110, -130]),
    ([1e4, 3e4, 1e5, 1e6, 4e6, 1e7, 3e7, 1e8], [-95, -98, -100, -101, -99, -112, -128, -140]),
]


@pytest.mark.parametrize("f, level", PROFILES)
def test_jitter_integral_agrees(f, level):
    f, level = np.array(f, dtype=float), np.array(level, dtype=float)
    theirs = fracpll.rms_jitter(f, 2 * 10 ** (level / 10), 7.98e9, method="loglog")
    assert integrated_jitter(f, level, 7.98e9) == pytest.approx(theirs, rel=1e-9)


def test_jitter_known_answer():
    # -110 dBc/Hz flat over 1e8 Hz: sqrt(2e-11 x 1e8) rad = 0.0447 rad, 0.892 ps at 7.98 GHz
    jitter = integrated_jitter([1.0, 1e8 + 1.0], [-110, -110], 7.98e9)
    assert jitter == pytest.approx(math.sqrt(2e-11 * 1e8) / (2 * math.pi * 7.98e9), rel=1e-6)
