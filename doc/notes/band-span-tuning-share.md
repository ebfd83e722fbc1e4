# Band span at ss: a larger tuning header

This is the second of three recorded attempts at the least span of all 64
settings (0.310 GHz at ss 125 C against 0.45; the first raised vtoi's
transconductance). We raised the ring's tuning header and its two range
segments 1.5 times (120, 40 and 80 fins to 180, 60 and 120, their switches
alike) against vtoi's unchanged diode, so the tuning current's share of the
ring's current grows 1.5 times in every range. Scratch copy of d025cd0,
`signoff sim` of the vco deck at ss 125 C and ff -40 C and of the model
bench at tt and ss, not kept:

| figure | landed | tuning header x1.5 |
|---|---|---|
| least span, all settings, ss 125 C (GHz) | 0.310 | 0.452 |
| least span, settings reaching 7 to 8 GHz, ss 125 C (GHz) | 0.599 | 0.829 |
| largest K_vco departure, ss 125 C (%) | 20.6 | 23.5 |
| K_vco of the locking setting, ss 125 C / ff -40 C (GHz/V) | 2.60 / 3.07 | 3.70 / 4.39 |
| lowest band, ff -40 C (GHz) | 6.495 | 6.526 |
| K_vco in the model bench, tt / ss (GHz/V) | 3.06 / 2.46 | 4.28 / 3.70 |
| pump code after calibration, tt / ss | 29 / 38 | 21 / 26 |
| loop bandwidth at tt, worst draw (MHz, 3.6 to 4.4) | 4.180 | 4.271 |
| lock from cold start, tt / ss (us, at most 40) | 34.80 / 36.44 | 34.80 / 38.08 |
| random jitter, tt / ss (ps rms) | 1.080 / 1.325 | 1.132 / 1.390 |

The span is met at ss 125 C with 0.4 % to spare, and the range rows hold
at ss 125 C and ff -40 C. The cost falls on the loop. K_vco at the locking
setting rises by 40 %, so the calibration sets the pump 1.4 times lower:
code 21 at tt where it was 29. The pump's 6-bit DAC steps by about 1/code,
so a step is now 4.8 % of the current, over the 4 % that the bandwidth's
calibration was sized for (finding N12). The bandwidth at tt moves to
4.271 MHz, 3 % inside its limit of 4.4, and the lock from cold start at ss
to 38.08 us, 5 % inside 40. The logic's calibration has been checked only
over 2.3 to 3.4 GHz/V (`tests/test_model_logic.py`), below the 3.7 to
4.4 GHz/V this change brings. Holding the pump's step would need its unit
current cut by the same 1.4, which moves every pump row (mismatch, leakage,
the replica servo's range).

We did not keep the change. It meets a row over settings that no search
chooses by spending the margins of two binding rows (the bandwidth at tt
and the lock time at ss) and the pump's step budget, and the pump and the
logic's calibration would have to be rebuilt and checked again at every
corner around it.
