import numpy as np

from model.plant import DTC_CODES, PlantParams

F_CENTRE = 7.98e9
SEARCH_MODULUS = 26


def changed(params, **values):
    data = params.to_dict()
    data.update(values)
    return PlantParams.from_dict(data)


def quiet(params):
    """No VCO, DTC or sampler noise."""
    return changed(params, noise=False)


def scaled_bands(params, factor):
    """Every band's frequency times `factor`."""
    return changed(params, vco_freq=np.asarray(params.vco_freq) * factor)


def search_ratio(params, ratio, range_code=1, band=7):
    """Bands scaled so that the first band searched divides to `ratio` x f_ref at vmid."""
    first = params.frequency(range_code, band, params.vmid)
    return scaled_bands(params, ratio * params.f_ref * SEARCH_MODULUS / first)


def tuning_gain(params, factor):
    """K_vco times `factor` about vmid in every band, the frequency at vmid kept."""
    freq = np.asarray(params.vco_freq)
    vctrl = np.asarray(params.vco_vctrl)
    middle = np.array([[np.interp(params.vmid, vctrl, curve) for curve in bands] for bands in freq])
    spread = freq - middle[:, :, None]
    return changed(params, vco_freq=np.clip(middle[:, :, None] + factor * spread, 1e6, None))


def dtc_span(params, span):
    """Linear DTC of `span` seconds from code 0 to code 255."""
    return changed(params, dtc_delay=np.arange(DTC_CODES) * span / (DTC_CODES - 1))


def dead_bias(params):
    """A bias that never leaves zero current, fast or not."""
    return changed(params, bias_tau_fast=1e6, bias_tau_slow=1e6)


def low_gain(params, offset):
    """The loop gain's low end after calibration with the typical table: K_vco
    and the pump 20 % under typical (the table calibrates the first away, not
    the second), R and C 20 % high, 5 % pump mismatch, and a sampler offset."""
    weak = tuning_gain(params, 0.8)
    up = np.asarray(params.icp_up) * 0.8
    return changed(weak, icp_up=up, icp_dn=up * 1.05, r1=params.r1 * 1.2, c1=params.c1 * 1.2,
                   c2=params.c2 * 1.2, sampler_offset=offset)


def window_covers(params, range_code, band, low=7.96e9, high=8.00e9, margin=0.2):
    """Whether the band reaches both frequencies with vctrl inside the window."""
    lowest = params.frequency(range_code, band, margin)
    highest = params.frequency(range_code, band, params.vdd - margin)
    return lowest <= low and highest >= high


def nearest_band(params, target=F_CENTRE):
    points = [(r, b) for r in range(len(params.vco_freq)) for b in range(len(params.vco_freq[0]))]
    return min(points, key=lambda rb: abs(params.frequency(rb[0], rb[1], params.vmid) - target))


# SSC TRACKING
SSC_DEPTH = 2147484 / 2 ** 24     # default spread, in fractions of the modulus
SSC_HALF_PERIOD = 5000            # REF cycles a ramp


def ssc_ramp(params, depth=SSC_DEPTH, half_period=SSC_HALF_PERIOD):
    """Output frequency slope of one SSC ramp, Hz/s."""
    return depth * params.f_ref / (half_period * params.t_ref)


def lock_point(params, range_code, band, target=F_CENTRE):
    """vctrl at which the band runs at `target`; the curve must rise through it."""
    grid = np.asarray(params.vco_vctrl)
    curve = np.asarray(params.frequency(range_code, band, grid))
    if np.any(np.diff(curve) <= 0) or not curve[0] <= target <= curve[-1]:
        raise ValueError(f"range {range_code} band {band} does not rise through {target / 1e9:.4f} GHz")
    return float(np.interp(target, curve, grid))


def ssc_offsets(params, table, draw="low", ramp=None):
    """Static phase offsets at the PFD in the band nearest the SSC centre,
    with the pump at the code that calibration gives for `draw`: the SSC
    ramp's tracking error (C1 + C2) dF/dt T_ref / (K_vco I_cp), the pump's
    mismatch times the reset pulse, and the sampler's own offset, all in s."""
    from model import calibration

    range_code, band = nearest_band(params)
    vctrl = lock_point(params, range_code, band)
    kvco = params.kvco(range_code, band, vctrl)
    code = calibration.calibrate(params, range_code, band, table, draw)
    up, dn = params.pump(code, vctrl)
    icp = (up + dn) / 2 * params.pfd_gain
    if kvco <= 0 or icp <= 0:
        raise ValueError(f"K_vco {kvco:.3g} Hz/V and I_cp {icp:.3g} A must be positive")
    ramp = ssc_ramp(params) if ramp is None else ramp
    return {"range": range_code, "band": band, "vctrl": vctrl, "kvco": kvco, "code": code, "icp": icp,
            "tracking": (params.c1 + params.c2) * ramp * params.t_ref / (kvco * icp),
            "pump": (dn - up) / ((up + dn) / 2) * params.pfd_reset,
            "sampler": params.sampler_offset}


def lowest_gain(corners, table, draw="low"):
    """Name of the plant, of a mapping name: params, whose SSC tracking error
    is largest, that is whose K_vco I_cp / (C1 + C2) is lowest after calibration."""
    if not corners:
        raise ValueError("no plants to compare")
    errors = {name: ssc_offsets(params, table, draw)["tracking"] for name, params in corners.items()}
    return max(sorted(errors), key=lambda name: errors[name])
