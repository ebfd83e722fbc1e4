# Band span at ss: a stronger base header

This is the third of three recorded attempts at the least span of all 64
settings (0.310 GHz at ss 125 C against 0.45). The narrowest setting is the
slowest, range 0 with every band capacitor on, so the span could grow by
moving the whole plan up. We raised the fixed header, its range segments
and the tuning header with them by 15 % (600, 200 and 400 fins to 690, 230
and 460; 120, 40 and 80 to 138, 46 and 92), which keeps K_vco's share of
the frequency, and ran the vco deck at ff -40 C and ss 125 C (scratch copy
of d025cd0, not kept).

At ff -40 C the lowest band rose from 6.495 to 7.156 GHz, over the 7.0 GHz
edge that row `osc_low_edge` holds, while the span there was 0.906 GHz.
The ss 125 C run gave no figure: its transient stopped at its first point on
the bias block's `nbias` with the larger headers on the line. Since a band
spans a fixed share of its frequency, and the ring's frequency follows about
the 0.6th power of its current, 15 % more current lifts the slowest setting,
and its span, by about 9 %, to about 0.34 GHz at ss 125 C.

The slowest setting is set by the ff corner's need to reach 7.0 GHz, and
the same setting runs about 2.3 times slower at ss 125 C. A span of 0.45 GHz
there needs 16 % of its frequency, against 11 % today. The only way to that
share is a larger tuning current, which raises K_vco at the locking setting
by the same factor (the second attempt), so the row stays unmet with
0.310 GHz at ss 125 C.
