# Noise method

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure here is an estimate: a simulated sensitivity
times a device noise from `.noise` at the right operating point. The noise
bench (`benches/noise.py`) makes these runs at one corner's lock point, up to
two ngspice runs at once, one thread each, each in its own folder. The
model (`model/noise.py`) turns each source into a phase-noise profile, shapes
it by the loop and integrates it from 10 kHz to 100 MHz at 7.98 GHz. The
reference is ideal in `rj_ps`.

The lock point (range, band, vctrl, I_cp code, DTC code) is the caller's. Run
alone, the bench picks the range and band nearest 7.98 GHz at VDD/2, as the
search does, then the vctrl where that band runs at 7.98 GHz (or the window's
nearer end, with `lock_reached = 0`), and the I_cp code that puts the
bandwidth of the netlist's filter nearest 4 MHz at the measured K_vco.

Every `.noise` run uses the sparse solver (KLU breaks `.noise`), asks for the
per-device contributions and writes them as an ASCII table that the bench
reads back. A device that the netlist holds and the table lacks, a value that
is not a number, a log without its completion line or with an error stops the
bench.

## Flicker and excess channel noise

The ASAP7 model cards carry no noise parameters, so BSIM-CMG's default flicker
parameters stand in every flicker figure below (the ring's flicker corner, the
pump's and the DTC's slow noise, the sampler's flicker corner). The flicker
share of each device is read from its own `_1overf` contribution and taken as
1/f.

The same holds for channel noise: the cards leave NTNOI at 1, so BSIM-CMG runs
its charge-based thermal noise with no short-channel excess. The bench
therefore runs every device-noise deck a second time with `+ntnoi = 2` added
after each `.model` line of a copy of the corner's card (the kit's own files
are not touched; a 4-fin nmos_lvt read 1.41 times the noise current of the
kit's card in a one-device check). The kicks and the frequency sensitivities
do not depend on noise parameters and are reused. The model bench reports
`rj_excess_ps` beside `rj_ps` and holds it to the same 5 ps (row
`random_jitter_excess`).

## Sources

| source | kind | how it is measured |
|---|---|---|
| ring devices | VCO side | impulse sensitivity from 24 kicks of 2 fC in one transient, against an unkicked run; `.noise` at 24 frozen points of one cycle |
| bias, vtoi, headers | VCO side | `.noise` of the current into the ring's supply, times df/dI from two transients (+-40 uA injected into the supply) |
| filter (R1) | VCO side | `.noise` of vctrl with the pump open and the hold buffer idle, times K_vco from two transients (vctrl -+10 mV) |
| pump | input side | `.noise` of the output current with UP and DN on at the operating code, gated by the on-time at lock |
| DTC | input side | ramp current and start level `.noise`, threshold inverter `.noise`, with the ramp's slope and length from one transient |
| sampler | reported | input-referred density while it integrates; it feeds LMS, not the output phase |

### Ring

The kicks are triangles 2 ps wide holding 2 fC, 1 to 2 % of a node's swing
charge. They are placed every 6.618 cycles, so their phases fill the cycle
without knowing the period exactly, and they alternate in sign, so the phase
they leave does not pile up. The phase step of a kick is the mean edge shift
after it (from the third edge on) less the mean before it, against the
unkicked run. We kick `osc`, both inner nodes and the ring's supply, one
transient each.

For device noise, the three ring nodes and the supply are held by sources at
their values at 24 points of one cycle of the unkicked run. The `.noise`
output is the sum over the held nodes of h(node, t) times the current into
that node's source, so a device between two held nodes is weighted by the
difference of their sensitivities. White noise is read at 8 GHz, flicker at
1 MHz. The white part is averaged in power over the cycle; each device's
flicker is averaged in amplitude with its sign, because one slow process is
modulated over the cycle, and the devices then add in power. The sign is the
sign of h(drain) - h(source). For a device whose drain or source is not a held
node (the band switches) the magnitude is averaged instead, which bounds it.

While a stage's PMOS conducts, its drain and the supply have nearly the same
sensitivity, so its weight is a small difference of two measured values, and
the supply's kicks must be accurate. Their mean must equal 2 pi df/dI from the
injection runs: the bench prints the ratio (`ring_isf_dfdi_ratio`) as a check
of both. With kicks of one sign it read 0.984 on the first build and L(1 MHz)
came out 1.9 dB higher than with alternating kicks, which read 1.000.

`ring_l1mhz_dbc` is L(1 MHz) at the frequency the ring runs at, and
`ring_l1mhz_8ghz_dbc` is scaled to 8 GHz by 20 log(8 GHz / f). The figure of
merit `ring_fom_db` is -L(1 MHz) + 20 log(f / 1 MHz) - 10 log(P / 1 mW) with P
on the whole supply, VDD times the headers' current. An inverter ring with
long-channel noise cannot do much better than about 165 dB, so a higher figure
points at missing noise rather than at a good ring.

### Tuning path

The ring's supply and nodes are held at their cycle means, and the current
into the supply source is the output. Device contributions are grouped by
instance: bias, vtoi, and headers (every ring device outside the three stages,
the range switches included). The stages' own noise at this frozen point is
left out, since the kicks account for it. Each group's frequency noise is
df/dI times its current noise, and R1's is K_vco times its voltage at vctrl.
The project figure is their root sum square at 1 MHz in Hz/rtHz.

### Pump and filter

With UP and DN both on and vctrl held at the lock voltage, the output current
noise is read by device. At lock the pump drives the filter only for the
on-time t_on (the PFD reset pulse, 20 ps unless the caller gives the measured
one), so its white part is weighted by d = t_on f_ref and its flicker by d^2.
It is referred to the PFD input by 2 pi / I_cp. The pump's current at every
code is read from the same deck, UP alone and DN alone.

The filter's noise at vctrl is read with a 1 TOhm noiseless resistor setting
the DC level, open otherwise, because the pump is a current source.

### DTC

The edge moves by the ramp current's noise integrated over the ramp (a sinc
window of the ramp's length over the current), by the start level's noise over
the slope, and by the threshold inverter's input-referred noise over the
slope. The bias moves both the ramp current and the start level, so its two
shares are added in amplitude. The jitter an edge is the root of the integral
of these spectra. Sampled once a reference cycle, the spectra fold, and the
sum of their aliases is the DTC's timing noise at the PFD input.

### Sampler

With the clock high, the data input at the threshold and both latch outputs
held at the same level, the difference of the two output currents is the
output, so the bench reads the input-referred density of the integrating
pair. Its integration time is not measured, so the density is integrated up
to 10 GHz (the noise bandwidth of a 50 ps integration) and divided by divd's
slope at VDD/2 from the DTC's transient (`sampler_jitter_ps`). The sampled
model draws the sampler's noise from this figure.

## Run time

Inside the model bench, with the lock point given and two runs at once, the
kit's noise runs and their rerun with NTNOI = 2 took 372 s of core time at tt,
404 s at ss and 534 s at ff, and about 4 minutes of wall time, beside the
pump's decks (the runs in the note on the model bench's run time). The ring's
five kicked transients are most of it.

## Not measured

- The divider's jitter.
- restore and the output buffer.
- The headers' noise around the carrier's harmonics: the tuning path takes it
  at baseband only. The supply's sensitivity varies little over the cycle
  (its variance over its squared mean is 0.014, 0.003 and 0.023 in the tt, ss
  and ff runs of the note on noise at the corners), so this adds at most that
  share to the headers' white part.
- The PFD and its reference buffer: neither has a noise source in `rj_ps`.
  The model bench prints this list beside its figures.
- The reference: ideal in `rj_ps` by definition.
