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
window at every corner. The output buffer has equal-depth true and complement
paths and an always-on duty-cycle corrector, which averages the two outputs
and feeds their difference back to the buffer's input bias. It is part of the
design and is never trimmed.

## Results

The figures below come from the check run of commit 13ec6b4: `.ci/run` on a
clean clone with an empty HOME, 21 December 2026. pytest passed (669, with 6
listed misses), and `signoff run signoff/dtcpll.toml` ended `SIGNOFF OPEN`:
every failed item is in `signoff/pending`. Every circuit figure is from
transistors on the schematic (nothing is drawn on ASAP7). Model figures come
from the sampled and linear model, with parameters that the model bench
measures on the block netlists at the same corner in the same run.
Temperature ends are -40 and 125 C; the range and DTC rows are read at both.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| lowest band frequency (GHz), -40 / 125 C | <= 7.0 | 4.221 / 4.177 | 2.799 / 2.789 | 6.495 / 6.318 | transistors, vco deck with `fast` low | met |
| highest band frequency (GHz), -40 / 125 C | >= 8.0 | 13.64 / 11.95 | 9.794 / 8.659 | 18.67 / 16.15 | transistors, vco deck | met, 8.2 % over at ss 125 C |
| least band overlap (%), -40 / 125 C | >= 30 | 51.3 / 48.0 | 42.7 / 38.9 | 59.6 / 56.8 | transistors, vco deck | met |
| the same three with wire loads doubled | as above | 4.220, 11.93, 48.2 | 2.799, 8.642, 39.2 | 6.493, 16.12, 57.0 | transistors, wl2 bench, worst end | met |
| random jitter, 10 kHz to 100 MHz (ps rms) | <= 5 (stretch 4) | 1.080 | 1.325 | 0.858 | model, from `.noise` and impulse sensitivity | met |
| the same with excess channel noise, NTNOI = 2 (ps rms) | <= 5 | 1.474 | 1.827 | 1.166 | model | met |
| fractional spur at a = 1/64, worst of 8 seeds (dBc) | <= -35 | -51.04 | -48.21 | -51.69 | model | met |
| phase margin, worst pairing and draw (deg) | >= 55 | 67.61 | 66.30 | 64.62 | model | met |
| loop bandwidth at the worst count draw (MHz) | 3.6 to 4.4 at tt | 4.180 (draws 4.022, 4.180) | 4.449 | 4.426 | model | met |
| lock from cold start (us) | <= 40 | 34.80 | 36.44 | 36.44 | model around the RTL in cocotb | met |
| DTC gain error before / after LMS (%) | reported | 6.28 / 0.50 | 52.59 / 0.40 | 30.99 / 0.25 | model, worst of 8 seeds after | |
| DTC span (ps), -40 / 125 C | >= 160 | 308.5 / 310.3 | 440.2 / 443.5 | 201.1 / 202.2 | transistors, dtc deck on the bias block's `ib_dtc` | met |
| DTC INL bow (ps), -40 / 125 C | <= 0.7 | 0.23 / 0.07 | 0.43 / 0.40 | 0.003 / 0.08 | transistors, dtc deck | met |
| DTC code settling (ns), -40 / 125 C | <= 0.8 | 0.4 / 0.5 | 0.6 / 0.7 | 0.4 / 0.6 | transistors, dtc deck | met |
| output duty at 7.96 GHz, 32 seeds, both window ends (%) | 47 to 53 | 48.83 to 52.04 | 48.36 to 51.36 | 48.94 to 52.28 | transistors, duty bench | met |
| loop locks (settling run), 1 = yes | 1 | 1 | 1 | 1 | transistors, behavioural ring and divider, RTL in d_cosim | met |
| model agreement over 80 cycles (%) | <= 20 | 7.18 | 8.13 | 7.18 | settling run against the model | met |
| every cycle's count right, paired runs | 1 | 1 | 1 | 1 | transistors, every block, RTL in d_cosim | met |
| correction sign, paired runs | 1 | 1 | 1 | 1 | transistors, every block, RTL in d_cosim | met |
| power, analog blocks with SSC on (mW) | <= 32 at tt | 3.30 | 3.99 | 5.14 | transistors, paired runs | met |
| PFD reset pulse (ps) | 15 to 20 | 19.67 | 25.31 | 15.27 | transistors, pfd deck | missed at ss, pending |
| logic bench: failures, cases | 0, >= 8 | 0, 31 | | | RTL in Icarus around the sampled model | met |
| flow rows | | | | | logic through OpenROAD | pending: not built |

Jitter is worst at ss (1.325 ps, 1.827 ps with excess channel noise), where
the DTC's start delay is longest (399 ps in the dtc deck at ss 125 C against
233 ps at ff -40 C) and its ramp's noise with it; the DTC's jitter an edge
(finding N23) comes after the release.

The loop's four rows are met at every corner. At ff the all-transistor decks
put a PWL corner every picosecond over the 60 to 200 ps after each reference
rise, so no 2 ps step straddles the sampler's clock or data edge, whose sense
amplifier's nodes hold under a femtocoulomb; they then run through at a
charge tolerance of 1e-15 C (`doc/notes/loop-ff-sampler-clock.md`). The
settling run ends with the 80-cycle window that the model is compared over
and judges lock on its last 16 cycles, 65 to 80.

The fixed header's filtered gate line has its leakage off the megaohm path
(1.04 MOhm on 240 pF with a `fast` charger): it moves 1.33, 2.95 and 0.56 mV
at tt, ss and ff between `fast` high and low (row `bias_line_shift`), and
every deck that runs the tuning path runs it with `fast` low and real loads:
`clk` into the divider's and obuf's input stages, `divd` into the sampler and
the PFD's divd inverters, the DTC on the bias block's `ib_dtc`. The wire-load
bench runs in that state too. The hold-tap counts run 1792 cycles, so the
calibrated gain stays within 5 % of the design whatever the counts' phases,
and the model judges the bandwidth at the worse of the two extreme draws.
The trim servo has one rule in the RTL and the model.

Missed, and listed in `signoff/pending`: the PFD reset pulse at ss, the span
of all 64 band settings at ss (0.310 GHz against 0.45, settings no search
chooses), and CI's aim of 240 core-minutes.

### CI time

| bench | wall (min) at tt, ss, ff | core-minutes |
|---|---|---|
| loop | 24.9, 23.1, 35.3 | 33.9, 32.5, 53.5 |
| duty | 17.1, 14.6, 16.8 | 9.7, 8.4, 11.0 |
| model | 10.7, 10.0, 10.5 | 11.4, 10.6, 11.2 |
| vco, six runs | 4.5 to 7.8 each | at most the wall time |
| dtc, six runs | 4.3 to 7.4 each | at most the wall time |
| wl2 | 4.9, 6.1, 3.9 | 6.3, 8.3, 5.2 |
| div, cp, cp_pulse, sampler | 2.1 to 4.6 each | at most the wall time |
| logic | 3.7 | 4.7 |

These come from the check run of 13ec6b4 (`benches/run_times.py` on its run
folders), at a load of 12 to 14 on eight cores for its first 35 minutes.
`.ci/run` took 39.1 minutes and 296 core-minutes, inside the 45-minute budget
and 56 core-minutes over the aim of 240 (`ci-time`, `doc/notes/ci-time.md`).
Every bench ended within half its `minutes`. The loop bench at ff is the
longest path, and the loop bench takes 120 of the core-minutes.

Phase noise by source at ss, the worst corner for jitter, drawn from the
loop and profiles of the model bench at ss in the check run of 3c50931
(`python3 benches/plot_phase_noise.py`):

![phase noise by source at ss](doc/plots/phase_noise_ss.png)

Tuning curves at tt (vco deck, commit 75a8904):

![tuning curves at tt](doc/plots/vco_tuning_tt.png)

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, which judges every
figure against the locked limits), ngspice 45 with its XSPICE code models and
Icarus Verilog's `ivlng` co-simulation library, Icarus Verilog 13, Yosys, and
the ASAP7 kit under `$PDK_ROOT`. Both commands below install the pinned
Python packages of `requirements.txt` into the project's own environment
(`build/venv`, made with the machine's `python3 -m venv`), so a system Python
that refuses pip is never touched. The linear loop is cross-checked against
`fracpll` (pinned in `requirements.txt`), an independent charge-pump PLL
package, on the model bench's own loop and phase-noise profile at each corner
(rows `xcheck_margin`, `xcheck_crossover` and `xcheck_jitter`) and in
`tests/test_model_crosscheck.py`.

The main job, the model bench at the typical corner through `signoff` (block
decks, the noise bench, the sampled model and a cold start through the RTL),
then the phase noise by source as `doc/plots/phase_noise_tt.png`, in about
10 minutes:

    make model

The tests and the whole sign-off (what `.ci/run` runs):

    make check

Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stay
in `signoff/pending`, a clean run ends `SIGNOFF OPEN`, and the list is printed
after it.

The closed loop on transistors at one corner stays a target of its own
(`make loop`): 14.5 minutes and 32.5 core-minutes at tt with the machine at a
load of 2 to 5 (signoff sim of b77b70a), and 24.9 minutes in the check run of
13ec6b4 at a load of 12 to 14, its settling run and its paired
all-transistor runs side by side (`doc/notes/loop-run-time.md`).

Each block's shortest bench at the crossed corners (slow and cold, fast and
hot at the slow supply, the passives at one extreme against the transistors
at the other) is a target of its own, outside CI:

    make crossings

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, with the reason for each device's size beside it |
| `benches/` | ngspice decks of the blocks (with the pulsed pump behind the PFD, `cp_pulse.sp`); the model bench (`model_bench.py`), the noise bench (`noise.py`), the loop bench (`loop.py`), the logic bench (`logic.py`), the duty bench (`duty.py`), the wire-load bench (`wl2.py`) and the crossings run (`crossings.py`) |
| `rtl/`, `tb/` | the logic, its cocotb cases around the sampled plant, and the Verilog of the loop benches |
| `model/` | the linear loop, the sampled plant and model, noise integration, filter sizing |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | review table (`design_review.rst`), logic notes, design notes, plots |
| `tests/` | pytest for the measurement code, the model, the noise integration and the logic |
