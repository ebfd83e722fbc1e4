# Calibration case no longer failed at eight times K_vco

The logic bench's case for a calibration that can't succeed scaled the typical
plant's K_vco by 8. With the first build's stand-in (6.6 GHz/V and a nominal
table of 4 to 35.5 uA) no table entry came within 1/16 of the target, and the
sequencer raised `search_err`. Once the table came from the cp deck at tt
(2.09 uA a code up to 126 uA) and the typical plant moved to the new tuning
path (3.0 GHz/V), 24 GHz/V asks about 6.8 uA, which code 3 gives within 1/16.
The calibration succeeded and the case failed with the loop locked (logic
bench, 20 December 2026).

The table now reaches far lower currents than the old one and only a little
higher, so the case that can't succeed sits at the other end. We scaled K_vco
by 0.25 instead: 0.75 GHz/V asks about 220 uA against the top code's 126 uA.
The zero-K_vco case is unchanged.
