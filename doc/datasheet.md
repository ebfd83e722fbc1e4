# Datasheet

## Wire loads

Nothing on ASAP7 is drawn, so doubled wire loads stand in for layout. Every
local net of a block carries `cwire*wl`, 0.15 fF at wl=1. The wl2 bench
simulates the ring over its 4 ranges and 16 bands (with the bias, vtoi and
restore that the vco deck runs), the DTC from code 0 to code 255 and the TSPC
first divider stage, with every subcircuit instance at wl=1 and again at wl=2
in the same run. The ring and the DTC run at both temperature ends at each
corner, the first stage at the corner's own temperature.

Every figure below is from transistors on the schematic, from the `wl2` bench
in the clean-clone CI run of commit 94197ab, at tt, ss and ff. Pairs give
-40 C / 125 C.

| Figure | Limit | tt, wl=1 | tt, wl=2 | ss, wl=1 | ss, wl=2 | ff, wl=1 | ff, wl=2 |
|---|---|---|---|---|---|---|---|
| lowest band frequency (GHz) | <= 7.0 | 4.275 / 4.261 | 4.274 / 4.260 | 2.840 / 2.855 | 2.840 / 2.855 | 6.569 / 6.427 | 6.567 / 6.425 |
| highest band frequency (GHz) | >= 8.0 | 13.744 / 12.077 | 13.720 / 12.057 | 9.868 / 8.762 | 9.851 / 8.748 | 18.794 / 16.302 | 18.762 / 16.275 |
| least band overlap (%) | >= 30 | 50.86 / 46.32 | 51.16 / 46.74 | 40.13 / 36.43 | 40.55 / 36.90 | 59.26 / 56.46 | 59.60 / 56.52 |
| DTC span (ps) | >= 160 | 308.6 / 310.3 | 310.8 / 312.9 | 440.1 / 443.7 | 442.7 / 446.4 | 201.2 / 202.0 | 202.7 / 203.7 |
| first stage, highest input (GHz) | >= 8.8 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 |

The first stage divides right over the whole sweep, whose top is 20 GHz, at
both loads. Doubling the wire loads moves every margin by little:

- The top band at ss 125 C falls from 8.762 to 8.748 GHz, 9.3 % above 8.0 GHz
  where it was 9.5 %. Every ring frequency moves by 0.2 % or less.
- The lowest band edge, tightest at ff -40 C, moves from 6.569 to 6.567 GHz
  against 7.0.
- The least overlap rises by up to 0.5 points, and the DTC span grows by
  0.6 to 0.9 %.

The ring moves so little because its 219 fF of fixed load a stage and its band
capacitors dwarf a few tenths of a femtofarad a net. The doubling therefore
says little about a drawn ring, which runs at 0.45 to 0.8 of its schematic.
At 0.8 the top band at ss 125 C would reach 7.01 GHz (0.8 times the
schematic's 8.762 GHz), 12 % short of 8.0 GHz. To keep 8.0 GHz
a drawn ring needs a schematic top band of at least 10.0 GHz at ss 125 C,
14 % above today's, and 17.8 GHz if it runs at 0.45.
