# DTC jitter an edge

The DTC's budget is 0.3 ps rms an edge. The noise bench's tt run at commit
eb62518 (`python3 benches/noise.py --corner tt`, DTC code 128, ramp 398 ps,
slope 0.55 mV/ps) gives 4.0 ps, and ss and ff give 3.6 and 3.8 ps:

| share | ps rms |
|---|---|
| ramp sink and its mirror, own noise | 2.65 |
| bias (the filtered ib_dtc line's output device, into ramp and start level) | 2.45 |
| start level (Rstart and the DAC's sinks) | 1.53 |
| threshold inverter | 0.97 |

Its share of the output's random jitter at tt is 0.75 ps, the largest single
source, inside the 0.8 ps that the budget gives the DTC, sampler and divider
together.

Cause: a 12 uA ramp integrates its own channel noise for 400 ps. The variance
of the edge is S_i t_ramp / (2 I^2), with S_i = 4kT gamma (gm/I) I for the sink
and as much again for its mirror: about 2.4 ps at gm/I of 15. At a fixed span
the edge's jitter falls as 1/sqrt(I), so 0.3 ps needs about 64 times the ramp
current and ramp capacitance. The bias share is the output device behind the
bias's low-pass, which no filter ahead of it can reach.

Fix: none in this branch; the DTC is not this bench's. The figure stands as
unmet against the block's budget, and the rj budget still holds at tt.
