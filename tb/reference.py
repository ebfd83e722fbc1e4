import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "dtcpll_pkg.sv"

FRAC_BITS = 24
GAIN_FRACTION_BITS = 6
PROGRAM_BASE = 9        # modulus 25
MODULUS_OFFSET = 16     # MMD divides by 16 + p
CODE_MAX = 255


def localparam(name, source=PACKAGE):
    """Value of one integer localparam in the RTL. A missing or repeated one is an error."""
    text = Path(source).read_text()
    found = re.findall(rf"\blocalparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{source}: expected one localparam {name}, found {len(found)}")
    return int(found[0])


# The RTL is the source of truth for the depths, so the model moves with it
RESET_STAGES = localparam("RESET_STAGES")
LAUNCH_DEPTH = localparam("LAUNCH_DEPTH")
SIGN_DEPTH = localparam("SIGN_DEPTH")
DITHER_BITS = localparam("DITHER_BITS")


def frac_word(a):
    return int(a * (1 << FRAC_BITS))


def gain_word(g):
    return int(g * (1 << GAIN_FRACTION_BITS))


NOISE_SEED = 0xACE1


def dtc_code(gain, residue, carried=0, random=0):
    """Code and the error carried to the next code, in 2^-8 codes."""
    total = (gain * residue) >> (FRAC_BITS + GAIN_FRACTION_BITS - DITHER_BITS)
    total += carried
    code = min(CODE_MAX, max(0, (total + random) >> DITHER_BITS))
    left = total - (code << DITHER_BITS)
    return code, min(511, max(-512, left))


def noise(state):
    """Next state of the x^16 + x^14 + x^13 + x^11 + 1 dither LFSR."""
    feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
    return ((state << 1) | feedback) & 0xFFFF


def steps(frac, gain, count, residue=0):
    """Accumulator steps k = 0 .. count-1 as (p_k, code for edge k+1)."""
    out = []
    carried = 0
    state = NOISE_SEED
    for _ in range(count):
        total = residue + frac
        carry, residue = total >> FRAC_BITS, total & ((1 << FRAC_BITS) - 1)
        state = noise(state)
        code, carried = dtc_code(gain, residue, carried, state & 0xFF)
        out.append((PROGRAM_BASE + carry, code))
    return out


def outputs(frac, gain, cycles):
    """(p, code) seen after falling edge m, m = 1 .. cycles.

    Falling edge m follows rising edge m, counted from the release of rst_n.
    The first step is made at rising edge RESET_STAGES + 1 and launched at
    falling edge RESET_STAGES + LAUNCH_DEPTH. Before that the outputs hold
    their reset values.
    """
    first = RESET_STAGES + LAUNCH_DEPTH
    made = steps(frac, gain, max(0, cycles - first + 1))
    reset = (PROGRAM_BASE, 0)
    return [made[m - first] if m >= first else reset for m in range(1, cycles + 1)]


def mean_modulus(programs):
    return MODULUS_OFFSET + sum(programs) / len(programs)
