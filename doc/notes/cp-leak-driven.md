# Pump leakage with cp_en low and a pulse asserted

cp_en turns the pump off by holding the source and sink gates at the rails. The
steering switches still follow UP and DN, so while UP is asserted with cp_en low
the off sources' leakage flows into vctrl. The cp deck prints it at 125 C as
`leak_driven_hot_na`: 89.6 nA at tt, the figure that the first build gave as its
off-state leakage. With UP and DN idle (the row `cp_leak_hot`), and with the
pump enabled and idle, the switches to vctrl are off with only the follower's
offset across them, and the leakage is below 0.1 nA.

The driven case is not fixed. It flows only while the pump is disabled and the
PFD still pulses; we have not checked whether the hold buffer owns vctrl in every
such state of the sequencer. Cutting it would need the cascode gates of the
disabled units switched to the rail, which stacks two off devices.
