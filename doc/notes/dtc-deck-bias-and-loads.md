# DTC deck on the bias block and its real loads

The dtc deck fed `ib` from a 41 kOhm resistor (10 uA at tt) and loaded `divd`
with 3 fF. In the loop `ib` is the bias block's `ib_dtc`, filtered and on the
PTAT law, and `divd` drives the PFD's two divd inverters and the sampler's
divd delay line. The deck and the wl2 bench's DTC deck now run that way:
- the bias block with `fast` low, `ib_dtc` through a 0 V sense source into the
  DTC, and `iadjust` beside it for the t0 sensitivity, taken from the sensed
  current;
- `divd` into a copy of the PFD's divd input pair and the sampler's own
  `sampler_delay` at the middle trim code, as the sampler wires it.

The two sources differ most at the hot corner. At ss 125 C the resistor gave
about 7.6 uA and the bias gives 11.9 uA, so the ramp is a half faster and t0 is
much shorter.

## Runs

The deck run by hand with each corner's header, one thread; tt on c150dfa's
deck, ss on 74b0021's, which prints a settle past the scan as a bound instead
of dropping every figure:

| point | range (ps) | t0 (ps) | t0 for ib (ps/%) | bow (ps) | settle (ns) | pulse error (ps) | wall (min) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 309.8 | 291.7 | 6.05 | 0.154 | 0.4 | 0.27 | 8.2 |
| ss 125 C | 441.9 | 137.4 | 5.51 | 2.03 | over 1.0 (printed 1.1) | 4.81 | 5.5 |

At ss, after a step from code 255 to code 0 the edge read 272.5, 202.5, 172.5,
157.7, 149.7, 145.0, 142.1, 140.4, 139.2 and 138.5 ps for the code set 0.1 to
1.0 ns ahead, against 137.2 ps settled. At 1.0 ns it is still 1.3 ps off, where
half an LSB is 0.87 ps, so `dtc_settle` (0.8 ns) is missed, and the INL bow of
2.03 ps misses `dtc_inl_bow` (0.7 ps). With the resistor the same rows were
met at ss. A split run at ss with the bias's ib and the old 3 fF on divd gave
the same bow (2.03 ps), settle (past 1.0 ns) and span (441.8 ps), so the bias's
current moves them, not the loads. The DAC and the ramp were sized for the
resistor's current. The bias block's `ib_dtc` was then moved to the VDD/R
law, which meets both rows at every corner and temperature end (see "DTC
current on the VDD/R law").
