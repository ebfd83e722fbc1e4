# PFD reset pulse at ss: why it stays out of reach

The reset pulse must lie in 15 to 20 ps at every corner. It is 19.7 ps at
tt, 25.3 ps at ss and 15.3 ps at ff (pfd bench in the check run of 13ec6b4),
after three recorded attempts (a lower bias on the starved NAND, a copied
current above the NAND's inputs, a starved NOR and a start delay at the
outputs).

The pulse is the sum of the logic in the reset loop and the starved stage.
The logic (the early output, the reset of q_b and the output pairs) takes
about 13 ps at tt. Plain logic on this kit is 1.36 times slower at ss and
0.77 times as fast at ff (two inverters: 13.5, 18.4 and 10.4 ps), so the
logic alone is about 17.7 ps at ss and 10 ps at ff. To land in the window
the starved stage must then add at most 2.3 ps at ss and at least 5 ps at
ff, so it must be more than twice as slow at ff as at ss. The best stage
we found ran 0.9 times as long at ss as at ff (the copied current at 0.34
of the supply, 48.3 against 54.0 ps), and every stage that follows a
current rather than the logic took 20 ps or more on reset_b's load.

The window's ratio of 1.33 between its ends is narrower than the kit's
1.77 between ss and ff, so the pulse can only fit if a current-set stage
carries most of it and the logic is cut to under about 8 ps at ss. The
three-stage loop is already the shortest the dynamic flops allow. The row
stays unmet at ss with 25.3 ps, and the pump's offset that a long pulse
brings is held by the replica servo and the trim servo (rows
`cp_mismatch_vmid`, `cp_mismatch_window`, `cp_static_offset`).
