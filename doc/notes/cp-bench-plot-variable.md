# Pump bench voided by a lost vector

The first run of the 6-bit pump bench printed all 64 codes and every matching
figure, yet signoff gave no value: ngspice had reported "no such variable" for
the mid-supply level at the power measurement. The level was a vector of the
first operating point's plot, and the 128 later analyses had moved the current
plot away from it. The bench now keeps it in a shell variable, as it already did
for the supply and the window ends, and the run completes without an error.
