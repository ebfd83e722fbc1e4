# Loop filter: operating point lost at -40 C with the hold off

The hold deck stopped at its first operating point at tt and ss when run at
-40 C. Gmin stepping, source stepping and the transient start all failed on the
bias block's nodes, although the bias and the filter each converged alone.

The cause was in the filter. With vhold low, the offset string was cut at both
ends by its switches, and the buffer's tail node sat between an off current
source and an off input pair. These nodes had only leakage to define them, and
at -40 C that is a few femtoamperes, so the matrix was close to singular.

We now hang the string from its PMOS switch straight to vss, so it rests at vss
when the hold is off. A small PMOS pulls the tail to vdd while the hold is off,
which reverse biases the input pair and keeps it free of static current. The
deck then converges at tt, ss and ff at both -40 C and 125 C. The string's
remaining switch is eight fins, about 0.3 % of the string, and the measured
offset steps stay between 44 and 53 mV.
