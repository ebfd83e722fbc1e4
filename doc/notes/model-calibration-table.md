# Calibration refused at tt with the nominal pump table

The model bench calibrates the loop gain as the logic does. It counts the
divider at both hold taps in the searched band, multiplies the count
difference by every entry of the logic's I_cp table (`rtl/calibration.svh`)
and keeps the code nearest the target product. The logic refuses the result
when the best product is more than 1/16 of the target away.

The first model bench run at tt on the tuning path with its new ports stopped
there, and so do the runs on its final sizes. In the final blocks the searched
band (range 2, band 8) gives a count difference of 18, a K_vco of about
2.9 GHz/V, so the table's target product (the first build's design point,
6.6 GHz/V at 20 uA) needs about 46 uA. The table in the logic is the nominal law
of 4 to 35.5 uA, written before the pump was simulated, while the 6-bit pump on
the bias block gives 0 to 134 uA (17.8 uA at code 8, 70.1 uA at code 32 at
vmid). No entry comes within 1/16, so the calibration fails in the model, and
the same table makes the cold start through the logic end in `search_err`.

## Fix

- Generate the table from the pump's measured currents at typical
  (`rtl/gen_calibration.py --log` on the cp bench's printout), so that the
  table and the pump agree.
- Take the target from the filter's new design point (3.011 GHz/V at 66.9 uA,
  in the filter's comments), not from the first build's.

Until the table is regenerated, the bench exits with the calibration error at
every corner and prints no figure. Development runs outside the sign-off command
built the table from the tt run's own pump currents and the filter's design
point. With that table in a copy of the logic (code 0, which carries no
current, entered as 0.1 uA because the generator refuses a zero), the cold
start through the logic locked in 26.6 us at tt and 28.2 us at ss.
