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
