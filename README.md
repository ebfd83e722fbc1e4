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

The figures below come from the check run of commit 3c50931: `.ci/run` on a
clean clone with an empty HOME, 21 December 2026. pytest passed (556, with 6
listed misses), and `signoff run signoff/dtcpll.toml` ran for 57 minutes
before the run was stopped by a restart of the shell that had started it,
so the vco, wl2, dtc and block decks and the duty bench at ff have no figure
from it. Rows without a figure from that run name the run they come from.
Every circuit figure is from transistors on the schematic (nothing is drawn
on ASAP7). Model figures come from the sampled and linear model, with
parameters that the model bench measures on the block netlists at the same
corner in the same run. Temperature ends are -40 and 125 C.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| highest band frequency at ss 125 C with `fast` low (GHz) | >= 8.0 | | 8.640 | | transistors, vco deck by hand at d0c037d | met, 8.0 % over |
| lowest / highest band frequency (GHz), -40 C | <= 7.0 / >= 8.0 | | 2.797 / 9.772 | 6.492 / 18.649 | transistors, vco deck by hand at d0c037d | met |
| least band overlap (%), -40 / 125 C | >= 30 | | 41.7 / 38.4 | 59.1 / 56.4 | transistors, vco deck by hand at d0c037d | met |
| random jitter, 10 kHz to 100 MHz (ps rms) | <= 5 (stretch 4) | 1.006 | 1.017 | 0.969 | model, from `.noise` and impulse sensitivity | met |
| the same with excess channel noise, NTNOI = 2 (ps rms) | <= 5 | 1.367 | 1.385 | 1.326 | model | met |
| fractional spur at a = 1/64, worst of 8 seeds (dBc) | <= -35 | -51.39 | -41.29 | -51.96 | model | met |
| phase margin, worst pairing and draw (deg) | >= 55 | 67.61 | 66.30 | 64.62 | model | met |
| loop bandwidth at the worst count draw (MHz) | 3.6 to 4.4 at tt | 4.179 (draws 4.022, 4.179) | 4.450 | 4.426 | model | met |
| lock from cold start (us) | <= 40 | 34.80 | 36.44 | 36.44 | model around the RTL in cocotb | met |
| DTC gain error before / after LMS (%) | reported | 6.52 / 0.23 | 48.50 / 0.75 | 31.39 / 0.58 | model, worst of 8 seeds after | |
| output duty at 7.96 GHz, 32 seeds, both window ends (%) | 47 to 53 | 48.84 to 52.04 | 48.40 to 51.31 | 48.94 to 52.28 (`signoff sim` of 0347ba8) | transistors, duty bench | met |
| every cycle's count right, paired runs | 1 | 1 | 1 | no figure | transistors, every block, RTL in d_cosim | pending at ff |
| correction sign, paired runs | 1 | 1 | 1 | no figure | transistors, every block, RTL in d_cosim | pending at ff |
| power, analog blocks with SSC on (mW) | <= 32 at tt | 3.31 | 4.02 | | transistors, paired runs | met |
| loop locks (settling run), 1 = yes | 1 | no figure | no figure | no figure | transistors, behavioural ring and divider, RTL in d_cosim | pending |
| model agreement over 80 cycles (%) | <= 20 | no figure | no figure | no figure | settling run against the model | pending |
| logic bench: failures, cases, reset unknowns, range flag | 0, >= 8, 0, 1 | 0, 31, 0, 1 | | | RTL in Icarus around the sampled model, logic bench at 1a5668c | met |
| flow rows | | | | | logic through OpenROAD | pending: not built |

Jitter is worst at ss (1.017 ps, 1.385 ps with excess channel noise). The
settling run now stops where the sampler's sense amplifier switches: at tt
at 221 ns in that run, and at ff in its pre-run. Its nodes hold well under a
femtocoulomb against ngspice's default charge tolerance of 10 fC, and the
ff pre-run's deck runs through at 1e-17 C, but the all-transistor runs at
that tolerance cost about four times as much, so it is not set yet
(`doc/notes/sampler-loop-charge-tolerance.md`). On the blocks before the
fixed header line's change the settling run locked at tt and ss and agreed
with the model within 6.91 % and 7.27 % (runs of 922f587 and 7cb4685).

The fixed header's filtered gate line now has its leakage off the megaohm
path (1.04 MOhm on 240 pF with a `fast` charger): it moves 2.95 mV at ss
between `fast` high and low (row `bias_line_shift`, bias deck at d0c037d),
and every deck that runs the tuning path runs it with `fast` low. K_vco of the
locking setting at tt is 3.06 GHz/V (model bench) and 3.01 GHz/V (loop bench)
against the 2.994 the filter was sized from. The hold-tap counts run 1792
cycles, so the calibrated gain stays within 5 % of the design whatever the
counts' phases, and the model judges the bandwidth at the worse of the two
extreme draws. The trim servo has one rule in the RTL and the model.

Missed, and listed in `signoff/pending`: the PFD reset pulse at ss, the span
of all 64 band settings at ss (settings no search chooses), the DTC deck with the bias block's
`ib` and real loads on `divd` (kept in its landed form, since that deck
named a subcircuit the sign-off's netlist does not carry),
the pump deck's operating point at ff with the new line and its charger in
the bias block, the loop's settling run, and CI's time. The wire-load bench
keeps its landed decks and meets its rows at ss on the new bias block
(`signoff sim` of 5a9dc28: top band 8.70 GHz, overlap 37.8 %, DTC span
442.7 ps, first stage 20 GHz).

### CI time

| bench | wall (min) at each corner | core-minutes |
|---|---|---|
| loop | 49.4 (tt), more than 57 (ss), 52.2 (ff) | 61.0 (tt), 39.5 (ff) |
| model | 29.2, 24.3, 30.9 | 27.1, 22.6, 28.4 |
| duty | 28.7 (tt), 23.2 (ss) | |
| logic | 4.1 (at 1a5668c, alone on a shared machine) | 8.0 |

These come from the check run of 3c50931 (`benches/run_times.py` on its run
folders), at a load of 15 to 20 on eight cores. `.ci/run` prints its own
wall time and core-minutes and this table for every bench. The whole run is
estimated at 90 to 100 minutes, against the 45-minute budget and the aim of
240 core-minutes (`ci-time`, `doc/notes/ci-time.md`).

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
15 minutes:

    make model

The tests and the whole sign-off (what `.ci/run` runs):

    make check

Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stay
in `signoff/pending`, a clean run ends `SIGNOFF OPEN`, and the list is printed
after it.

The closed loop on transistors at one corner stays a target of its own
(`make loop`): 26.5 minutes and 60.7 core-minutes at tt with the machine at a
load of 5 to 7 (run of 922f587), and 49.4 minutes in the check run of 3c50931
at a load of 15 to 20, its settling run and its paired all-transistor runs
side by side (`doc/notes/loop-run-time.md`).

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
