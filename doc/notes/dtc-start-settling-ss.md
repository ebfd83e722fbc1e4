# DTC code step slow at ss 125 C

A full-scale code step settled to half an LSB in 0.9 ns at ss 125 C against
the 0.8 ns limit, and a 1 ns reset left a 6.0 ps delay error there (bench
`dtc`, commit d7cc5fc). With the rvt reset switch of the leakage note the
same runs gave 1.0 ns and 9.1 ps.

After a reset or a code step the ramp capacitor settles to the start level
through Rstart and the reset switch in series. At ss both resistors and the
capacitor are 1.2 times nominal and the switch is weaker, so the time constant
grew by about 1.44 times against tt.

The span is 255 Cramp Rstart / Nramp, with Nramp the ramp sink's units. We
cut Rstart from 2.8 to 1.87 kOhm and the ramp sink from 48 to 32 units, and
raised the unit current from 0.25 to 0.37 uA by a 27-fin diode in place of
40 fins. The span, the start window's 0.18 V and the ramp's 12 uA stay as
they were, and the steering switches and off switches grew 1.5 times to keep
their drop. The DAC draws about 30 uA more.

The step now settles in 0.7 ns at ss 125 C and in 0.4 to 0.6 ns at the
other five points, and a 1 ns reset leaves 2.1 ps at ss 125 C and at most
0.7 ps elsewhere (the same runs as the leakage note, commit 07c7d11). The
span is 308.6 to 310.3 ps at tt, 440.1 to 443.7 ps at ss and 201.2 to
202.0 ps at ff.
