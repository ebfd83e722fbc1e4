# Excess channel noise

The ASAP7 model cards carry no noise parameters. BSIM-CMG then runs its
charge-based channel noise at NTNOI = 1, with no short-channel excess, and its
default flicker parameters. On the kit's cards the ring reached a figure of
merit of 166.8 dB on the whole supply at tt, above the roughly 165 dB that an
inverter ring with long-channel noise can reach, so the kit's figure is too
good to sign off on alone.

The model bench's noise part therefore runs twice:
- with the kit's cards as they are (`rj_ps`, row `random_jitter`);
- with NTNOI = 2 on every device (`rj_excess_ps`, row `random_jitter_excess`,
  the same 5 ps limit).

The OSDI build of BSIM-CMG on this machine accepts both NTNOI and TNOIMOD. We
use NTNOI, which scales the thermal noise of every device and leaves its
flicker alone. The bench sets it by copying the corner's card into its run
folder with `+ntnoi = 2` after each `.model` line and including the copy
instead (the kit's files are untouched). A one-device `.noise` check with a
4-fin nmos_lvt read 2.90 pA/rtHz with the kit's card and 4.10 pA/rtHz with
the copy, the factor of 1.41 that NTNOI = 2 should give. The ring's kicks and
the frequency sensitivities do not depend on noise parameters, so only the
device-noise decks are repeated (about 30 s of core time).

`ring_fom_db` is -L(1 MHz) + 20 log(f / 1 MHz) - 10 log(P / 1 mW), with P the
VDD supply times the headers' current, and is printed for both runs.

| corner | ring FoM kit (dB) | ring FoM NTNOI = 2 (dB) | rj kit (ps) | rj NTNOI = 2 (ps) | run |
|---|---|---|---|---|---|
| tt | 166.79 | 163.84 | 1.029 | 1.391 | model bench at 222b76a, load 7 to 8 |

With excess noise the ring's figure of merit falls by 2.95 dB, below 165 dB,
and rj rises by 35 %. The DTC's share grows most (0.74 to 1.04 ps at tt),
because its edge noise is the ramp's own channel noise.
