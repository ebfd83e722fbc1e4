# Lost divider fall in the settling run

The settling run at tt (20 December 2026, branch `loop`, commit "Loop bench:
figures read from ngspice's stdout alone") settled from an 87 ps step to
10 ps in 30 cycles, then lost one delayed divider edge at 102.5 ns. divd
rose at 99.35 ns and did not fall again until 104.35 ns, so the next div edge
(102.19 ns) found the DTC still fired and gave no edge. The loop then ran
140 ps early and pulled back in.

The DTC itself resets as it should: a deck of the bias and the DTC alone,
with the code stepping from 82 to 41 at -100 to +100 ps around div's fall,
reset it every time, with the next edge at the same time to 0.01 ps. What
the lost cycle had in common with no other was timing. The behavioural
divider held div high for the MMD's 16 VCO periods, so div fell 2.0 ns after
it rose, at 100.945 ns, while REF fell at 100.943 ns and made the core launch
a new code. Both outputs of the one co-simulation fell inside one 3 ps step.

d_cosim posts the outputs of a step in one pass each time the co-simulation
pauses on an output. Reading its source, a second pass within the same call
marks every output that it does not change itself as unchanged, which
withdraws the first pass's change. Here that was the fall of div.

## Fix

The behavioural divider now holds div high for 12 VCO periods. Its fall
then comes 0.9 to 1.2 ns after REF's rise, at least 0.4 ns clear of REF's
fall for any code and a phase error of up to 100 ps. The DTC needs div low
only before its next rising edge, so the shorter high time changes no
figure that the settling run measures. The MMD's own high time is still
fitted and printed. A second co-simulation for the divider alone was tried
and crashed ngspice at the start of the transient.
