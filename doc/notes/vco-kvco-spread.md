# K_vco spread over corners and temperature

The first current law of the new tuning path kept the first build's: the fixed
header current was PTAT over R from the beta multiplier, while the tuning
current was (vctrl - Vgs)/R. K_vco as a share of the frequency then went as 1/T,
and the probe runs at range 0, band 0 gave 1.2 to 3.3 GHz/V over the corners and
temperature ends, a 2.7 : 1 spread against 1.5 : 1.

We put the fixed current on a VDD/R law, the same 1/R as the tuning
transconductance. That left 1.68 : 1, for two reasons. The VDD/R reference itself
rose 27 % at 125 C (see the note on the reference's headroom), and the ring's own
frequency gain, the relative change of frequency for a relative change of
current, falls from about 0.44 at -40 C to 0.37 at 125 C because the virtual
supply rises with the current.

With the reference mended we took a PTAT share out of the fixed header's unit
current: the diode now carries 65 uA on the VDD/R law less 16 uA on the PTAT law,
so the fixed current falls about 18 % from -40 to 125 C and offsets the ring's
loss of gain. The probe then gave K_vco/f of 0.24 to 0.34 /V over the six corner
and temperature points, 1.42 : 1. The vco deck's K_vco of the locking setting is
given per corner in the report of this change.
