# Bias outputs settling with fast high

The first bias deck with `fast` gave 2.76 us for the filtered outputs to come
within 0.1 % after a 10 ps supply ramp, against 2 us. The line for vtoi was the
slow one. Printing the reference node showed why: the VDD/7 tap hung from a
2 MOhm string with 0.5 pF on vmid and on the tap, a time constant near 0.25 us,
and the reference followed it for about 2 us. The 2-fin switches across the
filter resistors added some tens of kOhm in series with the filter capacitor.

We cut the string to 200 kOhm (3.5 uA more), widened the switches to 16 fins
and lowered the start-up pull-up to 1 MOhm. The vtoi line then settles within
0.1 % in about 1.2 us after the fast ramp at tt, and the step at the release
of fast stays near 0.002 %.
