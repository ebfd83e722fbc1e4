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

Moving the fixed header's unit diode into the bias put a 40 pF filter capacitor
on a 50 uA diode, and at ss 125 C the vtoi line then took 2.01 us after the
10 ps ramp: the line slews about 0.3 V from vdd with 35 uA and then settles on
the diode's gm. We halved the slew by taking the capacitor to 24 pF and the
resistor to 10.4 MOhm, which keeps the 250 us time constant. The bias deck now
gives 0.78 us at tt, 1.30 us at ss and 0.47 us at ff, with steps at the release
of 0.030, 0.015 and 0.051 %.
