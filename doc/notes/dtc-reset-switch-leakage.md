# DTC bow at 125 C from the reset switch's leakage

The DTC bowed by 0.95 ps at ff 125 C, 0.82 ps at tt 125 C and 0.81 ps at
ss 125 C against the 0.7 ps limit, while every corner at -40 C stayed under
0.31 ps (bench `dtc`, commit d7cc5fc). The leakage of the off steering
switches was suspected first.

The static start level was read at 17 codes in the reset state at ff 125 C. It
bowed by only 0.52 mV, about 0.45 ps, and rvt steering switches made it worse
(0.85 mV), since their larger drop pushes the sinks' cascodes into triode. On a
sweep of 33 codes at ff 125 C the delay bowed by 0.86 ps with the design as it
stood, by 0.80 ps with an rvt ramp-off switch, and by 0.30 ps with an rvt
reset switch. The lvt reset switch is the cause.

While the ramp runs, the off reset switch sits between the start node and the
falling ramp, with a drain voltage that grows with time. Its leakage slows
the ramp by an amount that grows faster than the ramp's length, so the delay
bends upward at high codes. At 125 C the 8-fin lvt pair leaked enough to
matter on a 12 uA ramp.

We drew the reset switch pair as rvt devices with the same 8 fins. A 16-fin
rvt pair was tried for speed and bowed by 1.35 ps at ff 125 C on the 33-code
sweep, so the size stayed. The slower switch costs settling time at ss, which
the note on start settling recovers.

With this switch and the resized DAC of the settling note, the bow is 0.23
and 0.06 ps at tt, 0.41 and 0.34 ps at ss, and 0.01 and 0.18 ps at ff, at
-40 C and 125 C (`signoff sim signoff/dtcpll.toml dtc --corner tt`, ss and
ff, commit 07c7d11). The bow at ss -40 C rose from 0.03 ps, and we did not
trace why.
