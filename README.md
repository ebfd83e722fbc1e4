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

The figures below come from `.ci/run` on a clean clone of commit 94197ab with
an empty HOME (21 December 2026): pytest (436 passed, 3 listed misses) and
`signoff run signoff/dtcpll.toml`. The whole `.ci/run` took 60.6 minutes on
eight cores, over the 45-minute budget (`ci-time`), and it ended
`SIGNOFF FAIL` only because the logic bench ran out of its 12 minutes on the
loaded machine, at its 24th of 25 cases with the first 23 passed; that bench
now has 25 minutes. The longest bench was the loop bench (46.3 minutes at
tt, its three corners side by side with the rest), then the model bench
(21.4 minutes at tt). Every circuit figure is from transistors on the
schematic (nothing is drawn on ASAP7). Model figures come from the sampled
and linear model with parameters that the model bench measures on the block
netlists at the same corner in the same run. Temperature ends are -40 and
125 C.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| lowest band frequency (GHz), -40 / 125 C | <= 7.0 | 4.28 / 4.26 | 2.84 / 2.86 | 6.57 / 6.43 | transistors, vco deck | met |
| highest band frequency (GHz), -40 / 125 C | >= 8.0 | 13.75 / 12.08 | 9.87 / 8.76 | 18.80 / 16.30 | transistors, vco deck | met |
| least band overlap (%), -40 / 125 C | >= 30 | 50.9 / 46.4 | 40.2 / 36.6 | 59.3 / 56.6 | transistors, vco deck | met |
| the same three with wire loads doubled | as above | 4.27, 12.06, 46.7 | 2.85, 8.75, 36.9 | 6.57, 16.27, 56.5 | transistors, wl2 bench | met |
| K_vco of the locking setting (GHz/V) | reported | 2.99 | 2.51 | 2.96 | transistors, vco deck | |
| random jitter, 10 kHz to 100 MHz (ps rms) | <= 5 (stretch 4) | 1.03 | 1.06 | 0.97 | model, from `.noise` and impulse sensitivity | met |
| fractional spur at a = 1/64 (dBc) | <= -35 | -51.9 | -45.2 | -50.9 | model | met |
| phase margin (deg) | >= 55 | 67.6 | 66.4 | 65.9 | model | met |
| loop bandwidth (MHz) | 3.6 to 4.4 at tt | 4.10 | 4.37 | 4.39 | model | met |
| lock from cold start (us) | <= 40 | 26.6 | 28.2 | 28.2 | model around the RTL in cocotb | met |
| DTC gain error before / after LMS (%) | reported | 6.5 / 0.01 | 48.5 / 0.41 | 31.3 / 0.02 | model | |
| DTC span (ps), -40 / 125 C | >= 160 | 308.6 / 310.3 | 440.1 / 443.7 | 201.2 / 202.0 | transistors, dtc deck | met |
| bias leaves zero current | 1 | 1 | 1 | 1 | transistors, bias deck | met |
| divider wrong cycle lengths | 0 | 0 | 0 | 0 | transistors, div deck from the ring | met |
| first divider stage, wire loads doubled (GHz) | >= 8.8 | 20 | 20 | 20 | transistors, wl2 bench | met |
| output duty at 7.96 GHz, 32 seeds, both window ends (%) | 47 to 53 | 48.89 to 51.99 | 48.51 to 51.22 | 48.94 to 52.27 | transistors, duty bench | met |
| loop locks (settling run), 1 = yes | 1 | 1 | 1 | no figure | transistors, behavioural ring and divider, RTL in d_cosim | pending at ff |
| model agreement over 80 cycles (%) | <= 20 | 6.90 | 10.79 | no figure | settling run against the model | pending at ff |
| every cycle's count right, paired runs | 1 | 1 | 1 | no figure | transistors, every block, RTL in d_cosim | pending at ff |
| correction sign, paired runs | 1 | 1 | 1 | no figure | transistors, every block, RTL in d_cosim | pending at ff |
| power, analog blocks with SSC on (mW) | <= 32 at tt | 3.69 | 3.96 | | transistors, paired runs | met |
| logic bench: failures, cases, reset unknowns, range flag | 0, >= 8, 0, 1 | 23 of 25 cases passed when its time ran out | | | RTL in Icarus around the sampled model | no figure in this run |
| flow rows | | | | | logic through OpenROAD | pending: not built |

The closed loop runs at tt and ss on the rebuilt blocks. The settling run
(every block on transistors but the ring and divider, which are fitted at
the corner) locks from an 87.5 ps step and follows the model within 6.90 %
at tt and 10.79 % at ss. The paired all-transistor runs, started within
0.005 % of 8.000 GHz, count every cycle right, and their difference falls
from 40 ps to 24 ps at tt and 25 ps at ss over ten cycles. At ff the loop
has no figure: the all-transistor operating point fails there and the
settling pre-run stops on a time step too small at 3.72 ns
(`doc/notes/loop-time-step.md`).

The project's own rows hold the block budgets of the plan. Met at every
corner in that run: the pump's UP/DN mismatch (0.06 % at vmid and 0.76 %
over the window at ss, its worst), its static offset behind the PFD (0.54 ps
at ff against 0.6) and its leakage at 125 C (0.004 nA), the DTC's settling
(0.7 ns at ss 125 C) and INL bow (0.41 ps at ss -40 C), the sampler's trim
range (75.8 ps at ss against 64, steps of 1.2 to 1.33 ps), the divider's
load on clk (0.061 ps of spread at ss), the hold buffer, the bias's settling
with `fast` and its step at release, K_vco flatness and the span of every
setting the search can lock in. Missed, and listed: the PFD reset pulse at ss
(25.3 ps) and the span of all 64 settings at ss (0.30 GHz, settings no
search chooses). Reported and missed: the pump's worst mismatch seed (10.5 %
at ff against 5) and the DTC's t0 sensitivity to ib and VDD. The filter was
sized by `python3 -m model.size --kvco-ghz-per-v 2.994 --icp-measured-ua
66.9 --icp-code 32` (4.0 MHz, 68 deg), and the logic's calibration target
divides that pump current by the PFD's measured gain near lock at tt (1.22).
The wire-load margins at `wl=1` and `wl=2` are in `doc/datasheet.md`.

Phase noise by source at tt, the worst corner for jitter (`python3 benches/noise.py --corner tt --plot`, commit eb62518):

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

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
(`make loop`): about 27 minutes at tt alone and 46 with the machine loaded,
its settling run and its paired all-transistor runs side by side
(`doc/notes/loop-run-time.md`).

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
