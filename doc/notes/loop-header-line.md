# The fixed header's line in the loop bench

The loop bench used to tie `fast` high, which shorts the bias block's 1 kHz
low-pass, so the fixed header's gate line (`ib_vtoi`) sat at the unit diode's
own voltage and never carried the header's gate leakage. The loop runs with
`fast` low. Every deck of the bench now ties `fast` low through 1 kOhm, as
the sequencer leaves it after bias settle.

With `fast` low the line sits behind megaohms with a time constant of about
250 us, so a transient of a few hundred nanoseconds cannot settle it from
anywhere. It has to start at its DC value. We solve that value once a corner
in an operating point of bias, vtoi, ring and restore (`line_deck`), with the
ring's virtual supply (`xring.supply`) held by `.ic` at its running average
from the oscillator fit, since the header's gate-to-drain leakage depends on
it. The line is then given to every deck with the tuning path as `.ic
v(ib_vtoi)`, which holds it only while the operating point is solved and
releases it in the transient. No source holds the line during a run.

The order within the fit:
- Range and band are chosen at vmid with the line at the value that the held
  ring's operating point gives it.
- The line is solved with the supply at the chosen band's average at vmid
  (`line_held`), and the oscillator table is measured on it.
- The line is solved again with the supply at its average at the lock vctrl
  (`line`), interpolated from the table's points. The transistor runs start
  from this value.

The settling run has no vtoi or ring (its oscillator is the table), so its
decks only need `fast` low for the DTC's filtered line.

## Measured

At tt on commit 7bc24f7 (range 1, band 3) the line is 0.34673 V, 0.01 mV
from the held ring's value. The ring's supply averages 0.3750 V against
0.3736 V held, and tt's leakage is small. The bench prints the line and its
shift at each corner (`line_v`), so the hot corner's figure is in the run
notes.

Note that the simulator's `rshunt` of 10 GOhm on every node also loads the
line: about 35 pA, which is 0.4 mV across the landed 10.4 MOhm resistor.
