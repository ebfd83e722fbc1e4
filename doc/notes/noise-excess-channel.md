# Excess channel noise

The ASAP7 model cards carry no noise parameters. BSIM-CMG then runs its
charge-based channel noise at NTNOI = 1, with no short-channel excess, and its
default flicker parameters. On the kit's cards the ring reaches a figure of
merit of 166 to 168 dB on the whole supply, above the roughly 165 dB that an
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
| tt | 168.0 | 165.0 | 1.033 | 1.394 | model bench at a74957c |
| ss | 166.2 | 163.2 | 1.038 | 1.408 | model bench at c152d47 |
| ff | 167.8 | 164.9 | 0.995 | 1.353 | model bench at c152d47 |

With excess noise the ring's figure of merit falls by about 3 dB, to 165 dB
or below, and rj rises by 35 %. The DTC's share grows most (0.76 to 1.06 ps
at tt), because its edge noise is the ramp's own channel noise. rj with
NTNOI = 2 holds the 5 ps limit at every corner with 3.6 ps to spare.
