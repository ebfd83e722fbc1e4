from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model.loop import Loop
from model.measures import spur_dbc
from model.modulator import (FRAC_ONE, GAIN_ONE, PROGRAM_BASE, DitheredCode, Modulator,
                             SignSignLms, Ssc, TrimServo, frac_word, gain_word, rtl_depths)
from model.plant import MODULUS_BASE, TRIM_CENTRE, Plant

F_CENTRE = 7.98e9
SPUR_FRACTION = 1 / 64
SPUR_PERIOD = 64


# OPERATING POINT
def lock_vctrl(params, range_code, band, frequency):
    """vctrl at which the band runs at `frequency`, inside the table."""
    curve = np.asarray(params.vco_freq[range_code][band])
    grid = np.asarray(params.vco_vctrl)
    if not curve.min() < frequency < curve.max():
        raise ValueError(f"range {range_code} band {band} does not reach {frequency / 1e9:.4f} GHz")
    return brentq(lambda v: params.frequency(range_code, band, v) - frequency, grid[0], grid[-1],
                  xtol=1e-9)


def search_band(params, target=F_CENTRE):
    """Range and band whose frequency at vmid is nearest the target, the
    result of an ideal search."""
    points = [(r, b) for r in range(len(params.vco_freq)) for b in range(len(params.vco_freq[0]))]
    return min(points, key=lambda rb: abs(params.frequency(rb[0], rb[1], params.vmid) - target))


def linear_loop(params, range_code, band, icp_code, frequency=F_CENTRE, pfd_gain=None):
    """Small-signal loop at the lock point: the corner's own K_vco and I_cp
    there, the PFD's gain near lock folded into the pump current."""
    vctrl = lock_vctrl(params, range_code, band, frequency)
    kvco = params.kvco(range_code, band, vctrl)
    gain = params.pfd_gain if pfd_gain is None else pfd_gain
    icp = params.icp(icp_code, vctrl) * gain
    return Loop(kvco, icp, params.r1, params.c1, params.c2, n=frequency / params.f_ref,
                t_ref=params.t_ref)


def ideal_gain(params, frequency):
    """DTC codes a VCO period: the code whose measured delay above code 0 is
    one period, so the codes in use are judged on their own secant and not
    on the end-point line of all 256."""
    delays = np.asarray(params.dtc_delay)
    period = 1 / frequency
    reached = np.nonzero(delays >= period)[0]
    if len(reached) == 0 or reached[0] == 0:
        raise ValueError(f"the DTC's delays do not reach one VCO period ({period * 1e12:.1f} ps)")
    # first crossing: a code past it may step back by a fraction of a picosecond
    k = reached[0]
    return float(k - 1 + (period - delays[k - 1]) / (delays[k] - delays[k - 1]))


# LOCKED RUN
@dataclass
class Record:
    frequency: float
    div_time: list = field(default_factory=list)     # absolute, s
    div_phase: list = field(default_factory=list)    # VCO cycles at each divider edge
    sign: list = field(default_factory=list)
    code: list = field(default_factory=list)         # DTC code of each edge
    gain: list = field(default_factory=list)         # codes a VCO period
    trim: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    phase_error: list = field(default_factory=list)

    def time_error(self, start=0):
        """Output time error at each divider edge, relative to an ideal
        carrier at the locked frequency, its mean removed."""
        t = np.asarray(self.div_time[start:])
        phase = np.asarray(self.div_phase[start:])
        error = t - phase / self.frequency
        return error - error.mean()


class LockedLoop:
    """The plant in lock with the model's own copy of the loop's logic:
    modulator, dithered DTC code, sign-sign LMS and trim servo."""

    def __init__(self, params, range_code, band, icp_code, fraction, gain, seed=0,
                 lms=True, trim=True, ssc=False, depths=None):
        self.params = params
        self.range_code, self.band, self.icp_code = range_code, band, icp_code
        self.frequency = params.f_ref * (MODULUS_BASE + PROGRAM_BASE + fraction)
        self.depths = rtl_depths() if depths is None else depths
        self.modulator = Modulator(frac_word(fraction))
        self.ssc = Ssc() if ssc else None
        self.coder = DitheredCode()
        self.lms = SignSignLms(gain_word(gain)) if lms else None
        self.gain_word = gain_word(gain)
        self.servo = TrimServo(TRIM_CENTRE) if trim else None
        self.trim = TRIM_CENTRE

        # Start on the lock point with the first divider edge where the DTC wants it.
        vctrl = lock_vctrl(params, range_code, band, self.frequency)
        self.signs = []
        self.launch = []
        for _ in range(self.depths["LAUNCH_DEPTH"]):
            self.launch.append(self._next())
        carry, residue, code = self.launch[0]
        to_first_edge = params.t_ref / 2 - params.dtc(code)
        modulus = MODULUS_BASE + PROGRAM_BASE + carry
        self.plant = Plant(params, seed=seed, vctrl=vctrl, bias=1.0,
                           vco_phase=modulus - self.frequency * to_first_edge, div_phase=0.0)
        self.plant.fast = False

    def _next(self):
        if self.ssc is not None:
            self.modulator.frac = self.ssc.next()
        carry, residue = self.modulator.step()
        gain = self.lms.gain if self.lms else self.gain_word
        return carry, residue, self.coder.code(gain, residue)

    def run(self, cycles, record=None):
        record = record or Record(self.frequency)
        plant = self.plant
        for _ in range(cycles):
            carry, residue, code = self.launch.pop(0)
            controls = dict(band=self.band, range=self.range_code, icp=self.icp_code,
                            p=PROGRAM_BASE + carry, code=code, trim=self.trim, cp_en=True,
                            vhold=False, hold_hi=False, hold_lo=False, fast=False)
            origin = plant.cycle * plant.t_ref
            out = plant.step(controls)
            if len(out.div_edges) != 1:
                raise RuntimeError(f"cycle {plant.cycle}: {len(out.div_edges)} divider edges, out of lock")
            # The sign of this edge reaches LMS SIGN_DEPTH REF edges after the step
            # that made its residue, so the update waits in step with the logic.
            self.signs.append((out.sign, residue))
            if len(self.signs) >= self.depths["SIGN_DEPTH"]:
                late, paired = self.signs.pop(0)
                if self.lms:
                    self.lms.update(late, paired)
                if self.servo:
                    self.trim = self.servo.update(late, paired)
            self.launch.append(self._next())

            record.div_time.append(origin + out.div_edges[0])
            record.div_phase.append(plant.last_div_phase)
            record.sign.append(out.sign)
            record.code.append(code)
            record.gain.append((self.lms.gain if self.lms else self.gain_word) / GAIN_ONE)
            record.trim.append(self.trim)
            record.vctrl.append(out.vctrl)
            record.phase_error.append(out.phase_error)
        return record


# FIGURES
def spur_run(params, range_code, band, icp_code, gain_start, seed=0, settle=6000,
             periods=128):
    """SSC off at a = 1/64: LMS from its start value, then the largest spur of
    the output phase and the DTC gain errors before and after LMS."""
    loop = LockedLoop(params, range_code, band, icp_code, SPUR_FRACTION, gain_start, seed=seed)
    record = loop.run(settle + periods * SPUR_PERIOD)
    ideal = ideal_gain(params, loop.frequency)
    settled = np.asarray(record.gain[settle:])
    return {
        "spur_dbc": spur_dbc(record.time_error(settle), loop.frequency, SPUR_PERIOD),
        "dtc_gain_err_pre_pct": abs(gain_start / ideal - 1) * 100,
        "dtc_gain_err_post_pct": abs(settled.mean() / ideal - 1) * 100,
        "gain_ideal": ideal,
        "gain_final": float(settled.mean()),
        "code_max": int(max(record.code)),
        "record": record,
    }


def residual_spur(lsb, gain_error, inl, frequency, cycles=64 * 64):
    """Spur with the loop's transfer at |H| = 1, where the DTC's residual
    timing error is the output's own. The code follows the model's dithered
    floor at the ideal g, and the DTC has a relative gain error and the INL
    `inl` (s, one entry a code)."""
    t_vco = 1 / frequency
    inl = np.asarray(inl, dtype=float)
    modulator = Modulator(frac_word(SPUR_FRACTION))
    coder = DitheredCode()
    word = gain_word(t_vco / lsb)
    error = []
    for _ in range(cycles):
        _, residue = modulator.step()
        code = coder.code(word, residue)
        delay = code * lsb * (1 + gain_error) + inl[code]
        error.append(delay - residue / FRAC_ONE * t_vco)
    return spur_dbc(np.asarray(error), frequency, SPUR_PERIOD)


def bow(height, used):
    """Parabolic INL of `height` in the middle of codes 0 to `used`, zero at
    both ends, flat beyond."""
    x = np.clip(np.arange(256) / used, 0, 1)
    return 4 * height * x * (1 - x)
