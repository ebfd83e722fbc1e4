# eucspread-dtcpll

eucspread-dtcpll is the spread-spectrum transmit clock of a 16 Gb/s half-rate
serial link. It multiplies a 312.5 MHz reference to 8.000 GHz with a 0.5 %
down-spread triangle at 31.25 kHz, in a charge-pump fractional-N loop around a
three-stage ring oscillator on ASAP7 at 0.7 V. The divider alternates between
25 and 26 under a first-order delta-sigma modulator, and a constant-slope
digital-to-time converter (DTC) delays each divider edge by the modulator's
residue, so the phase detector sees almost none of the quantization error. A
sign-sign LMS loop sets the DTC's gain.

This is a pre-layout design on predictive models. Circuits are hand-written
ngspice subcircuits in `blocks/`, the logic is SystemVerilog in `rtl/`, and the
loop model is Python in `model/`.

## Block diagram

```
REF ─► pfd (ref buffer, tri-state PFD) ─UP/DN─► cp ──► lf ──vctrl──► vtoi ─┬─ fixed ─► ring ─► restore ─┬─► obuf ─► CLKP/CLKN
 │          ▲                      (cascoded,   (R1 C1 ∥ C2,     (V to I)  └─ tune ──►  (2-bit range, │            (20 fF each)
 │          │                       6-bit I_cp)  hold buffer)                         4-bit bands)   └─► mmd ─► div ─► dtc ─► divd
 │          └────────────────────────────────────────────────────────────────────────────────────────────────────────────┤
 └─► sampler (6-bit REF trim, sense amplifier, latched sign) ◄───────────────────────────────────────────────────────────┘
bias (VDD/R reference, 1 kHz low-pass with fast) ─► ib_cp ib_vtoi ib_uga ib_dtc vmid
logic (REF domain): sequencer, modulator, dithered DTC code, LMS, trim servo, SSC, lock, APB registers
```

The ring draws about 5 mA through two PMOS headers. The fixed header's gate
line comes from the bias block through a 1 kHz RC low-pass, and vctrl tunes
through a small parallel header (a fifth of the current), so neither the bias
core's noise nor a mirror's diode noise reaches the ring unfiltered. A 2-bit
range scales both headers beside the 16 capacitor bands. The pump's 6-bit
current follows VDD/R of the filter's resistor kind, and the logic calibrates
it from a K_vco count at the hold taps. The pump's replica servo integrates on
its own Miller capacitor, so UP and DN match within 0.8 % over the tuning
window at code 32 at every corner, the one code that the cp deck sweeps over
the window. At the higher codes that the calibration can pick the mismatch
is larger, and a one-off measurement on the pump's bias block put code 63
over the block's 5 % budget at ss. The output buffer has equal-depth true and complement
paths and an always-on duty-cycle corrector, which averages the two outputs
and feeds their difference back to the buffer's input bias. It is part of the
design and is never trimmed.

## Results

The figures below come from the check run of commit 2db47e2: `.ci/run` on a
clean clone with an empty HOME, 23 December 2026. pytest passed (797, with 6
listed misses), and `signoff run` ended `SIGNOFF OPEN` with every failed
item in `signoff/pending`. Every circuit figure is from transistors on the
schematic, since nothing is drawn on ASAP7. Model figures come from the sampled and linear model, with
parameters that the model bench measures on the block netlists at the same
corner in the same run. Temperature ends are -40 and 125 C, and the range
and DTC rows are read at both. `doc/datasheet.md` has every row of the
specification at every corner, generated from a whole run, with each
figure's source.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| lowest band frequency (GHz), -40 / 125 C | <= 7.0 | 4.000 / 4.290 | 2.729 / 2.926 | 6.028 / 6.381 | transistors, vco deck with `fast` low | met |
| highest band frequency (GHz), -40 / 125 C | >= 8.0 | 13.20 / 12.13 | 9.641 / 8.892 | 17.86 / 16.24 | transistors, vco deck | met, 11.2 % over at ss 125 C |
| least band overlap (%), -40 / 125 C | >= 30 | 54.4 / 45.7 | 44.5 / 34.2 | 63.2 / 56.2 | transistors, vco deck | met |
| the same three with wire loads doubled | as above | 4.289, 12.11, 46.1 | 2.926, 8.875, 34.5 | 6.379, 16.21, 56.5 | transistors, wl2 bench, worst end | met |
| random jitter, 10 kHz to 100 MHz (ps rms) | <= 5 (stretch 4) | 0.769 | 0.984 | 0.694 | model, from `.noise` and impulse sensitivity | met |
| the same with excess channel noise, NTNOI = 2 (ps rms) | <= 5 | 0.992 | 1.285 | 0.908 | model | met |
| fractional spur at a = 1/64, worst of 8 seeds (dBc) | <= -35 | -51.52 | -50.98 | -52.36 | model | met |
| the same, worst of 8 mismatch seeds of every DTC device (dBc) | <= -35 | -43.77 | -36.89 | -42.55 | model on transistor start levels and ramps | met, 1.9 dB to spare at ss |
| phase margin, worst pairing and draw (deg) | >= 55 | 65.96 | 66.99 | 63.74 | model | met |
| loop bandwidth at the worst count draw (MHz) | 3.6 to 4.4 at tt | 4.329 | | | model | met |
| lock from cold start (us) | <= 40 | 34.80 | 36.44 | 36.44 | model around the RTL in cocotb | met |
| DTC gain error before / after LMS (%) | reported | 6.00 / 0.34 | 51.82 / 0.31 | 31.19 / 0.14 | model, worst of 8 seeds after | |
| DTC span (ps), -40 / 125 C | >= 160 | 308.2 / 309.1 | 439.8 / 441.7 | 200.8 / 201.1 | transistors, dtc deck on the bias block's `ib_dtc` | met |
| DTC INL bow (ps), -40 / 125 C | <= 0.7 | 0.04 / 0.04 | 0.17 / 0.21 | 0.11 / 0.16 | transistors, dtc deck | met |
| DTC code settling (ns), -40 / 125 C | <= 0.8 | 0.4 / 0.4 | 0.6 / 0.7 | 0.1 / 0.3 | transistors, dtc deck | met |
| output duty at 7.96 GHz, 32 seeds, both window ends (%) | 47 to 53 | 48.83 to 52.04 | 48.36 to 51.35 | 48.94 to 52.27 | transistors, duty bench | met |
| bias block mismatch, 32 seeds: fastest setting's least / slowest setting's greatest frequency (GHz), worse end | >= 8.0 / <= 7.0 | 11.65 / 4.52 | 8.51 / 3.09 | 15.66 / 6.70 | transistors, bias_seeds bench | met |
| the same seeds: DTC t0 greatest / span least (ps), worse end | <= 674 / >= 160 | 397 / 308 | 580 / 439 | 263 / 201 | transistors, bias_seeds bench | met |
| loop locks (settling run), 1 = yes | 1 | 1 | 1 | 1 | transistors, behavioural ring and divider, RTL in d_cosim | met |
| model agreement over 80 cycles (%) | <= 20 | 7.08 | 8.79 | 7.15 | settling run against the model | met |
| every cycle's count right, paired runs | 1 | 1 | 1 | 1 | transistors, every block, RTL in d_cosim | met |
| correction sign, paired runs | 1 | 1 | 1 | 1 | transistors, every block, RTL in d_cosim | met |
| power, analog blocks with SSC on (mW), ring at range 0, band 0 at tt; a setting with more band capacitance, which the logic's search can pick, draws more | <= 32 at tt | 3.33 | 3.87 | 5.90 | transistors, paired runs at the loop bench's own setting | met |
| PFD reset pulse (ps) | 15 to 20 | 19.67 | 25.31 | 15.27 | transistors, pfd deck | missed at ss, out of reach |
| least span of all 64 settings (GHz), -40 / 125 C | >= 0.45 | 0.551 / 0.464 | 0.345 / 0.299 | 0.868 / 0.706 | transistors, vco deck | missed at ss, out of reach |
| logic bench: failures, cases | 0, >= 8 | 0, 35 | | | RTL in Icarus around the sampled model | met |
| routed logic: violations, setup and hold slack slow / fast (ns) | 0, >= 0 | 0; +0.108, +0.034 / +0.643, +0.020 | | | routed logic, OpenROAD flow at the slow and fast libraries, 5 % derate | met |
| logic power at 312.5 MHz, SSC on (mW) | reported | 1.139 | | | routed logic, activity from a gate-level run | |
| total power, analog and logic (mW), ring at range 0, band 0 | <= 32 | 4.47 | | | goal, the two rows above | met |

Jitter is worst at ss (0.984 ps, 1.285 ps with excess channel noise), where
the DTC's start delay is longest (448 ps in the dtc deck at ss -40 C against
193 ps at ff 125 C) and its ramp's noise with it. The DTC's jitter an edge
(finding N23, 1.1 to 3.0 ps against 1 ps) is the largest open item after the
release.

The loop's four rows are met at every corner. At ff the all-transistor decks
put a PWL corner every picosecond over the 60 to 200 ps after each reference
rise, so no step straddles the sampler's clock or data edge, and they run at
the default charge tolerance (`doc/notes/loop-ff-sampler-clock.md`,
`doc/notes/ci-cut-ff-charge-tolerance.md`). The settling run ends with the
80-cycle window that the model is compared over and judges lock on its last
16 cycles, 65 to 80.

The logic goes through the kit's stock OpenROAD-flow-scripts on ASAP7 by one
script (`flow/run`): synthesis through Yosys's `read_slang`, REF at 3.2 ns
and `div` as its own asynchronous clock at 1.33 ns, repair at the slow and
fast libraries, a 5 % on-chip derate, and timing at each corner with one
corner's libraries loaded. It needs SLVT cells for the DTC code's
half-cycle path (`doc/notes/flow-first-run.md`).

Four planted faults, each a patch in `tests/faults/`, are caught in every
sign-off run: R1 of the loop filter a decade low (`loop_bandwidth` 1.88 MHz,
phase margin 8.6 to 15.4 deg), the bias start-up's sense gate on the wrong
node (`bias_start` 0 at every corner), the LMS sign pipeline one cycle late
(14 logic cases fail) and the SDC's late derate written as 1.005
(`flow_derate` 0.5 %).

The bias block's own mismatch is judged by the `bias_seeds` bench: 32 fixed
seeds of 10 mV on every bias device, the ring's fastest and slowest settings
and the DTC at codes 0 and 255 on the seeds whose outputs sit furthest out.
The fixed header's unit diode sits in the block's VDD/R reference branch, and
every device that sets the header line or `ib_dtc` is a unit instance, so
the line moves 5.1 to 7.7 mV sigma and `ib_dtc` 4.8 to 5.9 %, and the four
rows are met at every corner and end (`doc/notes/bias-line-mismatch.md`).
`ib_uga`, the pump amplifiers' bias, still spreads 24 to 38 % (pending
`bias-uga-mismatch`).

The DTC's start DAC is judged under mismatch in the model bench: 8 fixed
seeds of 10 mV on every DTC device with the bias block nominal, each seed's
code curve from its own start levels and ramp on transistors, through the
spur run at a = 1/64 with LMS. Every bit is built of 2-LSB unit cells, each
its own instance over 0.15 V of source resistance, so a unit moves about 5 %
for 10 mV where a bit of one device moved 23 to 40 %. The worst seed gives
-43.77, -36.89 and -42.55 dBc at tt, ss and ff against -35; at ss that is
1.9 dB to spare (`doc/notes/dtc-dac-mismatch.md`).

Missed, and listed in `signoff/pending`: the PFD reset pulse at ss and the
span of all 64 band settings at ss, each out of reach after three recorded
attempts (`doc/notes/pfd-reset-out-of-reach.md`,
`doc/notes/band-span-tuning-share.md`), and CI's time budget. The release
run, `signoff run signoff/dtcpll.toml --release` on 38b19fb, ended `SIGNOFF
OPEN` with only those two rows open, each standing on its three attempts
(`doc/notes/release-run.md`). Nothing is signed off until a run ends
`SIGNOFF PASS`.

### CI time

| bench | wall (min) at tt, ss, ff | core-minutes |
|---|---|---|
| loop | 40.0, 38.6, 40.4 | 51.3, 49.2, 59.3 |
| model | 26.4, 25.2, 26.1 | 26.2, 26.0, 25.9 |
| duty | 16.3, 18.7, 18.7 | 9.4, 10.3, 10.3 |
| vco, six runs | 3.3 to 8.3 each | at most the wall time |
| dtc, six runs | 8.2 to 12.5 each | at most the wall time |
| wl2 | 4.7, 6.2, 3.9 | 5.9, 7.9, 4.8 |
| bias_seeds, six runs | 2.4 to 4.0 each | 2.0 to 2.5 each |
| div, cp, cp_pulse, sampler | 2.1 to 4.8 each | at most the wall time |
| logic | 4.8 | 7.3 |
| flow, six threads | 14.7 | 34.3 |

These come from the check run of 2db47e2 (`benches/run_times.py` on its run
folders), at a load of up to 17 on eight cores. `.ci/run` took 71.2 minutes
and 526 core-minutes: 58.6 minutes for the spec check, whose flow bench
starts last, at minute 44.0, and 11.5 for the faults check, which reruns the
flow and the model bench at tt. The start DAC of unit cells lengthened every
run that holds the DTC on transistors: the dtc deck and the model bench's
core-minutes about twice, the loop 1.3 to 1.4 times. The run of 41396ef took 52.8 minutes and 378
core-minutes. Both are over the 45-minute budget and the aims of 30 minutes
and 240 core-minutes (`ci-time`, `doc/notes/ci-time.md`). Every bench ended
within two thirds of its `minutes`; the model bench's time-out is now 60
minutes.

Phase noise by source at ss, the worst corner for jitter, from the model
bench at ss in the check run of 2db47e2 (`make sheet`,
`benches/plot_all.py`):

![phase noise by source at ss](doc/plots/phase_noise_ss.png)

Tuning curves at tt (vco deck, check run of 2db47e2); those at ss and ff,
the lock transients and the cold start are in the datasheet:

![tuning curves at tt](doc/plots/vco_tuning_tt.png)

The logic as routed by the stock OpenROAD flow (the flow bench at 10aca53; the run at six threads gave the same figures):

![routed logic](doc/plots/logic_routed.png)

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, which judges every
figure against the locked limits), ngspice 45 with its XSPICE code models and
Icarus Verilog's `ivlng` co-simulation library, Icarus Verilog 13, Yosys with
its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (platform asap7), and the ASAP7 kit under `$PDK_ROOT`; KLayout's
Python module (in `$PYTHON_EXE`) draws the routed logic. Both commands below
install the pinned Python packages of `requirements.txt` into the project's
own environment (`build/venv`, made with the machine's `python3 -m venv`), so a
system Python that refuses pip is never touched. The linear loop is
cross-checked against `fracpll` (pinned in `requirements.txt`), an independent
charge-pump PLL package, on the model bench's own loop and phase-noise profile
at each corner (rows `xcheck_margin`, `xcheck_crossover` and `xcheck_jitter`)
and in `tests/test_model_crosscheck.py`.

The main job runs the block decks and the model bench at the typical corner
through `signoff sim`, two at a time, then writes the datasheet's table for
that corner and its plots into `build/datasheet/` (27.9 minutes and 39 core-minutes at tt at 8cc6959, with the machine at a load of 7 to 15):

    make main

The tests and the whole sign-off (what `.ci/run` runs):

    make check

Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stay
in `signoff/pending`, a clean run ends `SIGNOFF OPEN`, and the list is printed
after it.

`make sheet RUN=build/signoff/dtcpll DESCRIPTION="..."` rewrites the
datasheet's generated tables and `doc/plots` from a whole sign-off run. Longer
runs are targets of their own, outside CI, with their results recorded in
`doc/notes/`:
- `make loop CORNER=tt`: the closed loop on transistors at one corner
  (16.0 minutes and 34.1 core-minutes at tt in `signoff sim` at 934d719 with the machine at a load of 5 to 18, and 31.1 minutes in the check run of d168b26).
- `make flow`: the logic through the OpenROAD flow alone, and `make
  flow-plot` for its picture (10.2 minutes and 31.5 core-minutes at six threads, `signoff sim` at 729e60a).
- `make lms-transistor`: the loop bench's ten transistor cycles with the DTC
  gain preset 20 % high and low (11.9 minutes and 20.6 core-minutes at tt, f45e7e7, `doc/notes/review-r2-transistor-run.md`).
- `make crossings`: each block's shortest bench at the crossed corners (slow
  and cold, fast and hot at the slow supply, the passives at one extreme
  against the transistors at the other).

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, with the reason for each device's size beside it |
| `benches/` | ngspice decks of the blocks (with the pulsed pump behind the PFD, `cp_pulse.sp`); the model bench (`model_bench.py`), the noise bench (`noise.py`), the loop bench (`loop.py`), the logic bench (`logic.py`), the duty bench (`duty.py`), the wire-load bench (`wl2.py`) and the crossings run (`crossings.py`) |
| `rtl/`, `tb/` | the logic, its cocotb cases around the sampled plant, and the Verilog of the loop benches |
| `flow/` | the logic's OpenROAD-flow-scripts configuration, its SDC, the script that runs the stock flow and reads its reports, and the activity bench for its power |
| `model/` | the linear loop, the sampled plant and model, noise integration, filter sizing |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | review table (`design_review.rst`), logic notes, design notes, plots |
| `tests/` | pytest for the measurement code, the model, the noise integration and the logic; `tests/faults/` holds the four planted faults, each a patch |
