# Band span at ss: a larger tuning transconductance

The least span of all 64 settings is 0.310 GHz at ss 125 C and 0.341 GHz at
ss -40 C against 0.45 (vco deck, check run of 13ec6b4). The narrowest
settings are the slowest ones, range 0 with every band capacitor on
(2.79 to 3.10 GHz at ss 125 C), which no search chooses. Every setting that
reaches into 7.0 to 8.0 GHz spans at least 0.599 GHz (row `band_span_lock`).
The range switches scale the fixed and the tuning header together, so a
band spans about the same share of its own frequency in every range, and the
slowest setting spans the least in GHz.

This is the first of three recorded attempts. We lowered vtoi's degeneration
from 300 to 200 Ohm, 1.5 times the tuning transconductance, and ran the vco
deck at ss 125 C (`signoff sim ... vco --corner ss --at temp=125` on a
scratch copy of d025cd0, not kept):

| figure | landed (300 Ohm) | 200 Ohm |
|---|---|---|
| least span, all settings (GHz) | 0.310 | 0.389 |
| least span, settings reaching 7 to 8 GHz (GHz) | 0.599 | 0.720 |
| K_vco of the locking setting (GHz/V) | 2.60 | 3.17 |
| largest K_vco departure over the window (%) | 20.6 | 30.8 |
| least band overlap (%) | 38.9 | 49.0 |
| highest band (GHz) | 8.659 | 8.826 |

The span grew by only 26 %, since the input device's own gate drive now
takes more of the window and the tuning diode's Vgs grows with its current.
The K_vco departure went over its limit of 30 % (row `kvco_flatness`) at
the window's top, where the input leaves saturation. The change was not
kept.
