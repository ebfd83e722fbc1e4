# PFD reset pulse over corners

The reset pulse must be 15 to 20 ps at every corner. Our first flip-flops cleared a sense node and let it lift the output, so the reset loop had five logic stages and the pulse was 55 ps at typical. Plain logic also spreads too much for the window. Two inverters measured 13.5 ps at typical, 18.4 ps at ss and 10.4 ps at ff, a ratio of 1.77 between the slow and fast corners against the 1.33 that the window allows.

We cut the loop to three stages. The early output of each flop feeds a NAND that pulls reset_b down, and reset_b lifts q_b directly. The NAND's pull-down runs through devices whose gate sits at 0.44 of the supply. At about 0.3 V an lvt device draws nearly the same current at tt, ss and ff, because the hot corner lowers the threshold as much as the slow process raises it. Below that voltage the current even rises at ss, which we meant to use to cancel the logic's spread.

The pulse is now 19.7 ps at typical, 25.3 ps at ss and 15.3 ps at ff (signoff sim, pfd bench). The ss corner is still out of the window. The two logic stages left in the loop take about 20 ps at typical by themselves, so the starved stage is only a small part of the pulse and cannot pull ss back. Lowering the bias to 0.33 of the supply narrowed the spread to a ratio of 1.23 but lengthened the pulse to 27 ps at typical. The next step is a faster loop, with the starved stage carrying most of the pulse width.
