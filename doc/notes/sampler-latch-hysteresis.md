# Sampler decision depended on the last sign

In the first sampler the sense amplifier's outputs drove the two NAND gates of the sign latch directly. In the sampler bench at tt the flip point at trim code 32 came out at +7.5 ps when the cycle before had decided early and at +9.7 ps when it had decided late. A sampler with 2 ps of hysteresis holds the sign in a band where the sign should follow the phase error, and sign-sign LMS then sees no gradient there.

The cause was the latch's input capacitance. A NAND input loads the sense amplifier's output with a gate whose charge depends on whether the latch's other node is high or low, so the two outputs saw unequal loads that followed the stored sign.

We put an inverter on each output of the sense amplifier and built the latch from NOR gates on the inverted outputs. Both outputs now see one inverter each whatever the stored sign. The bench decides every offset twice, once after an early and once after a late cycle, and counts any disagreement as a failure. With the fix none remain at tt, ss or ff.
