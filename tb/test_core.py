import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import reference

REF_PERIOD_PS = 3200
CYCLES = 300
MEAN_WINDOW = 256

FRACTIONS = [0.6, 0.536, 1 / 64]
GAINS = [112.0, 175.25]


def read(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


def sample(dut):
    return read(dut.p), read(dut.code)


async def start(dut, frac, gain):
    dut.rst_n.value = 0
    dut.frac.value = frac
    dut.gain.value = gain
    Clock(dut.ref, REF_PERIOD_PS, unit="ps").start(start_high=True)

    # Held in reset
    for _ in range(3):
        await FallingEdge(dut.ref)
        await Timer(REF_PERIOD_PS // 4, unit="ps")
        assert sample(dut) == (reference.PROGRAM_BASE, 0), f"in reset: p, code = {sample(dut)}"

    # Release away from both edges, so the next rising edge is edge 1
    await FallingEdge(dut.ref)
    await Timer(REF_PERIOD_PS // 8, unit="ps")
    dut.rst_n.value = 1


async def run(dut, cycles):
    """(p, code) just before each rising edge, checked unchanged just after it."""
    seen = []
    moved = []
    for m in range(1, cycles + 1):
        await FallingEdge(dut.ref)
        await Timer(REF_PERIOD_PS // 2 - 100, unit="ps")
        before = sample(dut)
        await RisingEdge(dut.ref)
        await Timer(100, unit="ps")
        after = sample(dut)
        seen.append(before)
        if after != before:
            moved.append((m, before, after))
    return seen, moved


# SEQUENCE AGAINST THE REFERENCE
@cocotb.test()
@cocotb.parametrize(a=FRACTIONS, g=GAINS)
async def sequence(dut, a, g):
    frac = reference.frac_word(a)
    gain = reference.gain_word(g)
    await start(dut, frac, gain)
    seen, moved = await run(dut, CYCLES)
    expected = reference.outputs(frac, gain, CYCLES)

    unknown = [m for m, (p, code) in enumerate(seen, 1) if p is None or code is None]
    assert not unknown, f"unknown outputs after falling edges {unknown[:8]}"

    misses = [(m, got, want) for m, (got, want) in enumerate(zip(seen, expected), 1) if got != want]
    assert not misses, f"{len(misses)} mismatches, first (edge, rtl, reference): {misses[:4]}"

    assert not moved, f"outputs moved on a rising edge, first (edge, before, after): {moved[:4]}"

    # Mean modulus
    first = reference.RESET_STAGES + reference.LAUNCH_DEPTH
    programs = [p for p, _ in seen[first - 1 : first - 1 + MEAN_WINDOW]]
    assert len(programs) == MEAN_WINDOW
    mean = reference.mean_modulus(programs)
    target = 25 + frac / 2**reference.FRAC_BITS
    assert abs(mean - target) <= 1 / MEAN_WINDOW, f"mean modulus {mean:.6f}, want {target:.6f}"

    dut._log.info("a=%g g=%g: %d cycles match, mean modulus %.6f", a, g, CYCLES, mean)


# WORD ENDS
# Largest words hold the code at 255 through the dither's carries, and a zero
# word must leave the divider at 25 with a zero code.
@cocotb.test()
@cocotb.parametrize(words=[(2**24 - 1, 2**14 - 1), (0, 2**14 - 1), (2**23, 0)])
async def word_ends(dut, words):
    frac, gain = words
    await start(dut, frac, gain)
    seen, moved = await run(dut, 40)
    expected = reference.outputs(frac, gain, 40)
    assert seen == expected, f"rtl {seen}\nreference {expected}"
    assert not moved


# ASYNCHRONOUS RESET
# Reset is asserted between clock edges and must reach every output before
# the next edge; the release still waits for the synchroniser.
@cocotb.test()
async def reset_mid_run(dut):
    frac = reference.frac_word(0.6)
    gain = reference.gain_word(112.0)
    await start(dut, frac, gain)
    await run(dut, 20)

    await RisingEdge(dut.ref)
    await Timer(REF_PERIOD_PS // 8, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    assert sample(dut) == (reference.PROGRAM_BASE, 0), f"after reset: p, code = {sample(dut)}"
    state = read(dut.path.modulator.carry), read(dut.path.modulator.residue)
    assert state == (0, 0), f"after reset: carry, residue = {state}"

    await FallingEdge(dut.ref)
    await Timer(REF_PERIOD_PS // 8, unit="ps")
    dut.rst_n.value = 1
    seen, _ = await run(dut, 30)
    assert seen == reference.outputs(frac, gain, 30), "restart after reset differs from the reference"
