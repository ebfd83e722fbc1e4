# Duty bench seeds ran far from 7.96 GHz

The first duty bench tuned the band and vctrl once, on the ring without mismatch, and ran all 32 seeds there. At tt the seeds then ran anywhere from 6.25 GHz to 10.48 GHz, and the duty spread from 47.8 % to 54.3 %, with the worst case at 9.6 GHz. The figure did not describe the buffer at 7.96 GHz.

The spread comes from vtoi and the ring's header. The header copies the vtoi diode 34 times, and 10 mV between the two moves the ring current by a fifth or more. In the loop the band search and vctrl take that out.

The bench now tunes each seed again on its own netlist. It walks from the nominal band to the band that reaches 7.96 GHz nearest the window end, finds vctrl by bisection with a secant step, and refuses a duty run more than 0.5 % off 7.96 GHz. The frequency spread of the ring under mismatch stays a matter for the ring and the band search.
