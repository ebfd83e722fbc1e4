# Sampler trim step over corners

The REF trim must span at least 64 ps at every corner with steps of at most 1.5 ps. The first delay line drove binary-weighted capacitors from a plain inverter. Its step followed the inverter's current and the capacitors' cscale together, so the range was 63.1 ps at tt, 103.6 ps at ss and 36.5 ps at ff (signoff sim, sampler bench). The ratio between ss and ff was 2.8, where 64 ps at ff and 1.5 ps at ss allow 1.48. The step at the middle code was 2.7 ps at tt, because the floating bottom plates kept a share of each capacitor that did not scale with its bit.

## Fix

The trim node now falls through a current-limiting device (Nstarve) whose gate sits at 0.46 of the supply, and the capacitors are the gates of lvt devices rather than ideal capacitors. Near that bias an lvt device carries about the same current slow and hot as fast and cold, and the gate capacitance comes from the kit's devices, not from cscale. Each bit's capacitor has its channel driven by an inverter on its trim bit, so no plate floats.

The sampler bench (signoff sim) gives the range between the flip points at codes 0 and 63. The steps between single codes come from a probe deck that timed REF to the sense amplifier's clock at codes 0, 1, 31, 32, 62 and 63, which was not kept.

| corner | range (bench) | mean step (bench) | code 0 to 1 (probe) | code 31 to 32 (probe) |
|---|---|---|---|---|
| tt | 83.8 ps | 1.33 ps | 1.36 ps | 1.29 ps |
| ss | 75.8 ps | 1.20 ps | 1.24 ps | 1.17 ps |
| ff | 82.6 ps | 1.31 ps | 1.34 ps | 1.27 ps |

## Failures on the way

- Gate capacitors behind the old bottom-plate switches were not monotonic. A floating plate was pushed below ground by the falling trim node and turned its own switch on, so code 32 came out 0.3 ps faster than code 31 at tt. Driving each channel from an inverter, a quarter of its capacitor's fins wide, removed it.
- With Nstarve above the input switch and 20 fF on its gate, the sampler bench failed at tt: three runs near the flip points decided differently after an early and after a late cycle, a hysteresis below 0.1 ps. Two slow memories could cause it. The node between the two devices charges through Nstarve while the line is idle, so its level at the next edge depends on how long divd was low, and the edges kick Nstarve's gate. With 200 fF on the gate one run still disagreed, and with Nstarve moved to the bottom, where it holds that node at ground between edges, none did. We did not separate the two causes further.
- At ff -40 C the bench's operating point failed at code 0 on a singular matrix at the internal nodes of the idle gate capacitors, whose gate, drain and source all sit at the supply. The bench now sets 1 Tohm shunts (rshunt), as the model bench does. An operating point like the noise bench's (REF high, code 32, no shunts) converges at ff.
