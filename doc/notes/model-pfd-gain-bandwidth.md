# Loop bandwidth at tt raised by the PFD's gain near lock

The model bench measures the PFD at the corner: the net UP less DN pulse for
divd 2 ps early and 2 ps late, from real edges through an inverter each. At tt
the net pulse grows 1.27 times as fast as the phase error, as the first build's
pfd bench found (1.3). With the DTC cancelling the modulator's error, the phase
error at lock stays within a few picoseconds, so this is the gain the loop sees,
and the bench folds it into the pump current of the linear loop.

The filter as drawn was sized by `model.size` for the vco deck's K_vco and the cp
deck's I_cp at tt, with a PFD gain of 1, and the calibration target holds the
same product. The bench's development run at tt on the tuning path's final
blocks (calibration table built from that run's own pump currents, because the
logic's table is still the nominal one) gave:

| figure | value |
|---|---|
| calibrated code, I_cp | 32, 70.2 uA |
| K_vco at the lock point | 2.98 GHz/V |
| loop gain against the design | 1.32 (1.04 from calibration, 1.27 from the PFD) |
| bandwidth, PFD as measured | 5.45 MHz |
| margin | 66.9 deg |

The deck was then changed to ramp the supply and to reset the PFD with a pair
of equal edges before the measured pair, because the flops have no single
operating point at ff -40 C. It reads 1.22 at tt and 1.23 at ff, and with 1.22
the same tt loop gives 5.16 MHz and 67.2 deg.

The bandwidth misses the specification's 3.6 to 4.4 MHz at tt. With the PFD's
gain taken as 1 the same loop gives about 4.2 MHz. At ss (125 C) the PFD's gain
near lock is 1.41, and the same kind of run gives 4.65 MHz as measured and
3.19 MHz with a gain of 1, so the PFD's gain also hides a low loop gain there.

## Fix

Either of these, not both:

- Mend the PFD so that the net pulse follows the phase error one to one near
  lock (the cause in the PFD is not confirmed, see the note on its gain).
- Keep the PFD and count its gain in the design point: size the filter, or set
  the calibration target, for I_cp times the measured PFD gain.

Note that the pump's charge for pulses this short is not measured apart from
the PFD, so the gain the loop sees may differ from the pulse widths' ratio.
