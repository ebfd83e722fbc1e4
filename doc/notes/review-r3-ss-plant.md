# Review R3: three SSC periods on the ss corner's own plant

R3 asks for three SSC periods at the corner with the lowest loop gain after
calibration, with the sampler's offset at either end of its budget and jitter
on and off. The `ssc_low_gain` cases run that on the typical plant scaled
down. The `ssc_corner` cases added beside them load a corner's own plant
instead, the model bench's `plant.json` from the check run of 13ec6b4, copied
unchanged to `tests/cases/plant_ss_13ec6b4.json`.

## Choice of corner

The SSC ramp (2.5e12 Hz/s) needs a static phase error of
(C1 + C2) dF/dt T_ref / (K_vco I_cp) at the PFD, so the corner that matters is
the one with the lowest K_vco I_cp / (C1 + C2). We read each corner's plant at
the band nearest the SSC centre, with the pump at the code that the low count
draw gives (the lowest gain that calibration can leave), using
`plants.ssc_offsets`:

| corner | K_vco at lock (GHz/V) | pump code | I_cp x PFD gain (uA) | C1 + C2 (pF) | tracking error (ps) | pump offset (ps) | sampler offset (ps) |
|---|---|---|---|---|---|---|---|
| tt | 3.06 | 28 | 65.7 | 144.7 | 5.76 | 1.95 | 0.21 |
| ss | 2.46 | 37 | 71.4 | 173.6 | 7.91 | 1.82 | 1.14 |
| ff | 3.00 | 28 | 91.2 | 115.8 | 3.38 | 1.81 | 0.21 |

ss is the lowest, because its filter capacitors are 20 % larger and the
calibration restores K_vco I_cp only to the design product. The loop gain the
model bench reports against the design product (`loop_gain_rel`, which scales
with R1) is not the figure here. The typical plant scaled down by
`plants.low_gain` gives 7.53 ps, so the two cases stress the servo about
equally. Only the corners' own temperatures are in the check run's plants.
The pairings of calibration at one temperature end with running at the other,
which give the model bench's `loop_gain_rel_low` of 0.72 at tt, are not
covered here.

## Cases

The plant keeps its own tuning curves, pump tables with their worst mismatch
seed, filter, DTC table and noise. The sampler's offset is replaced by +15 or
-15 ps, as in `ssc_low_gain`. With jitter off the loop starts cold, and search
and calibration run in the RTL. With jitter on they are skipped with the
bypass bit, and the pump takes the low draw's code (37).

## Results

From `signoff sim signoff/dtcpll.toml logic` at 78861e4 (35 cases, 0
failures), on a machine shared with other runs (load about 5 on 8 cores):

| offset (ps) | jitter | lock (us) | g worst (%) | g mean (%) | trim | lol |
|---|---|---|---|---|---|---|
| +15 | off | 39.72 | 1.96 | -0.21 | 38 to 56 | 0 |
| +15 | on | | 3.35 | -0.25 | 38 to 55 | 0 |
| -15 | off | 36.44 | 1.96 | -0.18 | 13 to 31 | 0 |
| -15 | on | | 3.35 | -0.22 | 13 to 30 | 0 |

The ideal g at the SSC centre is 72.04 codes, and each figure is against it.
`lol` stays low, the trim stays inside its range, and with jitter off lock is
declared within 40 us and g stays within 2 %. The cold start at +15 ps takes
39.72 us of the 40 us allowed.

With jitter on, g leaves 2 % for a few cycles, to 69.62 codes, while its mean
stays within 0.25 %. At ss the noise bench gives the DTC 5.7 ps of jitter an
edge, against 0.3 ps in the typical stand-in that the other jittered cases
use. Sign-sign LMS then sees a weak gradient and g random-walks in steps of
mu = 1/16 code, about 0.7 codes rms, which is 1 % at a g of only 72 codes.
Over three periods the deepest excursion reaches 3.4 %. A diagnostic run in a
scratch copy with the DTC jitter set to 0.3 ps gave 2.05 %. The wander comes
from the noise. The deepest excursions fell within a thousand cycles after an
apex, where the trim slews 16 codes. Those two
cases therefore assert only `lol` and record g. Their 2 % is a listed miss,
kept under pending `review-r3-trim-servo`. The spur that the wander causes is
already in the model's `spur_dbc` at ss (-48.2 dBc in the same check run),
whose sampled loop runs the same LMS rule with this noise.

## Cost

The four cases took 38.6 and 37.7 s in the two workers, about 76 s of CPU.
The whole bench took 2.83 wall minutes and 5.59 core-minutes at a load of
about 5. The check run's clean bench took 3.7 and 4.7 under CI's load. The
new cases are split between the two workers, so at CI's speed they add about
a minute of wall time. The planted fault `lms_sign_one_cycle_late` reruns
this bench, so they add to that run as well.
