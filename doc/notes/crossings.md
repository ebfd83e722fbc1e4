# Crossings run

`make crossings` (benches/crossings.py) runs each block's shortest bench
beyond the sign-off's three corners:

- slow and cold: ss at -40 C,
- fast and hot at low supply: ff at 125 C and 0.665 V,
- slow devices with low passives: ss with rscale and cscale at 0.8,
- fast devices with high passives: ff with rscale and cscale at 1.2.

The sign-off judges the rows of the first two. For the passive crossings it
refuses most decks, because the deck itself does not name the scale, although
its cells use it (listed as `crossings-passives`). There the script reruns
the plain corner's deck with both scales replaced and prints its figures,
which were judged here by reading them against the rows' limits.

## Run of 21 December 2026

The run was made on commit 94197ab with four benches side by side. It had
finished every crossing but the last four benches of the fast-devices,
high-passives crossing when this note was written, and those four are not
recorded here.

| crossing | bench | result |
|---|---|---|
| slow and cold | bias, hold, cp, vco, dtc | rows met, except the reported and pending ones (cp seeds 10.7 %, band_span 0.34 GHz, DTC t0 sensitivity) |
| slow and cold | pfd | reset pulse 34.8 ps against 15 to 20 (25.3 at ss) |
| slow and cold | div | no figure: the operating point fails (gmin and source stepping) |
| slow and cold | sampler | no figure: two of the deck's runs or measures failed |
| fast, hot, low supply | every bench | rows met, except the reported ones (cp seeds 6.8 %, DTC t0 sensitivity) |
| slow devices, low passives | bias, hold, pfd, vco, dtc, sampler, obuf | reset pulse 24.6 ps; band span 0.43 GHz over all settings; DTC span 199.3 ps, bow 0.09 ps, settling 0.4 ns; trim range 75.8 ps; duty 49.0 to 51.5 % over the obuf deck's draws; the rest within their rows |
| slow devices, low passives | cp | no figure: the deck stops on a zero or reversed pump current, a short window sweep or a servo that misses vctrl |
| slow devices, low passives | div | no figure |
| fast devices, high passives | bias, hold, pfd | reset pulse 16.4 ps; the rest within their rows |
| fast devices, high passives | cp | no figure, as at slow devices and low passives |

What this run leaves open, each listed under `crossings-run`:

- The PFD's reset pulse grows to 34.8 ps at slow and cold, where the
  sign-off's ss corner already misses at 25.3 ps.
- The div deck's operating point fails at slow and cold, and it gives no
  figure with low passives.
- The sampler deck gives no figure at slow and cold.
- The cp deck gives no figure in either passive crossing.

None of these was traced or mended yet.
