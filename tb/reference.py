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


def dtc_code(gain, residue, dither=0):
    """Code and the fraction carried to the next code."""
    total = ((gain * residue) >> (FRAC_BITS + GAIN_FRACTION_BITS - DITHER_BITS)) + dither
    return min(CODE_MAX, total >> DITHER_BITS), total & ((1 << DITHER_BITS) - 1)


def steps(frac, gain, count, residue=0):
    """Accumulator steps k = 0 .. count-1 as (p_k, code for edge k+1)."""
    out = []
    dither = 0
    for _ in range(count):
        total = residue + frac
        carry, residue = total >> FRAC_BITS, total & ((1 << FRAC_BITS) - 1)
        code, dither = dtc_code(gain, residue, dither)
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
