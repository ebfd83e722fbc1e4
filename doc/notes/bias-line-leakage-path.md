# Fixed header line: the leakage taken off the megaohm path

With `fast` low the fixed header's gate line (`ib_vtoi`) hung from the unit
diode through a 10.4 MOhm resistor (12.5 MOhm at ss). The 1200 fins of slvt
header on the line leak about 2.4 nA at ss 125 C, so the line sat 27 mV above
its level with `fast` high (see the note on the gate line's leakage). At range
3, band 0 and the window's top, a ring run at ss on the landed blocks gave
8.77 GHz with `fast` high and 7.98 GHz with `fast` low. The vco deck ran with
`fast` high and never saw the loss.

## Fix

We kept the filter's time constant and moved the impedance down a decade:
- Rvtoi 1.04 MOhm and Cvtoi 240 pF, so the leakage drops about 3 mV at ss and
  the resistor's own noise falls by the square root of ten.
- A charger of ten copies of the unit branch (sink, PTAT source and diode, each
  at the unit's current density) joins the diode's node while `fast` is high.
  With `fast` low its sink is cut and its node rises to vdd, so it draws
  nothing.
- The unit's sink got an always-on series device, a tenth of the charger's cut
  device, so both branches see the same drop and the line's level does not
  move when the charger lets go.
- The charger's pass device is an NMOS alone. With a PMOS beside it (a full
  transmission gate) the PMOS sat at zero Vgs with the charger off and leaked
  about 0.5 uA into the diode at ss 125 C, which moved the line by another
  1 mV (op runs in a scratch deck of bias, vtoi and the ring at range 3).
- The resistor's short is 192 fins of slvt on its own inverter. On the shared
  `fast_b` inverter the DTC line's release step at ff rose from 0.05 % to
  0.078 % because `fast_b` rose slowly under the added gate load.

The bias deck now carries the ring's fixed headers (all three segments, drains
held at 0.62 of the supply, about the ring's running average at range 3) on
the line of every instance, and prints the DC shift between `fast` low and high
from two operating points (row `bias_line_shift`, at most 5 mV).

| corner | line shift (mV) | settle with fast (us) | release step (%) | bias deck wall (s) |
|---|---|---|---|---|
| tt | 1.33 | 0.77 | 0.027 | 78 |
| ss | 2.95 | 1.30 | 0.014 | 70 |
| ff | 0.56 | 0.45 | 0.049 | 60 |

These are the bias deck's figures through `signoff sim` at each corner on the
blocks of this change, one run at a time on the shared machine. The settle
at ss was 1.30 us before the change and is 1.30 us after it, so the
sequencer's 3.3 us wait still holds.
