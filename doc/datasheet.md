# eucspread-dtcpll datasheet

eucspread-dtcpll is the transmit clock of a 16 Gb/s half-rate serial-link
PHY. It multiplies a 312.5 MHz reference to 8.000 GHz with a 0.5 %
down-spread triangle at 31.25 kHz (7.960 GHz at its bottom). A charge-pump
fractional-N loop divides a three-stage ring by 25 and 26 under a first-order
delta-sigma modulator. A constant-slope DTC delays each divider edge by the
modulator's residue, so the phase detector sees almost none of the
quantization error, and sign-sign LMS sets the DTC's gain in the background.
The loop bandwidth is 4 MHz at typical.

This is a pre-layout design on the ASAP7 predictive models. Nothing is
drawn, so every circuit figure is from transistors on the schematic, with
junction areas and 0.15 fF on every local net. Resistors and capacitors are
ideal with a 20 % spread over the corners. Figures marked model come from the
sampled and linear loop model, whose parameters the model bench measures on
the block netlists at the same corner in the same run. Random jitter and phase
noise are estimates from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in a
transient.

```
REF ─► pfd (ref buffer, tri-state PFD) ─UP/DN─► cp ──► lf ──vctrl──► vtoi ─┬─ fixed ─► ring ─► restore ─┬─► obuf ─► CLKP/CLKN
 │          ▲                      (cascoded,   (R1 C1 ∥ C2,     (V to I)  └─ tune ──►  (2-bit range, │            (20 fF each)
 │          │                       6-bit I_cp)  hold buffer)                         4-bit bands)   └─► mmd ─► div ─► dtc ─► divd
 │          └────────────────────────────────────────────────────────────────────────────────────────────────────────────┤
 └─► sampler (6-bit REF trim, sense amplifier, latched sign) ◄───────────────────────────────────────────────────────────┘
bias (VDD/R reference, 1 kHz low-pass with fast) ─► ib_cp ib_vtoi ib_uga ib_dtc vmid
logic (REF domain): sequencer, modulator, dithered DTC code, LMS, trim servo, SSC, lock, APB registers
```

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 0.70 V +-5 % |
| junction temperature | -40 to 125 C |
| reference | 312.5 MHz |
| output | 8.000 GHz, down-spread 0.5 % at 31.25 kHz, or a fixed frequency set by the FREQUENCY register |
| output load | 20 fF on each of CLKP and CLKN |
| moduli | 25 and 26, N = 25 + a with a from 0.472 to 0.600 under SSC |

The corners are tt (TT, 0.70 V, 25 C), ss (SS, 0.665 V, 125 C, R and C
+20 %) and ff (FF, 0.735 V, -40 C, R and C -20 %). The oscillator's and the
DTC's rows are also read at both temperature ends of each corner, because an
ASAP7 inverter at SS is slower hot and at FF faster cold.

## Ports

The IP's pins are those that the loop bench's decks join between the blocks
and the logic. No top-level subcircuit is written yet.

| Port | Direction | Width | Description |
|---|---|---|---|
| `ref` | in | 1 | reference clock, 312.5 MHz, also the logic's clock |
| `rst_n` | in | 1 | asynchronous reset, active low, released on REF through two flops |
| `paddr pwdata pwrite psel penable` | in | 6, 32, 1, 1, 1 | APB write and read, no wait states |
| `prdata` | out | 32 | APB read data, zero while `psel` is low |
| `clkp clkn` | out | 1 each | true and complement output clocks, 20 fF each |
| `lock` | out | 1 | frequency and trim in lock |
| `lol` | out | 1 | loss of lock, held until cleared |
| `range_err` | out | 1 | DTC gain held within one code of full scale for 256 cycles, held until cleared |
| `search_err` | out | 1 | band search or calibration failed, held until cleared; the sequencer retries |
| `vdd vss` | supply | | 0.70 V |

Inside the IP the logic drives the analog blocks with `band[3:0] range[1:0]
icp[5:0] p[3:0] code[7:0] trim[5:0] cp_en vhold hold_hi hold_lo fast` and
reads `sign` and `div`. `doc/logic.md` gives their timing.

## Registers

Byte addresses on the APB port. A write outside a register's legal range is
clamped to the nearest legal value and sets `clamped` in STATUS.

| Address | Name | Bits | Reset | Legal range |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 ssc_enable, 1 bypass, 2 band and range override, 3 icp override, 4 gain override, 5 trim override, 8 restart (reads 0) | 0x001 | bits 0 to 8 |
| 0x04 | FREQUENCY | 23:0 a x 2^24 | 0x99999A (a = 0.6, 8.000 GHz) | 0 to 0xFFFFFF |
| 0x08 | DEPTH | 21:0 spread in LSB of the word | 2147484 (0.5 %) | 0 to 2147484, and with SSC on no more than FREQUENCY |
| 0x0C | RATE | 13:0 REF cycles a half period | 5000 (31.25 kHz) | 2500 to 8192 |
| 0x10 | MU | 2:0 n, LMS step 2^-n code | 4 | 2 to 6 |
| 0x14 | BAND | 3:0 band, 5:4 range (override value) | 0x18 | 6 bits |
| 0x18 | ICP | 5:0 pump code (override value) | 32 | 6 bits |
| 0x1C | GAIN | 13:0 DTC gain g, 8.6, the LMS start and override value | 7168 (112 codes) | 14 bits |
| 0x20 | TRIM | 5:0 sampler trim (override value) | 32 | 6 bits |
| 0x24 | STATUS | 0 lock, 1 lol, 2 range_err, 3 search_err, 4 clamped (1 to 4 cleared by writing 1), 11:8 state, 15:12 retries | 0 | |
| 0x28 | LOOP | 13:0 g in use, 21:16 trim in use | | read only |
| 0x2C | COUNTS | 11:0 last count, 23:12 K_vco count difference | | read only |
| 0x30 | CHOSEN | 3:0 band, 5:4 range, 13:8 pump code in use | | read only |

The bypass bit skips band search and calibration and closes the loop with the
override registers' band, range and pump code.

## Start-up

After reset the sequencer holds `fast` high for 3.3 us while the bias
settles, then searches the band at modulus 26 with vctrl held at vmid,
counting `div` over 512 REF cycles. It counts at the two hold taps (vmid
+-VDD/14) for 1792 cycles each to measure K_vco and sets the pump code from
its table, so the loop gain stays within 5 % of the design. It then closes the
loop, waits for frequency lock, runs LMS and the trim servo until the gain
settles, and asserts `lock`. SSC starts once locked. LMS and the trim servo
keep running after lock, under SSC too.

## Output clock

CLKP and CLKN come from an inverter chain whose true and complement paths
have equal depth, each into 20 fF. An always-on duty-cycle corrector averages
the two outputs and feeds their difference back to the buffer's input bias.
It is part of the design and is never trimmed, and the duty rows are measured
with it running, over 32 mismatch seeds at both ends of the tuning window.

## Results

These tables are generated by `benches/datasheet.py` from a run's folder
(`make sheet RUN=FOLDER`). Kind is binding, stretch or reported for the
specification's rows, block for the project's own budgets of each block, and
goal for a sum of rows. A pair of figures gives -40 C / 125 C. A corner left
blank is one at which the row is not defined, and "not run" marks a figure
that the run did not make. The committed tables come from the check run of
commit d168b26 (`.ci/run` on a clean clone with an empty HOME, 22 December
2026), which ended SIGNOFF OPEN with only pending rows failing.

<!-- generated results -->
Generated by `benches/datasheet.py` from the check run of commit b85eee8 (.ci/run on a clean clone, empty HOME), 22 December 2026, verdict OPEN.

| Row | Kind | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| `model_agreement`: model against transistors on the loop's response to a phase step | binding | <= 20 | 7.18 | 8.13 | 7.18 | % | settling run against the model | met |
| `loop_lock`: the closed loop on transistors, with the logic that acts, reaches and holds lock in ngspice (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors with behavioural ring and divider, RTL in d_cosim, schematic | met |
| `loop_count`: the transistor loop divides by the moduli that the modulator asked for in every reference cycle (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors, every block, RTL in d_cosim, schematic | met |
| `loop_correction`: the transistor loop corrects a phase error in the right direction (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors, every block, RTL in d_cosim, schematic | met |
| `random_jitter`: integrated 10 kHz to 100 MHz at 7.98 GHz after LMS | binding | <= 5 | 1.08 | 1.325 | 0.8581 | ps rms | model, from .noise and impulse sensitivity | met |
| `fractional_spur`: largest spur with SSC off at fractional input 1/64, after LMS | binding | <= -35 | -51.04 | -48.21 | -51.69 | dBc | model, parameters from the block benches at the corner | met |
| `phase_margin`: loop phase margin | binding | >= 55 | 67.61 | 66.3 | 64.62 | deg | model, parameters from the block benches at the corner | met |
| `lock_time`: cold start to lock, band search and LMS included | binding | <= 40 | 34.8 | 36.44 | 36.44 | us | model around the RTL in Icarus | met |
| `duty_low`: least output duty cycle at 7.96 GHz over the mismatch seeds, no trim | binding | >= 47 | 48.83 | 48.36 | 48.94 | % | transistors, duty bench (32 mismatch seeds), schematic | met |
| `duty_high`: greatest output duty cycle at 7.96 GHz over the mismatch seeds, no trim | binding | <= 53 | 52.04 | 51.35 | 52.27 | % | transistors, duty bench (32 mismatch seeds), schematic | met |
| `osc_low_edge`: lowest frequency that the bands reach, over the tuning window | binding | <= 7 | 4.221 / 4.177 | 2.799 / 2.789 | 6.494 / 6.317 | GHz | transistors, vco deck, schematic | met |
| `osc_high_edge`: highest frequency that the bands reach, over the tuning window | binding | >= 8 | 13.64 / 11.95 | 9.792 / 8.657 | 18.67 / 16.15 | GHz | transistors, vco deck, schematic | met |
| `band_overlap`: least overlap of adjacent bands, as a share of a band's span | binding | >= 30 | 51.28 / 48.04 | 42.7 / 38.96 | 59.54 / 56.95 | % | transistors, vco deck, schematic | met |
| `power`: analog blocks as transistors in the closed loop with SSC on | binding | <= 32 | 3.3 |  |  | mW | transistors, every block, RTL in d_cosim, schematic | met |
| `loop_bandwidth`: closed-loop -3 dB bandwidth of the phase transfer, 4 MHz +-10 % | binding | 3.6 to 4.4 | 4.18 |  |  | MHz | model, parameters from the block benches at the corner | met |
| `dtc_range`: delay span of the 8-bit DTC from code 0 to code 255 | binding | >= 160 | 308.5 / 310.3 | 440.2 / 443.5 | 201.1 / 202.2 | ps | transistors, dtc deck, schematic | met |
| `bias_start`: the bias leaves its zero-current state on every supply ramp (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors, bias deck, schematic | met |
| `divider_count`: wrong cycle lengths of the divider over moduli 25 and 26 and from the ring's fastest band | binding | <= 0 | 0 | 0 | 0 |  | transistors, div deck, schematic | met |
| `logic_failures`: failing cases of the self-checking bench that closes the loops around the model | binding | <= 0 | 0 |  |  |  | RTL in Icarus around the sampled model | met |
| `logic_cases`: cases that the logic bench ran: reset, registers, band search, loop close, LMS, SSC, loss of lock, DTC range too short | binding | >= 8 | 35 |  |  |  | RTL in Icarus around the sampled model | met |
| `logic_reset_unknown`: outputs still unknown after reset in Icarus | binding | <= 0 | 0 |  |  |  | RTL in Icarus around the sampled model | met |
| `dtc_range_flag`: the case whose DTC range is too short for LMS to converge raises its flag (1 = raised) | binding | >= 1 | 1 |  |  |  | RTL in Icarus around the sampled model | met |
| `flow_violations`: violations left after routing the logic in the kit's stock OpenROAD flow | binding | <= 0 | 0 |  |  |  | routed logic, OpenROAD flow | met |
| `flow_setup_slow`: worst setup slack at the slow corner with a 5 % derate | binding | >= 0 | 0.1075 |  |  | ns | routed logic, OpenROAD flow | met |
| `flow_hold_slow`: worst hold slack at the slow corner with a 5 % derate | binding | >= 0 | 0.0344 |  |  | ns | routed logic, OpenROAD flow | met |
| `flow_setup_fast`: worst setup slack at the fast corner with a 5 % derate | binding | >= 0 | 0.6428 |  |  | ns | routed logic, OpenROAD flow | met |
| `flow_hold_fast`: worst hold slack at the fast corner with a 5 % derate | binding | >= 0 | 0.02 |  |  | ns | routed logic, OpenROAD flow | met |
| `flow_derate`: the on-chip derate that the flow's timing applied | binding | >= 5 | 5 |  |  | % | routed logic, OpenROAD flow | met |
| `flow_period`: the reference clock period that the flow timed (312.5 MHz) | binding | <= 3.2 | 3.2 |  |  | ns | routed logic, OpenROAD flow | met |
| `random_jitter_stretch`: integrated random jitter of 4 ps rms | stretch | <= 4 | 1.08 | 1.325 | 0.8581 | ps rms | model, from .noise and impulse sensitivity | met |
| `osc_high_edge_wires_doubled`: 8.0 GHz still covered with every wire load doubled | stretch | >= 8 |  | 8.64 |  | GHz | transistors, wl2 bench (wire loads doubled), schematic | met |
| `logic_power`: the routed logic's power at 312.5 MHz with SSC on, from the flow | reported | <= 32 | 1.139 |  |  | mW | routed logic, OpenROAD flow | met |
| `dtc_gain_error_before_lms`: DTC gain error at LMS start (magnitude) | reported | <= 100 | 6.281 | 52.59 | 30.99 | % | model, parameters from the block benches at the corner | met |
| `dtc_gain_error_after_lms`: DTC gain error after LMS (magnitude) | reported | <= 2 | 0.503 | 0.3968 | 0.248 | % | model, parameters from the block benches at the corner | met |
| `osc_low_edge_wires_doubled`: lowest band edge with every wire load doubled | reported | <= 7 | 4.22 | 2.798 | 6.492 | GHz | transistors, wl2 bench (wire loads doubled), schematic | met |
| `band_overlap_wires_doubled`: least band overlap with every wire load doubled | reported | >= 30 | 48.2 | 39.16 | 57.1 | % | transistors, wl2 bench (wire loads doubled), schematic | met |
| `dtc_range_wires_doubled`: DTC span with every wire load doubled | reported | >= 160 | 310.7 | 442.7 | 202.6 | ps | transistors, wl2 bench (wire loads doubled), schematic | met |
| `first_stage_fmax`: highest input frequency that the TSPC first stage divides right | reported | >= 8.8 | 20 | 20 | 20 | GHz | transistors, div deck, schematic | met |
| `first_stage_fmax_wires_doubled`: the same with every wire load doubled | reported | >= 8.8 | 20 | 20 | 20 | GHz | transistors, wl2 bench (wire loads doubled), schematic | met |
| `total_power_mw`: spec.power + spec.logic_power | goal | <= 32 | 4.439 |  |  |  | sum of the rows | met |
<!-- end of results -->

Every row of the specification is met at every corner. Two of the
project's own block budgets are missed at ss and stand as out of reach after
three recorded attempts each: the PFD reset pulse and the span of all 64
band settings (see Not met).

### Block budgets

<!-- generated blocks -->
Generated by `benches/datasheet.py` from the check run of commit b85eee8 (.ci/run on a clean clone, empty HOME), 22 December 2026, verdict OPEN.

| Row | Kind | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| `pfd_reset_pulse`: PFD reset pulse at zero phase error | block | 15 to 20 | 19.67 | 25.31 | 15.27 | ps | transistors, pfd deck, schematic | missed at ss; pending: 25.3 ps at ss against 15 to 20 (19.7 tt, 15.3 ff): the two logic stages and the output pairs take about 13 ps of the loop at tt by themselves, and a starved stage that follows a current is 20 ps or more on reset_b's load; out of reach: the window's 1.33 end ratio is narrower than the kit's 1.77 between ss and ff, and the logic alone is about 17.7 ps at ss (doc/notes/pfd-reset-out-of-reach.md); three attempts in doc/notes/pfd-reset-bias-ratio.md, pfd-reset-copied-current.md and pfd-reset-output-delay.md, named in the row's out_of_reach |
| `div_clk_isolation`: spread of restore's clk delay over the divider's mixed moduli: the divider's state must not move the output edges | block | <= 0.1 | 0.036 | 0.059 | 0.048 | ps | transistors, div deck, schematic | met |
| `cp_mismatch_vmid`: charge pump UP/DN mismatch at vmid, worst code | block | <= 3 | 0.01688 | 0.05671 | 0.005218 | % | transistors, cp deck, schematic | met |
| `cp_mismatch_window`: charge pump UP/DN mismatch over the tuning window, worst code | block | <= 5 | 0.1968 | 0.7552 | 0.09922 | % | transistors, cp deck, schematic | met |
| `cp_mismatch_seeds`: worst UP/DN mismatch over 8 fixed mismatch seeds at code 32 and vmid | reported | <= 5 | 8.947 | 6.433 | 10.51 | % | transistors, cp deck, schematic | missed everywhere; pending: reported: worst of 8 seeds 8.95 % tt, 6.43 % ss, 10.51 % ff at code 32 against 5 (5.97, 3.19, 7.94 with the proportional servo): the replica carries its own devices' offsets into the pump, not yet separated from the servo amplifier's; no attempt recorded yet |
| `cp_static_offset`: net charge a cycle at zero phase error over I_cp, pump at code 32 driven by the PFD, vctrl at vmid | block | <= 0.6 | 0.4889 | 0.2412 | 0.5368 | ps | transistors, cp_pulse deck, schematic | met |
| `cp_leak_hot`: current into vctrl at vmid and 125 C with cp_en low and UP and DN idle | block | <= 2 | 0.003707 | 0.002211 | 0.007617 | nA | transistors, cp deck, schematic | met |
| `hold_settle`: vctrl and C1 held within 5 mV of the target from 0 V or VDD | block | <= 2 | 0.6346 | 1.163 | 0.3366 | us | transistors, hold deck, schematic | met |
| `hold_error`: held vctrl against vmid | block | <= 5 | 0.3732 | 0.5258 | 0.47 | mV | transistors, hold deck, schematic | met |
| `hold_step_hi`: held level with hold_hi, from the centre level (K_vco calibration) | block | 40 to 60 | 47.51 | 43.99 | 50.36 | mV | transistors, hold deck, schematic | met |
| `hold_step_lo`: held level with hold_lo, from the centre level (K_vco calibration) | block | -60 to -40 | -49.64 | -46.82 | -52.21 | mV | transistors, hold deck, schematic | met |
| `hold_drive`: hold buffer current into vctrl at 0 V and at VDD, the smaller | block | >= 100 | 174.1 | 110.8 | 258.2 | uA | transistors, hold deck, schematic | met |
| `kvco_flatness`: largest K_vco departure from its value at vmid over the window, in any band | block | <= 30 | 22.15 / 22.04 | 25.24 / 20.6 | 18 / 23.72 | % | transistors, vco deck, schematic | met |
| `band_span`: least band span over the tuning window, all 64 settings | block | >= 0.45 | 0.5369 / 0.4734 | 0.3413 / 0.3098 | 0.8344 / 0.7125 | GHz | transistors, vco deck, schematic | missed at ss -40 C, ss 125 C; pending: 0.310 GHz at ss 125 C and 0.341 at ss -40 C over all 64 settings against 0.45 (check run of 13ec6b4), met at tt and ff: the slowest settings (2.8 to 3.1 GHz at ss 125 C), which no search chooses, span 11 % of their frequency; every setting that reaches into 7.0 to 8.0 GHz spans at least 0.599 GHz (row band_span_lock, met). Out of reach without spending binding rows: a 1.5 x tuning header meets it (0.452 GHz) but raises K_vco 40 %, moves the tt bandwidth to 4.271 of 4.4 MHz, the ss lock to 38.08 of 40 us and the pump step to 4.8 % over N12's 4 %; the slowest setting is fixed by ff's 7.0 GHz edge. Three attempts in doc/notes/band-span-transconductance.md, band-span-tuning-share.md and band-span-base-header.md, named in the row's out_of_reach |
| `band_span_lock`: least band span over the tuning window, settings that reach into 7.0 to 8.0 GHz | block | >= 0.45 | 0.7647 / 0.6362 | 0.7094 / 0.5982 | 0.8344 / 0.7125 | GHz | transistors, vco deck, schematic | met |
| `dtc_settle`: full-scale code step settled to 0.5 LSB of delay | block | <= 0.8 | 0.4 / 0.5 | 0.6 / 0.7 | 0.4 / 0.6 | ns | transistors, dtc deck, schematic | met |
| `dtc_inl_bow`: DTC INL bow, the middle height of the fitted parabola | block | <= 0.7 | 0.2273 / 0.0676 | 0.425 / 0.3994 | 0.002746 / 0.07813 | ps | transistors, dtc deck, schematic | met |
| `dtc_t0_ib`: t0's change for ib -10 % and +10 %, the worse side, per % | reported | <= 0.12 | 6.83 / 5.833 | 10.08 / 8.456 | 4.36 / 3.802 | ps/% | transistors, dtc deck, schematic | missed everywhere; pending: reported: 3.80 ps/% at ff 125 C to 10.08 at ss -40 C against 0.12 (dtc deck on the bias block's ib_dtc, signoff sim of 07e0d24 and 1de02c7): the start window hangs from vdd and the trip point is a fraction of vdd, so t0 follows ib and VDD (review-n5-dtc-t0) |
| `dtc_t0_vdd`: t0's change for the DTC's supply -10 mV and +10 mV, the worse side, per mV | reported | <= 0.12 | 0.5968 / 0.6303 | 0.8846 / 0.9709 | 0.3824 / 0.4103 | ps/mV | transistors, dtc deck, schematic | missed everywhere; pending: reported: 0.38 ps/mV at ff -40 C to 0.97 at ss 125 C against 0.12 (same runs), as stretch-dtc_t0_ib |
| `sampler_early`: sign for divd 2 ps early (0 = early) | block | <= 0 | 0 | 0 | 0 |  | transistors, sampler deck, schematic | met |
| `sampler_late`: sign for divd 2 ps late (1 = late) | block | >= 1 | 1 | 1 | 1 |  | transistors, sampler deck, schematic | met |
| `sampler_resolve`: REF edge to a valid latched sign, worst | block | <= 1 | 0.2229 | 0.2462 | 0.1871 | ns | transistors, sampler deck, schematic | met |
| `sampler_trim_range`: REF trim range from code 0 to code 63 (+-32 ps) | block | >= 64 | 83.79 | 75.82 | 82.58 | ps | transistors, sampler deck, schematic | met |
| `bias_settle_fast`: filtered bias outputs within 0.1 % of their final value after a supply ramp, fast held high | block | <= 2 | 0.8546 | 1.301 | 0.5079 | us | transistors, bias deck, schematic | met |
| `bias_release_step`: largest move of a filtered bias output in the 2 us after fast falls | block | <= 0.1 | 0.02714 | 0.0158 | 0.04635 | % | transistors, bias deck, schematic | met |
| `bias_line_shift`: fixed header's gate line with fast low less with fast high, the ring's headers on it | block | <= 5 | 1.326 | 2.946 | 0.5573 | mV | transistors, bias deck, schematic | met |
| `kvco_lock`: K_vco at vmid of the setting nearest 7.98 GHz, the one the search locks in, at both temperature ends | reported | <= 100 | 3.267 / 2.659 | 3.289 / 2.597 | 3.074 / 2.681 | GHz/V | transistors, vco deck, schematic | met |
| `bias_seeds_high_edge`: least frequency of range 3, band 0 at vctrl VDD - 0.2 V, on the nominal bias and its two seeds of highest fixed header line | block | >= 8 | 6.195 / 7.889 | 4.083 / 5.639 | 9.271 / 10.98 | GHz | transistors, bias_seeds deck, schematic | missed at tt -40 C, tt 125 C, ss -40 C, ss 125 C; pending: 4.08 GHz at ss -40 C, 5.64 at ss 125 C, 6.19 at tt -40 C and 7.89 at tt 125 C against 8.0, met at ff (9.27 and 10.98), range 3 band 0 at VDD - 0.2 V on seed 22, whose line sits 0.118 V above the nominal's at tt -40 C; the nominal bias gives 9.78, 8.65, 13.63 and 11.94 (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): the bias block's single-device mirrors and current difference move the fixed header line by 47.6 to 51.3 mV sigma (spread 212 to 219 mV over the 32 seeds) and ib_dtc by 30.6 to 44.5 %; a mend is drafted and measured but not landed, since the dtc deck loses its operating point with it at ff -40 C (attempt 1, doc/notes/bias-line-mismatch.md) |
| `bias_seeds_low_edge`: greatest frequency of range 0, band 15 at vctrl 0.2 V, on the nominal bias and its two seeds of lowest fixed header line | block | <= 7 | 7.119 / 5.891 | 4.678 / 3.918 | 10.82 / 8.84 | GHz | transistors, bias_seeds deck, schematic | missed at tt -40 C, ff -40 C, ff 125 C; pending: 10.82 GHz at ff -40 C, 8.84 at ff 125 C and 7.12 at tt -40 C against 7.0, met at tt 125 C (5.89) and ss (4.68 and 3.92), range 0 band 15 at 0.2 V on seed 12, the lowest line; the nominal bias gives 6.49, 6.31 and 4.22 (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): as bias_seeds_high_edge |
| `bias_seeds_dtc_span`: least DTC span, code 255's delay less code 0's, on the nominal bias and its two seeds each of most and least ib_dtc | block | >= 160 | 250.7 / 0 | 351.7 / 0 | 0 / 0 | ps | transistors, bias_seeds deck, schematic | missed at tt 125 C, ss 125 C, ff -40 C, ff 125 C; pending: 0 ps at tt 125 C, ss 125 C and ff at both ends against 160: with 1.8 to 2.4 times the nominal's ib_dtc (15 to 33 uA, seeds 1 and 12) divd stays high at code 0 through div's reset, so it gives no edge in its own cycle; met at tt -40 C (250.7 ps) and ss -40 C (351.7) (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): as bias_seeds_high_edge |
| `bias_seeds_dtc_t0`: greatest code-0 delay on the same seeds: a code launched on REF's fall and settled in 0.8 ns leaves t0 plus one VCO period of codes (125.6 ps at 7.96 GHz) within 0.8 ns | block | <= 674 | 1586 / 3200 | 2402 / 3200 | 3200 / 3200 | ps | transistors, bias_seeds deck, schematic | missed everywhere; pending: no divd edge in its own cycle (read as 3200 ps) at tt 125 C, ss 125 C and ff at both ends on seeds 1 and 12, and 1586 ps at tt -40 C and 2402 at ss -40 C on seed 27 (2.5 to 3.3 uA of ib_dtc, a third of the nominal's) against 674; the nominal bias gives 186 to 545 ps (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): as bias_seeds_high_edge |
| `random_jitter_excess`: random jitter as random_jitter, with excess channel noise (NTNOI = 2) on every device: the kit's cards carry no noise parameters | block | <= 5 | 1.474 | 1.827 | 1.166 | ps rms | model, from .noise with NTNOI = 2 | met |
| `xcheck_margin`: the model's margin without its T_ref/2 delay less fracpll's exact per-cycle margin, on the corner's own loop | block | -0.5 to 0.5 | 0.08031 | 0.05992 | 0.1253 | deg | model against fracpll | met |
| `xcheck_crossover`: the model's crossover without its delay against fracpll's exact per-cycle crossover, on the corner's own loop | block | -1 to 1 | -0.04875 | -0.03708 | -0.08281 | % | model against fracpll | met |
| `xcheck_jitter`: rj of the model against fracpll's on the same sources (its per-cycle loop gain, synthesizer_psd and rms_jitter) | block | -5 to 5 | 1.459 | 1.505 | 1.574 | % | model against fracpll | met |
<!-- end of blocks -->

## Noise

Random jitter is integrated from 10 kHz to 100 MHz at 7.98 GHz with the
reference ideal. The ring's part comes from its impulse sensitivity (charge
kicks through a transient) and `.noise` at the cycle's bias points, and the
other parts from `.noise` of each block at the lock point through the loop's
transfer. The kit's model cards carry no noise parameters, so BSIM-CMG's
default flicker parameters and its charge-based channel noise stand in every
figure below, and the whole estimate is repeated with excess channel noise on
every device (NTNOI = 2). The budget column is the architecture's noise budget
by source, and the total's budget is its root sum square.

<!-- generated noise -->
Generated by `benches/datasheet.py` from the check run of commit b85eee8 (.ci/run on a clean clone, empty HOME), 22 December 2026, verdict OPEN.

| Source (ps rms) | Budget | tt | ss | ff |
|---|---|---|---|---|
| ring devices, kit's cards | 1.5 | 0.4217 | 0.5448 | 0.3593 |
| tuning path (bias, vtoi, headers, R1), kit's cards | 1 | 0.5403 | 0.5235 | 0.5009 |
| pump, kit's cards | 0.8 | 0.09881 | 0.1328 | 0.07736 |
| DTC, kit's cards | 0.8 | 0.8293 | 1.081 | 0.592 |
| total, kit's cards | 2.1 | 1.08 | 1.325 | 0.8582 |
| ring devices, NTNOI = 2 | 1.5 | 0.5941 | 0.7666 | 0.5071 |
| tuning path (bias, vtoi, headers, R1), NTNOI = 2 | 1 | 0.6692 | 0.6517 | 0.6323 |
| pump, NTNOI = 2 | 0.8 | 0.1396 | 0.1875 | 0.1094 |
| DTC, NTNOI = 2 | 0.8 | 1.163 | 1.514 | 0.8308 |
| total, NTNOI = 2 | 2.1 | 1.474 | 1.827 | 1.166 |
| ring figure of merit (dB), kit's cards |  | 166.8 | 165.7 | 167.8 |
| ring figure of merit (dB), NTNOI = 2 |  | 163.8 | 162.8 | 164.9 |
| DTC jitter an edge (ps rms) | 1 | 4.365 | 5.717 | 2.936 |
<!-- end of noise -->

The DTC takes the largest share at every corner, over its 0.8 ps share at tt
and ss and at every corner with NTNOI = 2. Its jitter an edge (the ramp's own
channel noise over t0 and the bias output device) is about 3 to 6 times its
1 ps budget (pending `dtc-jitter-edge`). The total is still within a third of
the 5 ps limit with the kit's cards and within 40 % of it with NTNOI = 2, and
inside the 4 ps stretch. The PFD and its reference buffer, the divider,
restore and obuf have no noise source in the estimate, and the sampler's noise
is drawn in the sampled model but not in `rj_ps` (pending `noise-pfd`,
`noise-divider`, `noise-sampler-rms`).

![phase noise by source at ss](plots/phase_noise_ss.png)

Output phase noise by source at ss, the worst corner for jitter (model, from
the loop and profiles that the model bench wrote at ss in the check run of
d168b26; `benches/plot_phase_noise.py`).

## DTC gain and the fractional spur

The DTC's gain g (codes a VCO period) starts from the GAIN register's 112
codes, near the typical value, so its error at LMS start is the corner's
spread of the DTC's LSB against the VCO period. Both errors are taken in the
model's spur run at a = 1/64 (7.817 GHz) with SSC off, against that
frequency's ideal gain, which is about 2 % above the ideal gain at 7.98 GHz in
the table. The error after LMS and the spur are each the worst of 8 fixed
seeds.

<!-- generated dtc-gain -->
Generated by `benches/datasheet.py` from the check run of commit b85eee8 (.ci/run on a clean clone, empty HOME), 22 December 2026, verdict OPEN.

| Figure | tt | ss | ff |
|---|---|---|---|
| ideal gain at 7.98 GHz (codes a VCO period) | 103.2 | 71.85 | 159.2 |
| DTC LSB (ps) | 1.213 | 1.739 | 0.7877 |
| gain error at LMS start (%) | 6.281 | 52.59 | 30.99 |
| gain error after LMS, worst of 8 seeds (%) | 0.503 | 0.3968 | 0.248 |
| fractional spur at a = 1/64, worst of 8 seeds (dBc) | -51.04 | -48.21 | -51.69 |
<!-- end of dtc-gain -->

## Power

The loop bench measures the supply current of every analog block together,
in the paired all-transistor runs with SSC on. The block decks print each
block's own power in their own state, which is not always the operating one,
as the second column says. Restore and vtoi are measured only inside the vco
deck's figure, and the output buffer, the filter's hold buffer and the
logic are not measured by themselves in a deck. The logic's power comes
from the flow (row `logic_power`, 1.139 mW at typical with SSC on), and the
goal `total_power_mw` adds it to the analog power: 4.44 mW at tt against
32.

<!-- generated power -->
Generated by `benches/datasheet.py` from the check run of commit b85eee8 (.ci/run on a clean clone, empty HOME), 22 December 2026, verdict OPEN.

| Block | Measured by | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|---|
| bias | bias deck, fast low | 0.0888 | 0.07121 | 0.1224 |
| PFD | pfd deck, zero-error cycle | 0.003881 | 0.003446 | 0.004761 |
| pump and UGA | cp deck, code 63, both currents dumped | 0.1472 | 0.1196 | 0.1952 |
| vtoi, ring, restore | vco deck, setting nearest 7.98 GHz, with the divider's and obuf's input stages | 3.901 / 4.959 | 3.825 / 3.416 | 4.454 / 4.163 |
| divider | div deck, scaled to 8 GHz | 0.03292 | 0.0299 | 0.03997 |
| DTC | dtc deck, code sweep | 0.07651 / 0.0858 | 0.05468 / 0.06211 | 0.1094 / 0.121 |
| sampler | sampler deck, trim code 63 | 0.01247 | 0.009837 | 0.0167 |
| every analog block | loop bench, paired transistor runs, SSC on | 3.3 | 3.988 | 5.137 |
<!-- end of power -->

The bias block is over its 50 uW budget at every corner (88.8 uW at tt, of
which about 46 uW is the fixed header's unit diode, pending `bias-power`), and
the tuning diode of vtoi draws 0.1 to 0.8 mA over the window, over its 150 uW
budget (pending `vtoi-power`). The analog total of 3.30 mW at tt is a tenth of
the 32 mW limit.

## Tuning curves

Each plot shows the ring's 64 settings (4 ranges, 16 bands) at the window's
bottom (0.20 V), vmid and top (VDD - 0.20 V), with `fast` low and real loads,
at -40 C (solid) and 125 C (dashed). The grey band is 7.0 to 8.0 GHz. They
are transistors on the schematic, from the vco deck's logs in the check run
of d168b26 (`benches/plot_tuning.py`).

![tuning curves at tt](plots/vco_tuning_tt.png)
![tuning curves at ss](plots/vco_tuning_ss.png)
![tuning curves at ff](plots/vco_tuning_ff.png)

## Lock

The cold start below is the model around the RTL in Icarus at ss, the corner
with the longest lock (36.44 us, with ff). It was redrawn by
`benches/plot_cold_start.py` from the plant that the model bench wrote at ss
in the check run of d168b26, with the same RTL, and locks at 36.44 us, as the
check run's own cold start did (36.441 us). The steps are the bias settle,
the band search, the two hold-tap counts and the loop's close.

![cold start at ss](plots/cold_start_ss.png)

The settling runs below are the loop bench's (every block on transistors but
the ring and divider, which are behavioural and fitted at the corner, the
logic in d_cosim), from a phase step, in the check run of d168b26
(`benches/plot_lock.py`). The top trace is divd's lag behind REF each cycle.

![settling run at tt](plots/lock_tt.png)
![settling run at ss](plots/lock_ss.png)
![settling run at ff](plots/lock_ff.png)

## Logic layout

The logic is placed and routed by the kit's stock OpenROAD flow on ASAP7 (rows
`flow_*`, `flow/run`), in SLVT cells: 10,274 cells (651 flip-flops) in
1173 um^2, 38 % of a 57.6 um square die. After routing there is no violation,
and with the 5 % derate the setup slack is +0.108 ns at the slow corner and
+0.643 ns at the fast, the hold slack +0.034 and +0.020 ns. The routed logic
draws 1.139 mW at typical with SSC on (0.113 mW leakage), from a gate-level
run of 1024 cycles read by the timer. Figures from the check run of d168b26;
the plot below is the flow bench's routed layout at 10aca53, which gave the
same figures (`doc/notes/flow-first-run.md`).

![routed logic](plots/logic_routed.png)

## Wire loads

Nothing on ASAP7 is drawn, so doubled wire loads stand in for layout. Every
local net of a block carries `cwire*wl`, 0.15 fF at wl=1. The wl2 bench
simulates the ring over its 4 ranges and 16 bands at wl=2 (with the bias
block at `fast` low, vtoi and restore, and `clk` into the divider's and obuf's
input stages, as the vco deck runs them), the DTC at codes 0 and 255 on the
bias block's `ib_dtc` into the sampler and the PFD's divd inverters, and the
TSPC first divider stage, the DTC and the stage at wl=1 and wl=2. The ring
and the DTC run at both temperature ends at each corner, the first stage at
the corner's own temperature. The ring's wl=1 figures come from the vco deck
of the same run, which reads the same settings in the same state at four
window points where the wl2 bench reads the two ends.

Every figure below is from transistors on the schematic, from the check run
of commit 13ec6b4 (`.ci/run` on a clean clone with an empty HOME, 21
December 2026), at tt, ss and ff. Pairs give -40 C / 125 C.

| Figure | Limit | tt, wl=1 | tt, wl=2 | ss, wl=1 | ss, wl=2 | ff, wl=1 | ff, wl=2 |
|---|---|---|---|---|---|---|---|
| lowest band frequency (GHz) | <= 7.0 | 4.221 / 4.177 | 4.220 / 4.176 | 2.799 / 2.789 | 2.799 / 2.788 | 6.495 / 6.318 | 6.493 / 6.316 |
| highest band frequency (GHz) | >= 8.0 | 13.644 / 11.955 | 13.614 / 11.931 | 9.794 / 8.659 | 9.773 / 8.642 | 18.674 / 16.154 | 18.635 / 16.124 |
| least band overlap (%) | >= 30 | 51.25 / 48.01 | 51.44 / 48.24 | 42.68 / 38.94 | 42.78 / 39.17 | 59.57 / 56.84 | 59.83 / 57.03 |
| DTC span (ps) | >= 160 | 308.5 / 310.3 | 310.7 / 312.8 | 440.1 / 443.5 | 442.7 / 446.3 | 201.1 / 202.0 | 202.6 / 203.7 |
| first stage, highest input (GHz) | >= 8.8 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 |

The first stage divides right over the whole sweep, whose top is 20 GHz, at
both loads. Doubling the wire loads moves every margin by little:

- The top band at ss 125 C falls from 8.659 to 8.642 GHz, 8.0 % above 8.0 GHz
  where it was 8.2 %. Every ring frequency moves by 0.22 % or less.
- The lowest band edge, tightest at ff -40 C, moves from 6.495 to 6.493 GHz
  against 7.0.
- The least overlap rises by 0.1 to 0.3 points, and the DTC span grows by
  0.6 to 0.8 %.

The ring moves so little because its 219 fF of fixed load a stage and its band
capacitors dwarf a few tenths of a femtofarad a net. The doubling therefore
says little about a drawn ring, which runs at 0.45 to 0.8 of its schematic.
At 0.8 the top band at ss 125 C would reach 6.93 GHz (0.8 times the
schematic's 8.659 GHz), 13 % short of 8.0 GHz. To keep 8.0 GHz a drawn ring
needs a schematic top band of at least 10.0 GHz at ss 125 C, 15 % above
today's, and 17.8 GHz if it runs at 0.45 (pending row `ring-drawn-margin`).

## Not met

`signoff/pending` lists every figure not yet met and every part not yet
built, with its best figure and reason. CI prints it after each run. The
table below is that list as the run read it.

<!-- generated pending -->
Generated by `benches/datasheet.py` from the check run of commit b85eee8 (.ci/run on a clean clone, empty HOME), 22 December 2026, verdict OPEN.

| Key | Best figure and reason |
|---|---|
| `dtcpll:spec:pfd_reset_pulse` | 25.3 ps at ss against 15 to 20 (19.7 tt, 15.3 ff): the two logic stages and the output pairs take about 13 ps of the loop at tt by themselves, and a starved stage that follows a current is 20 ps or more on reset_b's load; out of reach: the window's 1.33 end ratio is narrower than the kit's 1.77 between ss and ff, and the logic alone is about 17.7 ps at ss (doc/notes/pfd-reset-out-of-reach.md); three attempts in doc/notes/pfd-reset-bias-ratio.md, pfd-reset-copied-current.md and pfd-reset-output-delay.md, named in the row's out_of_reach |
| `dtcpll:spec:band_span` | 0.310 GHz at ss 125 C and 0.341 at ss -40 C over all 64 settings against 0.45 (check run of 13ec6b4), met at tt and ff: the slowest settings (2.8 to 3.1 GHz at ss 125 C), which no search chooses, span 11 % of their frequency; every setting that reaches into 7.0 to 8.0 GHz spans at least 0.599 GHz (row band_span_lock, met). Out of reach without spending binding rows: a 1.5 x tuning header meets it (0.452 GHz) but raises K_vco 40 %, moves the tt bandwidth to 4.271 of 4.4 MHz, the ss lock to 38.08 of 40 us and the pump step to 4.8 % over N12's 4 %; the slowest setting is fixed by ff's 7.0 GHz edge. Three attempts in doc/notes/band-span-transconductance.md, band-span-tuning-share.md and band-span-base-header.md, named in the row's out_of_reach |
| `dtcpll:spec:bias_seeds_high_edge` | 4.08 GHz at ss -40 C, 5.64 at ss 125 C, 6.19 at tt -40 C and 7.89 at tt 125 C against 8.0, met at ff (9.27 and 10.98), range 3 band 0 at VDD - 0.2 V on seed 22, whose line sits 0.118 V above the nominal's at tt -40 C; the nominal bias gives 9.78, 8.65, 13.63 and 11.94 (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): the bias block's single-device mirrors and current difference move the fixed header line by 47.6 to 51.3 mV sigma (spread 212 to 219 mV over the 32 seeds) and ib_dtc by 30.6 to 44.5 %; a mend is drafted and measured but not landed, since the dtc deck loses its operating point with it at ff -40 C (attempt 1, doc/notes/bias-line-mismatch.md) |
| `dtcpll:spec:bias_seeds_low_edge` | 10.82 GHz at ff -40 C, 8.84 at ff 125 C and 7.12 at tt -40 C against 7.0, met at tt 125 C (5.89) and ss (4.68 and 3.92), range 0 band 15 at 0.2 V on seed 12, the lowest line; the nominal bias gives 6.49, 6.31 and 4.22 (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): as bias_seeds_high_edge |
| `dtcpll:spec:bias_seeds_dtc_span` | 0 ps at tt 125 C, ss 125 C and ff at both ends against 160: with 1.8 to 2.4 times the nominal's ib_dtc (15 to 33 uA, seeds 1 and 12) divd stays high at code 0 through div's reset, so it gives no edge in its own cycle; met at tt -40 C (250.7 ps) and ss -40 C (351.7) (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): as bias_seeds_high_edge |
| `dtcpll:spec:bias_seeds_dtc_t0` | no divd edge in its own cycle (read as 3200 ps) at tt 125 C, ss 125 C and ff at both ends on seeds 1 and 12, and 1586 ps at tt -40 C and 2402 at ss -40 C on seed 27 (2.5 to 3.3 uA of ib_dtc, a third of the nominal's) against 674; the nominal bias gives 186 to 545 ps (bias_seeds bench, 32 seeds of 10 mV on the bias block's 39 devices alone, signoff sim on the blocks of 93d11d1): as bias_seeds_high_edge |
| `bias-seeds-header-mismatch` | the bias_seeds rows draw mismatch on the bias block alone; vtoi and the ring's fixed headers, the other half of the header line's mirror, run nominal there, and no run yet puts both halves in one seed (the duty bench mismatches vtoi and the ring with the bias nominal, and retunes each seed to 7.96 GHz only) |
| `stretch-cp_mismatch_seeds` | reported: worst of 8 seeds 8.95 % tt, 6.43 % ss, 10.51 % ff at code 32 against 5 (5.97, 3.19, 7.94 with the proportional servo): the replica carries its own devices' offsets into the pump, not yet separated from the servo amplifier's; no attempt recorded yet |
| `stretch-dtc_t0_ib` | reported: 3.80 ps/% at ff 125 C to 10.08 at ss -40 C against 0.12 (dtc deck on the bias block's ib_dtc, signoff sim of 07e0d24 and 1de02c7): the start window hangs from vdd and the trip point is a fraction of vdd, so t0 follows ib and VDD (review-n5-dtc-t0) |
| `stretch-dtc_t0_vdd` | reported: 0.38 ps/mV at ff -40 C to 0.97 at ss 125 C against 0.12 (same runs), as stretch-dtc_t0_ib |
| `loop-run-time` | check run of d168b26 at a load of 12 to 16: tt 31.1 minutes and 33.0 core-minutes, ss 29.8 and 32.4, ff 32.0 and 39.7, against an aim of 25 minutes and 40 core-minutes a corner; signoff sim run alone gave tt 16.0 and 34.1 (934d719) and ff 17.6 and 37.3 (c75e9c4), so the wall time is CI's load (doc/notes/loop-run-time.md, ci-cut-ff-charge-tolerance.md) |
| `flow-run-time` | the flow bench takes 10.2 minutes and 31.5 core-minutes with six threads (signoff sim at 729e60a, load 4 to 8; 15.9 and 27.5 with two at 10aca53) against an aim of 8 and 10: detailed routing of about 10,000 ASAP7 cells, and the faults check reruns the bench after every other check (doc/notes/flow-first-run.md) |
| `logic-dtc-code-slvt` | the DTC code's half-cycle path (gain select and the 14 x 24 bit product to the falling-edge code register) misses by 0.89 ns at slow in RVT cells and 0.24 ns in LVT, so the logic is mapped to SLVT (+0.108 ns after routing, 0.113 mW of its 1.139 mW is leakage); the top 16 bits of the residue into the product, or the product registered on the rising edge, should let RVT meet it (doc/notes/flow-first-run.md) |
| `ci-time` | .ci/run on a clean clone of b85eee8 with an empty HOME took 66.1 minutes and 457 core-minutes (spec check 52.3 minutes, the loop 46 to 57 core-minutes a corner, the flow 15.5 from minute 36.8 at six threads; faults check 12.4; the bias_seeds bench 8.7 core-minutes of it), and of dc43f50 57.3 minutes and 398 core-minutes against the budget of 45 minutes, the aim of 30 and the aim of 240 core-minutes: the benches without the flow hold about 290 core-minutes, at least 36 minutes on eight cores, the flow starts last in the locked order, and the faults check adds about 11 (doc/notes/ci-time.md) |
| `dtc-jitter-edge` | DTC jitter an edge 4.37, 5.72 and 2.94 ps rms at tt, ss and ff against 1 ps an edge (finding N23; N5 asked for 0.3); its share of rj 0.83, 1.08 and 0.59 ps, 1.16, 1.51 and 0.83 ps with NTNOI = 2 (model bench at 9575c1f and 16a0130, ib_dtc on the VDD/R law): the ramp's own channel noise over t0 and the bias output device (finding N23, after the release) |
| `noise-budget-dtc` | the DTC's share of rj is 0.83, 1.08 and 0.59 ps at tt, ss and ff against its 0.8 ps budget, over it at every corner with NTNOI = 2 (model bench, check run of 13ec6b4; doc/datasheet.md, noise by source): the DTC's jitter an edge, as dtc-jitter-edge |
| `power-blocks` | obuf, restore, the hold buffer and vtoi are not measured alone; the cp deck's power is at code 63 with both currents dumped, and the vco deck's at the setting nearest 7.98 GHz with the divider's and obuf's input stages (3.90 and 4.96 mW at tt -40 and 125 C, check run of 13ec6b4); the loop bench's 3.30 mW at tt is the analog total |
| `top-netlist` | the IP has no top-level subcircuit joining its blocks and the logic; the datasheet's ports are those the loop bench's decks join |
| `bias-power` | 88.8 uW tt, 71.2 ss, 122.4 ff against 50 (bias deck, signoff sim of dd2175a); 46 uW at tt is the fixed header's unit diode |
| `vtoi-power` | tuning diode 0.1 to 0.8 mA over the window, over the 150 uW budget |
| `icp-law-corners` | the pump's transfer adds -0.3 % at ss and +3.5 % at ff to I_cp R1 beyond the VDD/R law (cp deck, code 32 at vmid: 59.11, 46.65, 80.32 uA) |
| `cp-leak-driven` | with cp_en low while UP or DN is asserted, 89.5 nA at tt 125 C, 73.4 ss, 107.8 ff flow into vctrl through the off sources (doc/notes/cp-leak-driven.md); with cp_en low and the PFD idle the leak is 0.004 nA (row cp_leak_hot) |
| `cp-dump-follower` | the dump follower is sized for about 40 uA standing and 80 uA peak against up to 116 uA at code 63 at tt; not simulated on long one-sided pulses |
| `model-dtc-noise-load` | the model bench's DTC .noise runs keep 3 fF on divd in place of the sampler's and the PFD's divd inputs, since with those copies the operating point fails under the sparse solver (review table N21); those runs hold the ramp or sit in reset, where divd's load should not reach, but no run has shown it |
| `pfd-pump-load` | UP and UPB now drive the pump's 32-fin slvt switches, about twice the load on DN and DNB; the pfd deck's 1.2 fF loads do not stand for the pump (cp_pulse runs the PFD into the pump: reset pulse 19.9, 25.4, 15.6 ps) |
| `model-pfd-gain` | the pfd deck's gain_near_lock is 1.31 tt, 1.44 ss, 1.25 ff (2-fin drive, 1.2 fF loads); the model bench measures its own at each corner (1.22 at tt with 4-fin drive and 1 fF loads) and the calibration target divides by 1.22; the PFD itself is not mended (cause not confirmed) |
| `model-lock-damping` | the cold start's lock time does not see the loop's damping: with R1 a decade low (phase margin 8.6 to 15.4 deg) it locks in 33.16 us at every corner, sooner than the clean 34.80, 36.44 and 36.44 (doc/notes/fault-lf-r1-decade-low.md) |
| `model-temperature-drift` | a band found at one temperature end can miss 7.98 GHz at the other (4 pairings at tt in the model bench) |
| `model-gain-window` | -+5 % calibration gives 3.79 and 4.21 MHz at tt, outside the 3.8 to 4.2 aim; gain 1.25 with R1 C1 x1.44 gives 5.22 MHz against 5.2 (listed xfails in tests/test_model.py) |
| `logic-search-rule` | the logic's search keeps the nearest band of the range whose middle band counts nearest; the model's search_band takes the nearest over all ranges (1.015 x f_ref: 228 MHz against 165 MHz off) |
| `logic-calibration-ideal-code` | the calibrated gain against the ideal count's code reaches 5.88 % at 2.52 GHz/V with 1792-cycle counts, because a step of the I_cp table (2.9 to 3.3 %) adds to the count error; judged instead against the design product, which the bandwidth row sees: worst 4.65 % over 2.3 to 3.4 GHz/V (tests/test_model_logic.py), -3.48, -3.36 and +4.30 % at the tt, ss and ff K_vco (logic bench, calibration_resolution) |
| `logic-plant-guard` | tb/harness.py crosses a divider threshold that model/plant.py finds already passed (a noise step or a late lower modulus) instead of stopping on it |
| `noise-divider` | divider, restore and output-buffer jitter not measured by the noise bench |
| `noise-sampler-rms` | the sampler's integration time is not measured; its input noise integrated to 10 GHz over divd's slope, with divd into the sampler's and the PFD's inputs, gives 0.20, 0.40 and 0.11 ps at tt, ss and ff (model bench at 9575c1f and 16a0130), which the sampled model draws |
| `hold-drive-ss` | the hold buffer sinks about 104 uA at ss against 100 with no mismatch run |
| `dtc-reset-ss` | 2.29 ps delay error after a 1 ns reset at ss 125 C on the bias block's ib_dtc (signoff sim of 07e0d24), 0.02 to 0.75 ps elsewhere |
| `mmd-dead-load` | the last divider cell's fo output drives nothing, a small dead load on its tsb node |
| `duty-ring-spread` | under mismatch the ring's setting for 7.96 GHz moves between seeds across ranges |
| `ring-drawn-margin` | the top band at ss 125 C with fast low is 8.659 GHz on the schematic (vco deck at ss 125 C, check run of 13ec6b4, 8.2 % over 8.0 GHz); at 0.8 of the schematic, as an extracted ring runs, 6.93 GHz against 8.0: a drawn ring needs 10.0 GHz on the schematic |
| `ring-ff-operating-point` | the ring's operating point does not converge at ff in range 0, band 0, at vctrl 0.50 and 0.535 V; the duty bench starts the nominal ring's runs with uic from fixed values and every seed's runs from the nominal's saved node voltages |
| `duty-run-time` | check run of d168b26: 6.5, 7.4 and 8.1 core-minutes at tt, ss and ff (6.1, 7.2 and 7.9 alone at ac39c73) against an aim of about 6 a corner: the 64 warm duty runs, nine cycles through obuf after 1.6 ns of settling (2.8 ns at ss), are still most of a corner (doc/notes/duty-bench-cost.md, ci-cut-duty-charge-tolerance.md) |
| `crossings-run` | crossings run of 94197ab (doc/notes/crossings.md): PFD reset pulse 34.8 ps at slow and cold; the div deck's operating point fails at slow and cold and it gives no figure with low passives; the sampler deck gives no figure at slow and cold; the cp deck gives none in either passive crossing; the last four benches of the fast-devices, high-passives crossing not recorded; none traced or mended yet |
| `crossings-passives` | tool: signoff sim --at rscale or cscale refuses a deck that does not name the scale, though its cells use it ("never uses {rscale}"); benches/crossings.py reruns the plain corner's deck with both scales replaced and prints its figures unjudged |
| `review-r3-trim-servo` | logic bench ssc_corner at 78861e4 on the ss plant of the check run of 13ec6b4 (the lowest loop gain after calibration), sampler offset +-15 ps: lol low, trim 13 to 56, lock 39.72 and 36.44 us and g within 1.96 % with jitter off; with the corner's 5.7 ps DTC jitter an edge g reaches 3.35 % (mean within 0.25 %) against 2 %, run as a listed miss that judges lol only (doc/notes/review-r3-ss-plant.md): sign-sign LMS walks g about 1 % rms with that jitter, as dtc-jitter-edge |
| `review-n5-dtc-t0` | t0's sensitivity is printed (rows dtc_t0_ib and dtc_t0_vdd) but t0 is not ratiometric: the threshold-replica top, tried three times, had 45 to 60 mV of headroom at ss 125 C and could not hold the top against the code pattern without breaking dtc_settle (doc/notes/dtc-t0-threshold-replica.md) |
| `noise-pfd` | the PFD and its reference buffer have no noise source in rj_ps; the model bench prints them as not measured, with the divider, restore and obuf |
| `noise-kit-cards` | the ring's figure of merit on the whole supply is 166.76, 165.73 and 167.82 dB at tt, ss and ff with the kit's cards, above the 165 dB or so a ring reaches; with NTNOI = 2 on every device it is 163.82, 162.81 and 164.85 dB and rj_excess_ps 1.474, 1.827 and 1.166 ps (row random_jitter_excess, met; model bench at 9575c1f and 16a0130) |
<!-- end of pending -->
