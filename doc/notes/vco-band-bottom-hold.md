# Bottom plates of the off band capacitors

In the first build each band capacitor's bottom plate had only its NMOS
switch to vss, so with the band bit low the plate floated and drifted with the
switch's leakage. A plate that drifts near vss swings below it with the ring
and turns its switch partly on, so an off band loads the ring by an amount
that leakage sets. Since the tuning path's new ports (commit d17ea2c) every
plate has a 1-fin, 84 nm PMOS to vdd, gated by the same band bit, which holds
it at vdd while the band is off and is off while the band is on.

We checked the hold at ss 125 C, the leakiest corner, at range 3 with vctrl at
the window's top, from the vco deck's start state, with the holds in and with
them taken out of a copy of the netlist:

| bands | holds | frequency (GHz) | plate of band 3, mean (V) | swing (V) |
|---|---|---|---|---|
| all off, first 1.1 ns | in | 8.770 | 0.82 | 0.61 to 1.04 |
| all off, after 34 ns | in | 8.777 | 0.63 | 0.43 to 0.83 |
| all off, first 1.1 ns | out | 8.784 | 0.20 | 0.00 to 0.40 |
| all off, after 34 ns | out | 8.767 | 0.17 | -0.03 to 0.37 |
| all on | in | 4.67945 | 0.0005 | -0.06 to 0.05 |
| all on | out | 4.67938 | 0.0005 | -0.06 to 0.05 |

With the holds in, an off plate settles near vdd within some tens of
nanoseconds and never comes near vss, so its switch stays off. Without them
the plate sits near vss, dips below it, and the frequency was still drifting
after 34 ns. The holds move the frequency with every band on by 0.0015 %, so
the on-state range is unchanged. The vco deck's runs last 1.5 to 4 ns, before
an off plate has settled, which reads the top setting about 0.09 % low at this
corner. We left the hold devices as they are, so the vco rows are those of the
blocks of commit d7cc5fc.
