# DTC start DAC under mismatch

The model bench now draws the specification's 10 mV threshold offset on
every device of the DTC, 8 fixed seeds with the bias block nominal, and
judges the worst seed's spur at a = 1/64 after LMS (row
`fractional_spur_dtc_seeds`, -35 dBc at each corner). On the DAC of one
device a bit the row failed at -10.5 dBc at tt. The DAC is now built of
2-LSB unit cells with source resistors, and the row is met.

## Cause

Each binary bit was one device (Nsink0 to Nsink7, 1 to 128 fins at l = 84
nm) at 0.37 uA a fin, near weak inversion, where 10 mV moves the current by
23 to 40 % whatever the fins. The ramp sink and the `ib` diode were one
device each. Sign-sign LMS sets one gain, so a code-dependent error stays in
the residue that the DTC should cancel. In `signoff sim` of the model bench at
tt on f80e588 the seeds gave -33.1 to -10.5 dBc, with steps at code 64 of
-35.5 to +32.2 LSB and at code 128 of -91.2 to +88.1 LSB.

## The bench

A seed's run steps the code, with div low, through code 0, each of the lower
five bits alone and each multiple of 32, reading the reset level at the end
of each 1 ns hold, then releases the ramp at code 255, which passes every
lower code's level on its way down. The seed's 256 delays are its own levels
mapped through its own ramp, added to the nominal's measured delays less
the nominal's curve from the same method. Checks at tt on the old DAC:

- seed 2 measured directly, every code 0 to 160 from its own reset, gave
  the same spur through the model (-28.88 against -28.87 dBc), and departs
  from the method's curve by at most 0.48 ps once a line is taken out;
- the method departs from the nominal's codes measured one by one by 0.29
  ps once a line is taken out (printed as `dtc_seeds_method_ps`).

Operating points of each code were tried first and stopped on the bias block
at tt for two seeds of eight; the run's single operating point from the reset
state did not.

## Attempts

A study on the tt, ss and ff plants of the check run of 41396ef, with random
unit errors added to the nominal delays, gave the spur's worst of 16 draws
against the error of a 1-LSB unit: -44.0 dBc at 8 % and -41.5 at 11 % at
tt, -37.5 at 8 % at ss, and -39.5 at 11.4 % at ff. At ff the codes in use
run to about 163 and cross the carry at 128.

1. Binary bits of 4-LSB units, each with 270 kOhm / fins of source
   resistance (0.15 V at 0.55 uA a fin), lvt, nine-fin ib diode units, a
   24-LSB ramp sink and Rstart at 1.4 kOhm, with 2 pF on the gate line. A
   unit moves 4.7 to 5.8 % per 10 mV over the corner ends (5.8 % at ss -40
   C), where the single devices moved 23 to 40 %. The dtc deck held every
   row at all six ends. Through the seed method on the plants of the check
   run of 41396ef the worst seed gave -45.6, -43.2 and -37.2 dBc at tt, ss
   and ff: ff kept 2.2 dB, as bit 7 against the seven below steps up to 4.5
   LSB at code 128. slvt units had stopped the dtc deck's operating point
   at 12 of 256 codes at ss -40 C and 7 at ff -40 C.
2. The upper three bits as seven thermometer segments of 32 LSB, driven by
   a 3-to-7 decoder of 48 devices, with 2-LSB units: -45.2, -42.6 and -50.6
   dBc. With the decoder the dtc deck's transient operating point failed at
   12 to 13 of 52 sampled codes at tt -40 C and 4 to 7 at ss -40 C, with
   lvt or slvt units, and the deck's runs at -40 C were stopped with 20 to
   48 failed codes each. The 100 GOhm shunt below cleared the tt sample for
   this build too, but it was found after attempt 3 had been chosen, and the
   thermometer build was not run further.
3. Binary bits of 2-LSB units, the units of attempt 1 at half their fins:
   -46.2, -40.2 and -45.4 dBc by the same method. Built.

## The fix

- `dtc_unit`: one nmos_lvt of 2 fins at l = 84 nm over 135 kOhm (270 kOhm
  at one fin). Bit 0 is one 1-fin unit, bit b is 2^(b-1) units.
- `ib` takes nine units as diodes with 2 pF on the line. The ramp sink is
  twelve units, 24 LSB, so the span is 255 Cramp Rstart / 24 with Rstart at
  1.4 kOhm.
- Cascodes, switches, ramp and threshold are as before.
- 192 transistors where there were 53.

With the DAC of units, one code of 52 sampled at tt -40 C lost its transient
operating point in the dtc deck at 1 TOhm of rshunt. The deck and its wl2
copy now run at 100 GOhm (7 pA at most), where the sample lost none.

## Figures before the check run

`signoff sim` of the model bench on the blocks of the fix, with every corner's
own plant: the worst seed gives -43.77 dBc at tt (seed 7), -36.89 at ss (seed
5) and -42.55 at ff (seed 3), and LMS ends between 72.9 and 165.8 codes a
period, the nominal's 71.8 to 159.2 give or take 4 %. The margin at ss is 1.9
dB. Seed 5 carries a step of 2.65 LSB at code 64 (1.65 LSB of DNL, bit 6's 32 units
against the 31.5 below), inside the 0 to 75 codes that ss uses, and the same seed's
2.57 LSB gives -43.95 dBc at tt. The thermometer build of attempt 2 is the
way to more margin, with its decoder's operating points run at every end.

The dtc deck at all six ends, no failed code: span 308.2 / 309.1, 439.8 /
441.7 and 200.8 / 201.1 ps at tt, ss and ff (-40 / 125 C), INL bow at most
0.21 ps, settling 0.4, 0.7 and 0.3 ns at worst, t0 at most 447.7 ps (ss
-40 C). The DTC's jitter an edge in the model bench fell from 3.64, 5.32 and
2.40 ps to 1.73, 2.99 and 1.08 ps at tt, ss and ff, since the degenerated
units carry less channel noise into the ramp.

## Check run

The check run of 2db47e2 (`.ci/run` on a clean clone with an empty HOME)
gave the same figures: `fractional_spur_dtc_seeds` -43.77, -36.89 and -42.55
dBc at tt, ss and ff, every dtc, bias_seeds, wl2 and loop row as before, and
`SIGNOFF OPEN` on the two rows out of reach. It took 71.2 minutes and 526
core-minutes where the run of 41396ef took 52.8 and 378 (`ci-time.md`).
