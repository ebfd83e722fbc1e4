import argparse
import math
import sys

from model.loop import (BANDWIDTH_TARGET, CAPACITOR_RATIO, F_SPUR, ICP_CODES, ICP_STEP,
                        N_OPERATING, icp_of_code, peak_margin_deg, positive, size_filter)

# CODE CHOICE
# The nominal code stays at or below mid-scale so that calibration can still
# double I_cp for a ring slower than its schematic.
CALIBRATION_HEADROOM = 2.0
C_TOTAL_MAX = 100e-12
R1_MAX = 10e3

# GAIN WINDOW
GAINS = (0.91, 1.0, 1.25)
RC_SCALES = (0.8, 1.0, 1.2)  # R and C move together, R1 C1 x0.64 to x1.44


def choose_code(kvco, bandwidth=BANDWIDTH_TARGET, ratio=CAPACITOR_RATIO, n=N_OPERATING):
    """Largest I_cp code that leaves the calibration headroom, keeps C1 + C2
    within C_TOTAL_MAX and R1 within R1_MAX."""
    top = (len(ICP_CODES)) * ICP_STEP / CALIBRATION_HEADROOM
    fits = []
    for code in ICP_CODES:
        icp = icp_of_code(code)
        loop = size_filter(kvco, icp, bandwidth, ratio, n)
        if icp <= top + 1e-12 and loop.c_total <= C_TOTAL_MAX and loop.r1 <= R1_MAX:
            fits.append(code)
    if not fits:
        raise ValueError(f"no I_cp code gives C1 + C2 <= {C_TOTAL_MAX * 1e12:.0f} pF and "
                         f"R1 <= {R1_MAX / 1e3:.0f} kOhm at K_vco {kvco / 1e9:.3f} GHz/V")
    return max(fits)


def code_of_icp(icp):
    code = round(icp / ICP_STEP) - 1
    if code not in ICP_CODES or not math.isclose(icp_of_code(code), icp, rel_tol=1e-9):
        raise ValueError(f"I_cp must be (code + 1) x 10 uA with code 0..15, got {icp * 1e6:g} uA")
    return code


def report(loop, code, ratio):
    undelayed = type(loop)(loop.kvco, loop.icp, loop.r1, loop.c1, loop.c2, loop.n, loop.t_ref, delay=False)
    lines = [
        f"K_vco           {loop.kvco / 1e9:.3f} GHz/V",
        f"N               {loop.n:.4f}",
        f"I_cp            {loop.icp * 1e6:.0f} uA (code {code})",
        f"R1              {loop.r1 / 1e3:.3f} kOhm",
        f"C1              {loop.c1 * 1e12:.2f} pF",
        f"C2              {loop.c2 * 1e12:.3f} pF",
        f"C1 + C2         {loop.c_total * 1e12:.2f} pF",
        f"zero, pole      {loop.omega_zero / (2 * math.pi) / 1e6:.3f} MHz, {loop.omega_pole / (2 * math.pi) / 1e6:.2f} MHz",
        f"crossover       {loop.crossover() / 1e6:.3f} MHz",
        f"bandwidth       {loop.bandwidth() / 1e6:.3f} MHz (-3 dB of H)",
        f"phase margin    {loop.phase_margin():.2f} deg ({undelayed.phase_margin():.2f} deg without the "
        f"T_ref/2 delay, peak {peak_margin_deg(ratio):.2f} deg)",
        f"peaking         {loop.peaking_db():.2f} dB",
        f"|H(f_ref/64)|   {float(loop.magnitude(F_SPUR)):.3f} at {F_SPUR / 1e6:.3f} MHz",
        "",
        "gain  R1C1   margin deg  bandwidth MHz  |H(f_ref/64)|",
    ]
    for gain in GAINS:
        for scale in RC_SCALES:
            corner = loop.scaled(gain, scale, scale)
            lines.append(f"{gain:4.2f}  x{scale * scale:4.2f}  {corner.phase_margin():10.2f}  "
                         f"{corner.bandwidth() / 1e6:13.3f}  {float(corner.magnitude(F_SPUR)):13.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.size",
                                     description="Size the loop filter for a measured K_vco.")
    parser.add_argument("--kvco-ghz-per-v", type=float, required=True)
    parser.add_argument("--icp-ua", type=float, help="force I_cp, (code + 1) x 10 uA")
    parser.add_argument("--icp-measured-ua", type=float,
                        help="I_cp as the cp bench measured it at the 6-bit DAC's code")
    parser.add_argument("--icp-code", type=int, help="that code, for the report")
    parser.add_argument("--bandwidth-mhz", type=float, default=BANDWIDTH_TARGET / 1e6)
    parser.add_argument("--ratio", type=float, default=CAPACITOR_RATIO, help="C1/C2")
    parser.add_argument("--n", type=float, default=N_OPERATING)
    args = parser.parse_args(argv)

    try:
        kvco = positive("K_vco", args.kvco_ghz_per_v) * 1e9
        bandwidth = positive("bandwidth", args.bandwidth_mhz) * 1e6
        ratio = positive("C1/C2", args.ratio)
        n = positive("N", args.n)
        if args.icp_measured_ua is not None:
            if args.icp_ua is not None:
                raise ValueError("give --icp-ua or --icp-measured-ua, not both")
            icp = positive("I_cp", args.icp_measured_ua) * 1e-6
            code = "measured" if args.icp_code is None else f"{args.icp_code} of 6 bits, measured"
            loop = size_filter(kvco, icp, bandwidth, ratio, n)
            print(report(loop, code, ratio))
            return 0
        if args.icp_ua is None:
            code = choose_code(kvco, bandwidth, ratio, n)
        else:
            code = code_of_icp(positive("I_cp", args.icp_ua) * 1e-6)
        loop = size_filter(kvco, icp_of_code(code), bandwidth, ratio, n)
        print(report(loop, code, ratio))
    except ValueError as error:
        parser.error(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
