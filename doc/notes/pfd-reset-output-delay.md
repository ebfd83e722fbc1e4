# PFD reset pulse: starving a NOR, and a start delay at the outputs

This is the third recorded attempt, after the lower bias and the copied current. The row stays missed at ss with 25.3 ps (15.3 ps at ff, 19.7 ps at tt, signoff sim, pfd bench), since the PFD in blocks/pfd.sp is unchanged.

- We detected both flops set with a NOR of the two q_b nodes, its series PMOS inputs starved by a copied current, and one inverter from its output to reset_b. The pulse was 36 to 89 ps. The NOR's PMOS inputs conduct only once q_b has fallen most of the way, and the dynamic flop's three-device set stack takes 15 to 20 ps for that.
- We delayed the start of each output pulse instead, so that the outputs would take back the logic's share of the internal pulse. The output pair's input became the NAND of the early output and the same output through two or four inverters. The 1-fin delay inverters took 10 to 20 ps, about the width of the internal pulse, so the NAND's output never reached the rails and the outputs did not switch.

What is left to try is the copied current on a light node with one strong inverter into reset_b, the extra stage taken back by a start delay at the outputs that is sized from the measured logic, or flops whose reset devices load reset_b less. Figures come from a probe deck with the pfd bench's sources and loads, which was not kept.
