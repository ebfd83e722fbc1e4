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

The bench prints the line (`line_v`) and its shift from the value solved at
vmid. In `signoff sim` runs of 21 December 2026:

| corner | commit | range, band | line | supply average | shift |
|---|---|---|---|---|---|
| tt | 922f587 | 1, 3 | 0.34673 V | 0.3750 V | +0.01 mV |
| ff | a016711 | 0, 9 | 0.35762 V | 0.3661 V | 0.00 mV |
| ss | 7cb4685 | 3, 0 | 0.35321 V | 0.3955 V | +0.13 mV |

At ss (125 C) with `fast` low no range reaches 8.000 GHz at vmid any more:
the fastest, range 3 band 0, gives 7.754 GHz there, and the loop locks at
vctrl 0.3980 V. This is finding N14's margin seen from the loop bench.

Note that the simulator's `rshunt` of 10 GOhm on every node also loads the
line: about 35 pA, which is 0.4 mV across the landed 10.4 MOhm resistor.
