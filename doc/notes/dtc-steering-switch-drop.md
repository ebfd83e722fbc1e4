# DTC steering switches too weak for the start window

With the start window near vdd the PMOS switches that steer each bit into
Rstart see a gate drive of only 0.45 to 0.7 V. At 0.5 uA a fin and 8 fins for
the 64 uA of the top bit, the switch dropped 0.18 V at code 0. The cascodes
below went into triode, so the sink nodes followed the start node. After each
reset the ramp pulled the start node down by 30 mV, and the sink nodes took
over a nanosecond to climb back. A 255 to 0 step still missed by 15 ps at
0.8 ns.

We halved the current density to 0.25 uA a fin, doubled Rstart to 2.8 kOhm
for the same 0.18 V swing, and sized the steering switches at 2 uA a fin so
that every bit drops about 25 mV. The cascodes now stay saturated over the
window and the step settles in 0.5 ns at tt.
