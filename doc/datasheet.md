# Datasheet

## Wire loads

Nothing on ASAP7 is drawn, so doubled wire loads stand in for layout. Every
local net of a block carries `cwire*wl`, 0.15 fF at wl=1. The wl2 bench
simulates the ring over its 4 ranges and 16 bands at wl=2 (with the bias
block at `fast` low, vtoi and restore, and `clk` into the divider's and obuf's
input stages, as the vco deck runs them), the DTC at codes 0 and 255 on the
bias block's `ib_dtc` into the sampler and the PFD's divd inverters, and the
TSPC first divider stage, the DTC and the stage at wl=1 and wl=2. The ring
and the DTC run at both temperature ends at each corner, the first stage at
the corner's own temperature. The ring's wl=1 figures come from the vco deck
of the same run, which reads the same settings in the same state at four
window points where the wl2 bench reads the two ends.

Every figure below is from transistors on the schematic, from the check run
of commit 13ec6b4 (`.ci/run` on a clean clone with an empty HOME, 21
December 2026), at tt, ss and ff. Pairs give -40 C / 125 C.

| Figure | Limit | tt, wl=1 | tt, wl=2 | ss, wl=1 | ss, wl=2 | ff, wl=1 | ff, wl=2 |
|---|---|---|---|---|---|---|---|
| lowest band frequency (GHz) | <= 7.0 | 4.221 / 4.177 | 4.220 / 4.176 | 2.799 / 2.789 | 2.799 / 2.788 | 6.495 / 6.318 | 6.493 / 6.316 |
| highest band frequency (GHz) | >= 8.0 | 13.644 / 11.955 | 13.614 / 11.931 | 9.794 / 8.659 | 9.773 / 8.642 | 18.674 / 16.154 | 18.635 / 16.124 |
| least band overlap (%) | >= 30 | 51.25 / 48.01 | 51.44 / 48.24 | 42.68 / 38.94 | 42.78 / 39.17 | 59.57 / 56.84 | 59.83 / 57.03 |
| DTC span (ps) | >= 160 | 308.5 / 310.3 | 310.7 / 312.8 | 440.1 / 443.5 | 442.7 / 446.3 | 201.1 / 202.0 | 202.6 / 203.7 |
| first stage, highest input (GHz) | >= 8.8 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 |

The first stage divides right over the whole sweep, whose top is 20 GHz, at
both loads. Doubling the wire loads moves every margin by little:

- The top band at ss 125 C falls from 8.659 to 8.642 GHz, 8.0 % above 8.0 GHz
  where it was 8.2 %. Every ring frequency moves by 0.22 % or less.
- The lowest band edge, tightest at ff -40 C, moves from 6.495 to 6.493 GHz
  against 7.0.
- The least overlap rises by 0.1 to 0.3 points, and the DTC span grows by
  0.6 to 0.8 %.

The ring moves so little because its 219 fF of fixed load a stage and its band
capacitors dwarf a few tenths of a femtofarad a net. The doubling therefore
says little about a drawn ring, which runs at 0.45 to 0.8 of its schematic.
At 0.8 the top band at ss 125 C would reach 6.93 GHz (0.8 times the
schematic's 8.659 GHz), 13 % short of 8.0 GHz. To keep 8.0 GHz a drawn ring
needs a schematic top band of at least 10.0 GHz at ss 125 C, 15 % above
today's, and 17.8 GHz if it runs at 0.45 (pending row `ring-drawn-margin`).
