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
commit 2db47e2 (`.ci/run` on a clean clone with an empty HOME, 23 December
2026), which ended SIGNOFF OPEN with only pending rows failing.

<!-- generated results -->
Generated by `benches/datasheet.py` from the check run of commit 2db47e2 (.ci/run on a clean clone, empty HOME), 23 December 2026, verdict OPEN.

| Row | Kind | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| `model_agreement`: model against transistors on the loop's response to a phase step | binding | <= 20 | 7.23 | 8.96 | 7.4 | % | settling run against the model | met |
| `loop_lock`: the closed loop on transistors, with the logic that acts, reaches and holds lock in ngspice (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors with behavioural ring and divider, RTL in d_cosim, schematic | met |
| `loop_count`: the transistor loop divides by the moduli that the modulator asked for in every reference cycle (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors, every block, RTL in d_cosim, schematic | met |
| `loop_correction`: the transistor loop corrects a phase error in the right direction (1 = yes) | binding | >= 1 | 1 | 1 | 1 |  | transistors, every block, RTL in d_cosim, schematic | met |
| `random_jitter`: integrated 10 kHz to 100 MHz at 7.98 GHz after LMS | binding | <= 5 | 0.7688 | 0.9838 | 0.6939 | ps rms | model, from .noise and impulse sensitivity | met |
| `fractional_spur`: largest spur with SSC off at fractional input 1/64, after LMS | binding | <= -35 | -51.52 | -50.98 | -52.36 | dBc | model, parameters from the block benches at the corner | met |
| `phase_margin`: loop phase margin | binding | >= 55 | 65.96 | 66.99 | 63.74 | deg | model, parameters from the block benches at the corner | met |
| `lock_time`: cold start to lock, band search and LMS included | binding | <= 40 | 34.8 | 36.44 | 36.44 | us | model around the RTL in Icarus | met |
| `duty_low`: least output duty cycle at 7.96 GHz over the mismatch seeds, no trim | binding | >= 47 | 48.83 | 48.36 | 48.94 | % | transistors, duty bench (32 mismatch seeds), schematic | met |
| `duty_high`: greatest output duty cycle at 7.96 GHz over the mismatch seeds, no trim | binding | <= 53 | 52.04 | 51.35 | 52.27 | % | transistors, duty bench (32 mismatch seeds), schematic | met |
| `osc_low_edge`: lowest frequency that the bands reach, over the tuning window | binding | <= 7 | 4 / 4.29 | 2.729 / 2.926 | 6.028 / 6.381 | GHz | transistors, vco deck, schematic | met |
| `osc_high_edge`: highest frequency that the bands reach, over the tuning window | binding | >= 8 | 13.2 / 12.13 | 9.641 / 8.892 | 17.86 / 16.24 | GHz | transistors, vco deck, schematic | met |
| `band_overlap`: least overlap of adjacent bands, as a share of a band's span | binding | >= 30 | 54.45 / 45.71 | 44.51 / 34.21 | 63.23 / 56.25 | % | transistors, vco deck, schematic | met |
| `power`: analog blocks as transistors in the closed loop with SSC on | binding | <= 32 | 3.326 |  |  | mW | transistors, every block, RTL in d_cosim, schematic | met |
| `loop_bandwidth`: closed-loop -3 dB bandwidth of the phase transfer, 4 MHz +-10 % | binding | 3.6 to 4.4 | 4.329 |  |  | MHz | model, parameters from the block benches at the corner | met |
| `dtc_range`: delay span of the 8-bit DTC from code 0 to code 255 | binding | >= 160 | 308.2 / 309.1 | 439.8 / 441.7 | 200.8 / 201.1 | ps | transistors, dtc deck, schematic | met |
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
| `random_jitter_stretch`: integrated random jitter of 4 ps rms | stretch | <= 4 | 0.7688 | 0.9838 | 0.6939 | ps rms | model, from .noise and impulse sensitivity | met |
| `osc_high_edge_wires_doubled`: 8.0 GHz still covered with every wire load doubled | stretch | >= 8 |  | 8.875 |  | GHz | transistors, wl2 bench (wire loads doubled), schematic | met |
| `logic_power`: the routed logic's power at 312.5 MHz with SSC on, from the flow | reported | <= 32 | 1.139 |  |  | mW | routed logic, OpenROAD flow | met |
| `dtc_gain_error_before_lms`: DTC gain error at LMS start (magnitude) | reported | <= 100 | 5.999 | 51.82 | 31.19 | % | model, parameters from the block benches at the corner | met |
| `dtc_gain_error_after_lms`: DTC gain error after LMS (magnitude) | reported | <= 2 | 0.337 | 0.31 | 0.1382 | % | model, parameters from the block benches at the corner | met |
| `osc_low_edge_wires_doubled`: lowest band edge with every wire load doubled | reported | <= 7 | 4.289 | 2.926 | 6.379 | GHz | transistors, wl2 bench (wire loads doubled), schematic | met |
| `band_overlap_wires_doubled`: least band overlap with every wire load doubled | reported | >= 30 | 46.06 | 34.46 | 56.46 | % | transistors, wl2 bench (wire loads doubled), schematic | met |
| `dtc_range_wires_doubled`: DTC span with every wire load doubled | reported | >= 160 | 310.5 | 442.4 | 202.4 | ps | transistors, wl2 bench (wire loads doubled), schematic | met |
| `first_stage_fmax`: highest input frequency that the TSPC first stage divides right | reported | >= 8.8 | 20 | 20 | 20 | GHz | transistors, div deck, schematic | met |
| `first_stage_fmax_wires_doubled`: the same with every wire load doubled | reported | >= 8.8 | 20 | 20 | 20 | GHz | transistors, wl2 bench (wire loads doubled), schematic | met |
| `total_power_mw`: spec.power + spec.logic_power | goal | <= 32 | 4.465 |  |  |  | sum of the rows | met |
<!-- end of results -->

Every row of the specification is met at every corner. Two of the
project's own block budgets are missed at ss and stand as out of reach after
three recorded attempts each: the PFD reset pulse and the span of all 64
band settings (see Not met).

### Block budgets

<!-- generated blocks -->
Generated by `benches/datasheet.py` from the check run of commit 2db47e2 (.ci/run on a clean clone, empty HOME), 23 December 2026, verdict OPEN.

| Row | Kind | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| `pfd_reset_pulse`: PFD reset pulse at zero phase error | block | 15 to 20 | 19.67 | 25.31 | 15.27 | ps | transistors, pfd deck, schematic | missed at ss; pending: 25.3 ps at ss against 15 to 20 (19.7 tt, 15.3 ff): the two logic stages and the output pairs take about 13 ps of the loop at tt by themselves, and a starved stage that follows a current is 20 ps or more on reset_b's load; out of reach: the window's 1.33 end ratio is narrower than the kit's 1.77 between ss and ff, and the logic alone is about 17.7 ps at ss (doc/notes/pfd-reset-out-of-reach.md); three attempts in doc/notes/pfd-reset-bias-ratio.md, pfd-reset-copied-current.md and pfd-reset-output-delay.md, named in the row's out_of_reach |
| `div_clk_isolation`: spread of restore's clk delay over the divider's mixed moduli: the divider's state must not move the output edges | block | <= 0.1 | 0.035 | 0.065 | 0.043 | ps | transistors, div deck, schematic | met |
| `cp_mismatch_vmid`: charge pump UP/DN mismatch at vmid, worst code | block | <= 3 | 0.0197 | 0.01647 | 0.006231 | % | transistors, cp deck, schematic | met |
| `cp_mismatch_window`: charge pump UP/DN mismatch over the tuning window at code 32 | block | <= 5 | 0.2103 | 0.6646 | 0.1087 | % | transistors, cp deck, schematic | met |
| `cp_mismatch_seeds`: worst UP/DN mismatch over 8 fixed mismatch seeds at code 32 and vmid | reported | <= 5 | 8.818 | 6.729 | 10.33 | % | transistors, cp deck, schematic | missed everywhere; pending: reported: worst of 8 seeds 8.82 % tt, 6.73 % ss, 10.33 % ff at code 32 against 5 (check run of 41396ef; 5.97, 3.19, 7.94 with the proportional servo on an earlier bias block): the replica carries its own devices' offsets into the pump, not yet separated from the servo amplifier's; no attempt recorded yet |
| `cp_static_offset`: net charge a cycle at zero phase error over I_cp, pump at code 32 driven by the PFD, vctrl at vmid | block | <= 0.6 | 0.4082 | 0.04032 | 0.4681 | ps | transistors, cp_pulse deck, schematic | met |
| `cp_leak_hot`: current into vctrl at vmid and 125 C with cp_en low and UP and DN idle | block | <= 2 | 0.003752 | 0.001819 | 0.007617 | nA | transistors, cp deck, schematic | met |
| `hold_settle`: vctrl and C1 held within 5 mV of the target from 0 V or VDD | block | <= 2 | 0.6346 | 1.163 | 0.3366 | us | transistors, hold deck, schematic | met |
| `hold_error`: held vctrl against vmid | block | <= 5 | 0.3732 | 0.5258 | 0.47 | mV | transistors, hold deck, schematic | met |
| `hold_step_hi`: held level with hold_hi, from the centre level (K_vco calibration) | block | 40 to 60 | 47.51 | 43.99 | 50.36 | mV | transistors, hold deck, schematic | met |
| `hold_step_lo`: held level with hold_lo, from the centre level (K_vco calibration) | block | -60 to -40 | -49.64 | -46.82 | -52.21 | mV | transistors, hold deck, schematic | met |
| `hold_drive`: hold buffer current into vctrl at 0 V and at VDD, the smaller | block | >= 100 | 174.1 | 110.8 | 258.2 | uA | transistors, hold deck, schematic | met |
| `kvco_flatness`: largest K_vco departure from its value at vmid over the window, in any band | block | <= 30 | 21.36 / 22.18 | 25.23 / 20.67 | 17.97 / 23.83 | % | transistors, vco deck, schematic | met |
| `band_span`: least band span over the tuning window, all 64 settings | block | >= 0.45 | 0.551 / 0.4639 | 0.3453 / 0.299 | 0.8682 / 0.7063 | GHz | transistors, vco deck, schematic | missed at ss -40 C, ss 125 C; pending: 0.299 GHz at ss 125 C and 0.345 at ss -40 C over all 64 settings against 0.45 (check run of 41396ef), met at tt and ff: the slowest settings (2.9 to 3.2 GHz at ss 125 C), which no search chooses, span 10 % of their frequency; every setting that reaches into 7.0 to 8.0 GHz spans at least 0.548 GHz (row band_span_lock, met). Out of reach without spending binding rows: a 1.5 x tuning header meets it (0.452 GHz) but raises K_vco 40 %, moves the tt bandwidth to 4.271 of 4.4 MHz, the ss lock to 38.08 of 40 us and the pump step to 4.8 % over N12's 4 %; the slowest setting is fixed by ff's 7.0 GHz edge. Three attempts in doc/notes/band-span-transconductance.md, band-span-tuning-share.md and band-span-base-header.md, named in the row's out_of_reach |
| `band_span_lock`: least band span over the tuning window, settings that reach into 7.0 to 8.0 GHz | block | >= 0.45 | 0.8146 / 0.6182 | 0.7222 / 0.5478 | 0.8904 / 0.7063 | GHz | transistors, vco deck, schematic | met |
| `dtc_settle`: full-scale code step settled to 0.5 LSB of delay | block | <= 0.8 | 0.4 / 0.4 | 0.6 / 0.7 | 0.1 / 0.3 | ns | transistors, dtc deck, schematic | met |
| `dtc_inl_bow`: DTC INL bow, the middle height of the fitted parabola | block | <= 0.7 | 0.04012 / 0.04215 | 0.171 / 0.2142 | 0.1114 / 0.1617 | ps | transistors, dtc deck, schematic | met |
| `dtc_t0_ib`: t0's change for ib -10 % and +10 %, the worse side, per % | reported | <= 0.12 | 6.092 / 5.819 | 8.912 / 8.406 | 3.96 / 3.822 | ps/% | transistors, dtc deck, schematic | missed everywhere; pending: reported: 3.82 ps/% at ff 125 C to 8.91 at ss -40 C against 0.12 (dtc deck on the bias block's ib_dtc, check run of 2db47e2): the start window hangs from vdd and the trip point is a fraction of vdd, so t0 follows ib and VDD (review-n5-dtc-t0) |
| `dtc_t0_vdd`: t0's change for the DTC's supply -10 mV and +10 mV, the worse side, per mV | reported | <= 0.12 | 0.6172 / 0.6883 | 0.9098 / 1.05 | 0.403 / 0.433 | ps/mV | transistors, dtc deck, schematic | missed everywhere; pending: reported: 0.40 ps/mV at ff -40 C to 1.05 at ss 125 C against 0.12 (same run), as stretch-dtc_t0_ib |
| `sampler_early`: sign for divd 2 ps early (0 = early) | block | <= 0 | 0 | 0 | 0 |  | transistors, sampler deck, schematic | met |
| `sampler_late`: sign for divd 2 ps late (1 = late) | block | >= 1 | 1 | 1 | 1 |  | transistors, sampler deck, schematic | met |
| `sampler_resolve`: REF edge to a valid latched sign, worst | block | <= 1 | 0.2229 | 0.2462 | 0.1871 | ns | transistors, sampler deck, schematic | met |
| `sampler_trim_range`: REF trim range from code 0 to code 63 (+-32 ps) | block | >= 64 | 83.79 | 75.82 | 82.58 | ps | transistors, sampler deck, schematic | met |
| `bias_settle_fast`: filtered bias outputs within 0.1 % of their final value after a supply ramp, fast held high | block | <= 2 | 0.9085 | 1.402 | 0.5773 | us | transistors, bias deck, schematic | met |
| `bias_release_step`: largest move of a filtered bias output in the 2 us after fast falls | block | <= 0.1 | 0.0216 | 0.01326 | 0.03593 | % | transistors, bias deck, schematic | met |
| `bias_line_shift`: fixed header's gate line with fast low less with fast high, the ring's headers on it | block | <= 5 | 0.1591 | 1.717 | -0.4656 | mV | transistors, bias deck, schematic | met |
| `kvco_lock`: K_vco at vmid of the setting nearest 7.98 GHz, the one the search locks in, at both temperature ends | reported | <= 100 | 3.49 / 2.607 | 3.352 / 2.442 | 3.366 / 2.56 | GHz/V | transistors, vco deck, schematic | met |
| `bias_seeds_high_edge`: least frequency of range 3, band 0 at vctrl VDD - 0.2 V, on the nominal bias and its two seeds of highest fixed header line | block | >= 8 | 12.45 / 11.65 | 9.081 / 8.512 | 16.92 / 15.66 | GHz | transistors, bias_seeds deck, schematic | met |
| `bias_seeds_low_edge`: greatest frequency of range 0, band 15 at vctrl 0.2 V, on the nominal bias and its two seeds of lowest fixed header line | block | <= 7 | 4.314 / 4.52 | 2.947 / 3.088 | 6.481 / 6.702 | GHz | transistors, bias_seeds deck, schematic | met |
| `bias_seeds_dtc_span`: least DTC span, code 255's delay less code 0's, on the nominal bias and its two seeds each of most and least ib_dtc | block | >= 160 | 307.6 / 308.8 | 439.3 / 441 | 200.5 / 201 | ps | transistors, bias_seeds deck, schematic | met |
| `bias_seeds_dtc_t0`: greatest code-0 delay on the same seeds: a code launched on REF's fall and settled in 0.8 ns leaves t0 plus one VCO period of codes (125.6 ps at 7.96 GHz) within 0.8 ns | block | <= 674 | 397 / 377.9 | 579.5 / 545.5 | 263 / 253.8 | ps | transistors, bias_seeds deck, schematic | met |
| `fractional_spur_dtc_seeds`: largest spur with SSC off at fractional input 1/64 after LMS, worst of 8 mismatch seeds of every DTC device | block | <= -35 | -43.77 | -36.89 | -42.55 | dBc | model, parameters from the block benches at the corner | met |
| `random_jitter_excess`: random jitter as random_jitter, with excess channel noise (NTNOI = 2) on every device: the kit's cards carry no noise parameters | block | <= 5 | 0.9919 | 1.285 | 0.908 | ps rms | model, from .noise with NTNOI = 2 | met |
| `xcheck_margin`: the model's margin without its T_ref/2 delay less fracpll's exact per-cycle margin, on the corner's own loop | block | -0.5 to 0.5 | 0.08325 | 0.05218 | 0.1283 | deg | model against fracpll | met |
| `xcheck_crossover`: the model's crossover without its delay against fracpll's exact per-cycle crossover, on the corner's own loop | block | -1 to 1 | -0.05042 | -0.03178 | -0.0842 | % | model against fracpll | met |
| `xcheck_jitter`: rj of the model against fracpll's on the same sources (its per-cycle loop gain, synthesizer_psd and rms_jitter) | block | -5 to 5 | 1.595 | 1.376 | 1.758 | % | model against fracpll | met |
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
Generated by `benches/datasheet.py` from the check run of commit 2db47e2 (.ci/run on a clean clone, empty HOME), 23 December 2026, verdict OPEN.

| Source (ps rms) | Budget | tt | ss | ff |
|---|---|---|---|---|
| ring devices, kit's cards | 1.5 | 0.4159 | 0.5731 | 0.3774 |
| tuning path (bias, vtoi, headers, R1), kit's cards | 1 | 0.5337 | 0.5528 | 0.5299 |
| pump, kit's cards | 0.8 | 0.09803 | 0.1324 | 0.07932 |
| DTC, kit's cards | 0.8 | 0.3515 | 0.5624 | 0.228 |
| total, kit's cards | 2.1 | 0.7688 | 0.9838 | 0.6939 |
| ring devices, NTNOI = 2 | 1.5 | 0.586 | 0.8059 | 0.5328 |
| tuning path (bias, vtoi, headers, R1), NTNOI = 2 | 1 | 0.6613 | 0.6846 | 0.6709 |
| pump, NTNOI = 2 | 0.8 | 0.1385 | 0.187 | 0.1121 |
| DTC, NTNOI = 2 | 0.8 | 0.429 | 0.7066 | 0.2788 |
| total, NTNOI = 2 | 2.1 | 0.9919 | 1.285 | 0.908 |
| ring figure of merit (dB), kit's cards |  | 166.8 | 165.7 | 167.7 |
| ring figure of merit (dB), NTNOI = 2 |  | 163.8 | 162.8 | 164.8 |
| DTC jitter an edge (ps rms) | 1 | 1.733 | 2.994 | 1.077 |
<!-- end of noise -->

With the start DAC of degenerated units the DTC's share is 0.35, 0.56 and
0.23 ps at tt, ss and ff (0.43, 0.71 and 0.28 ps with NTNOI = 2), within its
0.8 ps budget, and every source is within its budget. The tuning path takes
the largest share at tt and ff and the ring at ss. The DTC's jitter an edge
(the ramp's own channel noise over t0 and the bias output device) is still
over its 1 ps budget at tt and ss (pending `dtc-jitter-edge`). The total is
within a fifth of the 5 ps limit with the kit's cards and about a quarter of
it with NTNOI = 2, and inside the 4 ps stretch. The PFD and its reference buffer, the divider,
restore and obuf have no noise source in the estimate, and the sampler's noise
is drawn in the sampled model but not in `rj_ps` (pending `noise-pfd`,
`noise-divider`, `noise-sampler-rms`).

![phase noise by source at ss](plots/phase_noise_ss.png)

Output phase noise by source at ss, the worst corner for jitter (model, from
the loop and profiles that the model bench wrote at ss in the check run of
2db47e2; `benches/plot_phase_noise.py`).

## DTC gain and the fractional spur

The DTC's gain g (codes a VCO period) starts from the GAIN register's 112
codes, near the typical value, so its error at LMS start is the corner's
spread of the DTC's LSB against the VCO period. Both errors are taken in the
model's spur run at a = 1/64 (7.817 GHz) with SSC off, against that
frequency's ideal gain, which is about 2 % above the ideal gain at 7.98 GHz in
the table. The error after LMS and the spur are each the worst of 8 fixed
seeds. The last row puts the specification's 10 mV threshold offset on every
DTC device, 8 fixed seeds with the bias block nominal, each seed's code curve
from its own start levels and ramp on transistors (row
`fractional_spur_dtc_seeds`, `doc/notes/dtc-dac-mismatch.md`).

<!-- generated dtc-gain -->
Generated by `benches/datasheet.py` from the check run of commit 2db47e2 (.ci/run on a clean clone, empty HOME), 23 December 2026, verdict OPEN.

| Figure | tt | ss | ff |
|---|---|---|---|
| ideal gain at 7.98 GHz (codes a VCO period) | 103.5 | 72.23 | 159.5 |
| DTC LSB (ps) | 1.211 | 1.732 | 0.7869 |
| gain error at LMS start (%) | 5.999 | 51.82 | 31.19 |
| gain error after LMS, worst of 8 seeds (%) | 0.337 | 0.31 | 0.1382 |
| fractional spur at a = 1/64, worst of 8 seeds (dBc) | -51.52 | -50.98 | -52.36 |
| the same, worst of 8 mismatch seeds of the DTC (dBc) | -43.77 | -36.89 | -42.55 |
<!-- end of dtc-gain -->

## Power

The loop bench measures the supply current of every analog block together,
in the paired all-transistor runs with SSC on. The block decks print each
block's own power in their own state, which is not always the operating one,
as the second column says. Restore and vtoi are measured only inside the vco
deck's figure, and the output buffer, the filter's hold buffer and the
logic are not measured by themselves in a deck. The logic's power comes
from the flow (row `logic_power`, 1.139 mW at typical with SSC on), and the
goal `total_power_mw` adds it to the analog power: 4.47 mW at tt against
32, with the ring at range 0, band 0.

<!-- generated power -->
Generated by `benches/datasheet.py` from the check run of commit 2db47e2 (.ci/run on a clean clone, empty HOME), 23 December 2026, verdict OPEN.

| Block | Measured by | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|---|
| bias | bias deck, fast low | 0.06529 | 0.05176 | 0.08855 |
| PFD | pfd deck, zero-error cycle | 0.003881 | 0.003446 | 0.004761 |
| pump and UGA | cp deck, code 63, both currents dumped | 0.1496 | 0.1163 | 0.1998 |
| vtoi, ring, restore | vco deck, setting nearest 7.98 GHz, with the divider's and obuf's input stages | 3.682 / 4.421 | 3.731 / 3.125 | 5.237 / 5.288 |
| divider | div deck, scaled to 8 GHz | 0.03292 | 0.02986 | 0.03999 |
| DTC | dtc deck, code sweep | 0.1093 / 0.1086 | 0.07872 / 0.07875 | 0.1543 / 0.1525 |
| sampler | sampler deck, trim code 63 | 0.01247 | 0.009837 | 0.0167 |
| every analog block | loop bench, paired transistor runs, SSC on, at the bench's own ring setting | 3.326 | 3.866 | 5.9 |
<!-- end of power -->

The bias block is over its 50 uW budget at every corner (65.3 uW at tt, of
which about 33 uW is the fixed header's unit diode, pending `bias-power`), and
the tuning diode of vtoi draws 0.1 to 0.8 mA over the window, over its 150 uW
budget (pending `vtoi-power`). The analog total of 3.33 mW at tt, with the
ring at range 0, band 0 (the loop bench's own choice, the band with the least
capacitance), is a tenth of the 32 mW limit. A setting with more band
capacitance, which the logic's search can pick (pending `logic-search-rule`),
draws more.

## Tuning curves

Each plot shows the ring's 64 settings (4 ranges, 16 bands) at the window's
bottom (0.20 V), vmid and top (VDD - 0.20 V), with `fast` low and real loads,
at -40 C (solid) and 125 C (dashed). The grey band is 7.0 to 8.0 GHz. They
are transistors on the schematic, from the vco deck's logs in the check run
of 2db47e2 (`benches/plot_tuning.py`).

![tuning curves at tt](plots/vco_tuning_tt.png)
![tuning curves at ss](plots/vco_tuning_ss.png)
![tuning curves at ff](plots/vco_tuning_ff.png)

## Lock

The cold start below is the model around the RTL in Icarus at ss, the corner
with the longest lock (36.44 us, with ff). It was redrawn by
`benches/plot_cold_start.py` from the plant that the model bench wrote at ss
in the check run of 2db47e2, with the same RTL, and locks at 36.44 us, as the
check run's own cold start did (36.441 us). The steps are the bias settle,
the band search, the two hold-tap counts and the loop's close.

![cold start at ss](plots/cold_start_ss.png)

The settling runs below are the loop bench's (every block on transistors but
the ring and divider, which are behavioural and fitted at the corner, the
logic in d_cosim), from a phase step, in the check run of 2db47e2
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
run of 1024 cycles read by the timer. Figures from the check run of 2db47e2;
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
of commit 2db47e2 (`.ci/run` on a clean clone with an empty HOME, 23
December 2026), at tt, ss and ff. Pairs give -40 C / 125 C.

| Figure | Limit | tt, wl=1 | tt, wl=2 | ss, wl=1 | ss, wl=2 | ff, wl=1 | ff, wl=2 |
|---|---|---|---|---|---|---|---|
| lowest band frequency (GHz) | <= 7.0 | 4.000 / 4.290 | 3.999 / 4.289 | 2.729 / 2.926 | 2.728 / 2.926 | 6.028 / 6.381 | 6.027 / 6.379 |
| highest band frequency (GHz) | >= 8.0 | 13.195 / 12.131 | 13.168 / 12.108 | 9.641 / 8.892 | 9.620 / 8.875 | 17.860 / 16.236 | 17.822 / 16.208 |
| least band overlap (%) | >= 30 | 54.45 / 45.71 | 54.63 / 46.06 | 44.51 / 34.21 | 44.60 / 34.46 | 63.23 / 56.25 | 63.48 / 56.46 |
| DTC span (ps) | >= 160 | 308.2 / 309.1 | 310.5 / 311.6 | 439.8 / 441.6 | 442.4 / 444.5 | 200.8 / 201.1 | 202.4 / 202.9 |
| first stage, highest input (GHz) | >= 8.8 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 | >= 20 |

The first stage divides right over the whole sweep, whose top is 20 GHz, at
both loads. Doubling the wire loads moves every margin by little:

- The top band at ss 125 C falls from 8.892 to 8.875 GHz, 10.9 % above 8.0
  GHz where it was 11.2 %. Every ring frequency moves by 0.22 % or less.
- The lowest band edge, tightest at ff 125 C, moves from 6.381 to 6.379 GHz
  against 7.0.
- The least overlap rises by 0.1 to 0.4 points, and the DTC span grows by
  0.6 to 0.9 %.

The ring moves so little because its 219 fF of fixed load a stage and its band
capacitors dwarf a few tenths of a femtofarad a net. The doubling therefore
says little about a drawn ring, which runs at 0.45 to 0.8 of its schematic.
At 0.8 the top band at ss 125 C would reach 7.11 GHz (0.8 times the
schematic's 8.892 GHz), 11 % short of 8.0 GHz. To keep 8.0 GHz a drawn ring
needs a schematic top band of at least 10.0 GHz at ss 125 C, 12.5 % above
today's, and 17.8 GHz if it runs at 0.45 (pending row `ring-drawn-margin`).

## Not met

`signoff/pending` lists every figure not yet met and every part not yet
built, with its best figure and reason. CI prints it after each run. The
table below is that list as the run read it.

<!-- generated pending -->
Generated by `benches/datasheet.py` from the check run of commit 2db47e2 (.ci/run on a clean clone, empty HOME), 23 December 2026, verdict OPEN.

| Key | Best figure and reason |
|---|---|
| `dtcpll:spec:pfd_reset_pulse` | 25.3 ps at ss against 15 to 20 (19.7 tt, 15.3 ff): the two logic stages and the output pairs take about 13 ps of the loop at tt by themselves, and a starved stage that follows a current is 20 ps or more on reset_b's load; out of reach: the window's 1.33 end ratio is narrower than the kit's 1.77 between ss and ff, and the logic alone is about 17.7 ps at ss (doc/notes/pfd-reset-out-of-reach.md); three attempts in doc/notes/pfd-reset-bias-ratio.md, pfd-reset-copied-current.md and pfd-reset-output-delay.md, named in the row's out_of_reach |
| `dtcpll:spec:band_span` | 0.299 GHz at ss 125 C and 0.345 at ss -40 C over all 64 settings against 0.45 (check run of 41396ef), met at tt and ff: the slowest settings (2.9 to 3.2 GHz at ss 125 C), which no search chooses, span 10 % of their frequency; every setting that reaches into 7.0 to 8.0 GHz spans at least 0.548 GHz (row band_span_lock, met). Out of reach without spending binding rows: a 1.5 x tuning header meets it (0.452 GHz) but raises K_vco 40 %, moves the tt bandwidth to 4.271 of 4.4 MHz, the ss lock to 38.08 of 40 us and the pump step to 4.8 % over N12's 4 %; the slowest setting is fixed by ff's 7.0 GHz edge. Three attempts in doc/notes/band-span-transconductance.md, band-span-tuning-share.md and band-span-base-header.md, named in the row's out_of_reach |
| `bias-seeds-header-mismatch` | the bias_seeds rows draw mismatch on the bias block alone; vtoi and the ring's fixed headers, the other half of the header line's mirror, run nominal there, and no run yet puts both halves in one seed (the duty bench mismatches vtoi and the ring with the bias nominal, and retunes each seed to 7.96 GHz only) |
| `bias-uga-mismatch` | ib_uga, the beta multiplier's single-device PTAT output to the pump's servo and dump-follower amplifiers, spreads 24 to 38 % sigma over the bias_seeds bench's 32 seeds (1.0 to 28 uA against 7.6 to 13.4 nominal; check run of 41396ef), and no row reads the pump under that spread: the cp, cp_pulse and hold decks run the bias block nominal |
| `stretch-cp_mismatch_seeds` | reported: worst of 8 seeds 8.82 % tt, 6.73 % ss, 10.33 % ff at code 32 against 5 (check run of 41396ef; 5.97, 3.19, 7.94 with the proportional servo on an earlier bias block): the replica carries its own devices' offsets into the pump, not yet separated from the servo amplifier's; no attempt recorded yet |
| `stretch-dtc_t0_ib` | reported: 3.82 ps/% at ff 125 C to 8.91 at ss -40 C against 0.12 (dtc deck on the bias block's ib_dtc, check run of 2db47e2): the start window hangs from vdd and the trip point is a fraction of vdd, so t0 follows ib and VDD (review-n5-dtc-t0) |
| `stretch-dtc_t0_vdd` | reported: 0.40 ps/mV at ff -40 C to 1.05 at ss 125 C against 0.12 (same run), as stretch-dtc_t0_ib |
| `loop-run-time` | check run of 2db47e2 at a load of up to 17: tt 40.0 minutes and 51.3 core-minutes, ss 38.6 and 49.2, ff 40.4 and 59.3 (26.9 to 27.8 minutes and 35.5 to 44.3 core-minutes at 41396ef, before the start DAC of unit cells), against an aim of 25 minutes and 40 core-minutes a corner; signoff sim run alone gave tt 16.0 and 34.1 (934d719) and ff 17.6 and 37.3 (c75e9c4), so much of the wall time is CI's load (doc/notes/loop-run-time.md, ci-cut-ff-charge-tolerance.md) |
| `flow-run-time` | the flow bench takes 10.2 minutes and 31.5 core-minutes with six threads (signoff sim at 729e60a, load 4 to 8; 15.9 and 27.5 with two at 10aca53) against an aim of 8 and 10: detailed routing of about 10,000 ASAP7 cells, and the faults check reruns the bench after every other check (doc/notes/flow-first-run.md) |
| `logic-dtc-code-slvt` | the DTC code's half-cycle path (gain select and the 14 x 24 bit product to the falling-edge code register) misses by 0.89 ns at slow in RVT cells and 0.24 ns in LVT, so the logic is mapped to SLVT (+0.108 ns after routing, 0.113 mW of its 1.139 mW is leakage); the top 16 bits of the residue into the product, or the product registered on the rising edge, should let RVT meet it (doc/notes/flow-first-run.md) |
| `ci-time` | .ci/run on a clean clone of 2db47e2 with an empty HOME took 71.2 minutes and 526 core-minutes (spec check 58.6 minutes, the loop 49.2 to 59.3 core-minutes a corner, the model bench about 26 a corner, the dtc deck's six runs 8.2 to 12.5 minutes each, the flow 14.7 from minute 44.0 at six threads; faults check 11.5), and of 41396ef 52.8 minutes and 378 core-minutes, against the budget of 45 minutes, the aim of 30 and the aim of 240 core-minutes: the start DAC of unit cells (192 transistors where there were 53) lengthened every run that holds the DTC on transistors, the flow starts last in the locked order, and the faults check adds about 11 (doc/notes/ci-time.md) |
| `dtc-jitter-edge` | DTC jitter an edge 1.73, 2.99 and 1.08 ps rms at tt, ss and ff against 1 ps an edge (finding N23; N5 asked for 0.3); its share of rj 0.35, 0.56 and 0.23 ps, 0.43, 0.71 and 0.28 ps with NTNOI = 2, within its 0.8 ps budget (model bench, check run of 2db47e2; 3.64, 5.32 and 2.40 ps before the start DAC of degenerated units): the ramp's own channel noise over t0 and the bias output device (finding N23, after the release) |
| `power-blocks` | obuf, restore, the hold buffer and vtoi are not measured alone; the cp deck's power is at code 63 with both currents dumped, and the vco deck's at the setting nearest 7.98 GHz with the divider's and obuf's input stages (3.68 and 4.42 mW at tt -40 and 125 C, check run of 41396ef); the loop bench's 3.33 mW at tt is the analog total with the ring at range 0, band 0 (check run of 2db47e2); a setting with more band capacitance draws more |
| `top-netlist` | the IP has no top-level subcircuit joining its blocks and the logic; the datasheet's ports are those the loop bench's decks join |
| `bias-power` | 65.3 uW tt, 51.8 ss, 88.6 ff against 50 (bias deck, check run of 41396ef); 33 uW at tt is the fixed header's unit diode |
| `vtoi-power` | tuning diode 0.1 to 0.8 mA over the window, over the 150 uW budget |
| `icp-law-corners` | I_cp R1 departs from the VDD/R law by -7.2 % at ss and +4.4 % at ff (cp deck, code 32 at vmid: 60.58, 44.48, 82.97 uA, check run of 41396ef; -0.3 and +3.5 % before the bias block's unit-device build): the bias block's reference amplifier, whose offset follows its PTAT tail, puts ib_cp 3 % above the old law at tt and 3 % below it at ss, and the pump's transfer adds the rest; the calibration's code absorbs it |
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
| `hold-drive-ss` | the hold buffer sinks about 111 uA at ss against 100 (hold deck, check run of 41396ef) with no mismatch run |
| `mmd-dead-load` | the last divider cell's fo output drives nothing, a small dead load on its tsb node |
| `duty-ring-spread` | under mismatch the ring's setting for 7.96 GHz moves between seeds across ranges |
| `ring-drawn-margin` | the top band at ss 125 C with fast low is 8.892 GHz on the schematic (vco deck at ss 125 C, check run of 41396ef, 11.2 % over 8.0 GHz); at 0.8 of the schematic, as an extracted ring runs, 7.11 GHz against 8.0: a drawn ring needs 10.0 GHz on the schematic |
| `ring-ff-operating-point` | the ring's operating point does not converge at ff in range 0, band 0, at vctrl 0.50 and 0.535 V; the duty bench starts the nominal ring's runs with uic from fixed values and every seed's runs from the nominal's saved node voltages |
| `duty-run-time` | check run of 2db47e2: 9.4, 10.3 and 10.3 core-minutes at tt, ss and ff (6.1, 7.2 and 7.9 alone at ac39c73) against an aim of about 6 a corner: the 64 warm duty runs, nine cycles through obuf after 1.6 ns of settling (2.8 ns at ss), are still most of a corner (doc/notes/duty-bench-cost.md, ci-cut-duty-charge-tolerance.md) |
| `crossings-run` | crossings run of 94197ab (doc/notes/crossings.md): PFD reset pulse 34.8 ps at slow and cold; the div deck's operating point fails at slow and cold and it gives no figure with low passives; the sampler deck gives no figure at slow and cold; the cp deck gives none in either passive crossing; the last four benches of the fast-devices, high-passives crossing not recorded; none traced or mended yet |
| `crossings-passives` | tool: signoff sim --at rscale or cscale refuses a deck that does not name the scale, though its cells use it ("never uses {rscale}"); benches/crossings.py reruns the plain corner's deck with both scales replaced and prints its figures unjudged |
| `review-r3-trim-servo` | logic bench ssc_corner at 78861e4 on the ss plant of the check run of 13ec6b4 (the lowest loop gain after calibration), sampler offset +-15 ps: lol low, trim 13 to 56, lock 39.72 and 36.44 us and g within 1.96 % with jitter off; with the corner's 5.7 ps DTC jitter an edge g reaches 3.35 % (mean within 0.25 %) against 2 %, run as a listed miss that judges lol only (doc/notes/review-r3-ss-plant.md): sign-sign LMS walks g about 1 % rms with that jitter, as dtc-jitter-edge |
| `review-n5-dtc-t0` | t0's sensitivity is printed (rows dtc_t0_ib and dtc_t0_vdd) but t0 is not ratiometric: the threshold-replica top, tried three times, had 45 to 60 mV of headroom at ss 125 C and could not hold the top against the code pattern without breaking dtc_settle (doc/notes/dtc-t0-threshold-replica.md) |
| `noise-pfd` | the PFD and its reference buffer have no noise source in rj_ps; the model bench prints them as not measured, with the divider, restore and obuf |
| `noise-kit-cards` | the ring's figure of merit on the whole supply is 166.76, 165.73 and 167.75 dB at tt, ss and ff with the kit's cards, above the 165 dB or so a ring reaches; with NTNOI = 2 on every device it is 163.8, 162.8 and 164.8 dB and rj_excess_ps is 0.992, 1.285 and 0.908 ps (row random_jitter_excess, met; model bench, check run of 2db47e2) |
<!-- end of pending -->
