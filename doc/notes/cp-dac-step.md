# I_cp steps at the calibrated code

With the sinks' reference made a whole sink unit, I_cp at tt rose to 2.29 uA a
code (73.4 uA at code 32), and the model's design point (54.8 uA after the PFD's
gain near lock) fell on code 24. A step there is at least 1/24, 4.2 %, against
the 4 % that calibration allows. The quarter unit made it worse. Its single
cascode fin ran at half the current per fin of the others, so its sink kept
more drain voltage and gave 2.62 uA where a code averaged 2.29 uA, and the steps
alternated between 3.7 and 4.7 % around code 24.

## Fix

- The quarter units' cascodes are one fin at twice the length, close to the
  other cascodes' 5 uA a fin. Bit 0 then adds 2.37 uA.
- A quarter unit beside the reference unit sets 2 uA a code, so the design
  point falls near code 30, where the steps are 3.4 to 3.5 % (development runs
  at tt). The table in the logic is regenerated from the cp deck at tt.
