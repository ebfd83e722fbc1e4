# Servo amplifier out of range at the window ends

With the pump's servo made integrating (its output is the source gate line
itself), the first runs on the old amplifier still missed vctrl at the top of the
window. That amplifier was two five-transistor pairs whose outputs were the
drains of the input devices. Its output could not fall below the NMOS pair's tail,
about vctrl less one slvt gate voltage, which is about 0.28 V at vctrl = 0.5 V,
while the sources there need the gate line at 0.28 V or below. The replica then
sat 2.4 mV above vctrl at tt and the mismatch at VDD - 0.2 V was 5.5 %.

At ss the lower end failed the other way. The NMOS mirror diodes took 0.32 to
0.34 V at 125 C, which left the PMOS pair 60 to 80 mV across it at vctrl =
0.2 V, so its gain collapsed and the replica sat 8 mV below vctrl (UP/DN -2.0 %).
Longer mirrors (8x minimum length) made this worse, with 22 mV of error.

## Fix

- The amplifier is now a symmetric rail-to-rail OTA. Each pair's inverting half
  crosses over to the other pair's diode, and only one PMOS and one NMOS output
  device sit on the output, so it swings to within about 0.1 V of either rail
  whatever the input level.
- The mirror and output devices are slvt, so the diodes leave the pairs their
  headroom at ss.
- A `drive` parameter scales the two output devices. The servo uses 1, and the
  dump follower uses 8 (40 uA standing, up to 80 uA out with both pairs on).

The replica then stays within 1 to 3 mV of vctrl over 0.2 V to VDD - 0.2 V at tt,
ss and ff (development runs of the cp deck's sweep on this machine).
