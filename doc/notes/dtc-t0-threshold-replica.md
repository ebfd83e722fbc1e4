# DTC t0 not ratiometric: a threshold-replica top tried three times

The DTC's t0 is the ramp's fall from the code-0 start level to the threshold
inverter's trip. The start window hangs from vdd and the trip is a fraction
of vdd, so t0 follows both the supply and ib. With the design of the settling
note the dtc deck prints:

| point | t0 (ps) | t0 against ib (ps/%) | t0 against VDD (ps/mV) |
|---|---|---|---|
| tt -40 C | 360.9 | 6.70 | 0.58 |
| tt 125 C | 260.0 | 5.52 | 0.59 |
| ss -40 C | 551.7 | 9.97 | 0.86 |
| ss 125 C | 382.2 | 8.07 | 0.91 |
| ff -40 C | 231.2 | 4.27 | 0.37 |
| ff 125 C | 175.2 | 3.58 | 0.37 |

These come from `signoff sim signoff/dtcpll.toml dtc --corner tt` (and ss,
ff) on commit 07c7d11. An ib step of 1 % moves the ramp current and the
window's depth together, and both shorten t0.

We tried to take the DAC's top from a replica of the threshold inverter, in
scratch copies of the block run through the dtc deck at ss 125 C. A
5-transistor amplifier held a tap at the replica's trip, with the tap 48
units below the top through 8 Rstart, and drove a PMOS pass device onto a
20 pF top. The off bits drew from the top as well, so its load stayed
constant. The top then sits at the trip plus the window and a 0.09 V margin,
all set by I R.

1. With a 64-fin pass device and the old threshold inverter the top sat at
   0.633 V at ss 125 C on a 0.665 V supply. At +10 % ib the pass device ran
   out of drive, and the tap fell 25 mV below the replica. The dtc deck gave
   4.65 ps/% and 0.45 ps/mV at ss 125 C.
2. A 128-fin pass device and a threshold inverter (and replica) of 2 and 2
   fins lowered the top to 0.608 V. Regulation held, and t0 moved by
   0.7 ps/% and 0.04 ps/mV at ss 125 C. The lower window left the reset
   switch with less drive, and a full-scale step still missed half an LSB
   by 1.0 ns, so the deck gave no figures. A 1 ns reset left 8.3 ps.
3. An lvt NMOS reset switch of 16 fins, which does not leak because its gate
   sits 0.33 V below the ramp while it runs, took the step's error at 1.0 ns
   to 0.90 ps against 0.87 ps. A higher-gain amplifier (slvt pair and
   mirror at 84 nm) changed nothing. The top crept by 0.5 mV over the code
   steps because the ramp's recharge current changes with the code pattern,
   and the pass device, in triode with 57 mV across it, leaves the loop a
   gain of about one.

The replica top does make t0 ratiometric, but the 45 to 60 mV of headroom
at ss 125 C leave its regulator too weak to hold the top against the code
pattern. That costs the settling row, so we did not keep it. A top that
stays stiff needs either a window further below vdd, which the reset switch
must then still reach, or a replica that sinks the DAC's current at the
bottom of a PMOS current DAC.
