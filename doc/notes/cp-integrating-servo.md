# Charge pump servo made integrating

The first 6-bit pump fed the servo's output current into a PMOS diode on the
source gate line. The diode's 1/gm, about 3 kOhm, made the servo proportional,
so the gate line moved only 31 mV across the window and the replica drifted off
vctrl near the ends. The cascode gates came from a resistor divider that tracked
neither the devices nor the corner, and the reference diode of the sinks ran at
its own gate voltage while every sink ran at about 0.1 V. The cp deck gave 10.8 %
(tt), 10.1 % (ss) and 6.1 % (ff) of UP/DN mismatch over the window at code 32,
against 5 %.

## Fix

- The diode and its reference current are gone. The servo amplifier drives the
  source gate line, and a 200 fF Miller capacitor from that line to the replica,
  with 20 kOhm in series, makes it the dominant pole. The series resistor moves
  the Miller zero into the left half plane. With 5 kOhm the loop rang at ss for
  90 ns after a 10 mV step, and with 20 kOhm it settles within 10 ns at ss and
  8 ns at tt, without overshoot.
- Each cascode gate comes from a copy of its cascode at the same current per
  fin, stacked on a device in triode (84 nm NMOS, 63 nm PMOS). The sinks and
  sources then keep 0.09 to 0.13 V at every corner. A 168 nm triode device left
  the PMOS sources 0.19 V at tt and 0.22 V at ss, and the top of the window lost
  its headroom.
- The sinks' reference diode is a whole sink unit under its own cascode, so
  every sink copies ib at its own drain level. I_cp at code 32 rose from
  56 uA (the plain diode with the new cascode bias) to 73 uA at tt, before the
  reference was widened to 2 uA a code, and I_cp's
  departure from the VDD/R law fell from -7.7 % and +6.5 % at ss and ff to
  about -2 % and +4 %.

The cp deck now prints the servo's settling after a 10 mV step of vctrl
(`servo_settle_ns`, to within 0.5 mV) and its overshoot.
