# PFD reset pulse: a copied current above the NAND's inputs

This is the second recorded attempt (after the lower bias on the starved NAND). A reference device with its gate at a fixed share of the supply fed a PMOS diode, whose copy fed an NMOS diode, and the starved device copied that current with its drain on reset_b and the NAND's inputs below it. The stage is then set by the current, and the current's spread by the share:

| gate / supply | copy fins | tt | ss | ff |
|---|---|---|---|---|
| 0.34 | 8 | 51.4 ps | 48.3 ps | 54.0 ps |
| 0.36 | 32 | 38.0 ps | 40.4 ps | 36.8 ps |

At 0.34 the pulse is shorter at ss than at ff, which is the direction that could cancel the logic's spread. The stage is too slow, however. reset_b carries the gates of both flops' reset and set-stack devices and of the reset inverter, about 20 fins, and the copy device's own drain. Above about 60 uA the NAND's inputs below the copy device lift its source, so the current follows the input devices again: with a 96-fin reference at 0.34 the pulse was 20.1, 25.1 and 16.7 ps. With 2-fin reset devices, 8-fin inputs and a 24-fin reference at 0.34 the pulse was 26.8, 28.5 and 25.4 ps at tt, ss and ff. That ratio of 1.12 would fit the window, but the pulse is 8 ps too long, and the logic left in the loop (early output, reset of q_b, output pairs) takes about 13 ps at tt by itself.

All figures come from a probe deck with the pfd bench's sources and loads at zero phase error, which was not kept. Where the supply current was read, the copies drew 8 to 33 uA.
