# DTC code step slow through a shared cascode bias

The first DTC sourced the start-voltage DAC from PMOS mirrors with PMOS
cascodes, all gated by one bias node made by a 2.5 uA diode. A full-scale
code step from 255 to 0 took 1.2 ns to come within half an LSB, against the
0.8 ns that the timing to the logic allows. The error fell by only a quarter
every 0.1 ns.

The steering nodes of the eight bits swing with the code, and the cascodes'
gate-drain capacitance threw that swing onto the shared cascode gate. The
diode's impedance of about 14 kOhm against the gate load of 279 fins gave a
recovery near 0.3 ns, and every bit's current and the ramp current followed
the bias until it had recovered.

We moved the window next to vdd and drew the DAC with NMOS sinks whose
cascodes are gated by vdd itself, which no code step can move. The rvt
cascodes still leave the sinks 0.3 V. With the other fixes in this folder the
same step settles in 0.5 ns at tt (bench `dtc`, figure `settle_ns`).
