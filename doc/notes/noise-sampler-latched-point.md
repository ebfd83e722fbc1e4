# Sampler noise at a latched operating point

The first sampler deck held the data input at the threshold with the clock
high and read the noise of outp - outm. The gain from data to the output came
out at 0.09, so the input-referred figure (38 mV rms) meant nothing.

Cause: with the clock high the cross-coupled pair has already decided, and the
operating point sits on one side with both pairs off.

Fix: both outputs are held at one level by sources, and the output is the
difference of their currents. That is the integrating phase before the latch
regenerates, and its input-referred density is what limits the sampler's
resolution. The rms needs the integration time, which the bench does not
measure, so it reports the density only.
