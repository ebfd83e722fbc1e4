# A synchronous reset in the modulator passed the first reset test

The first cocotb reset case asserted `rst_n` between clock edges and checked
only `p` and `code`. We changed the modulator's flops to a synchronous reset in
a scratch copy and every case still passed. The outputs are reset at once by
their own flops, and the synchroniser holds the modulator in reset for two more
rising edges after release, so the accumulator is cleared by a clock edge before
it is used.

The case now also reads the modulator's carry and residue 10 ps after the reset
is asserted, with no clock edge in between, and both must be zero. The same
scratch change now fails that case.
