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

The figures below come from `.ci/run` on a clean clone of commit 0e7a40b with
an empty HOME (20 December 2026): pytest (391 passed, 3 listed misses) and
`signoff run signoff/dtcpll.toml`. The whole `.ci/run` took 46.5 minutes on
eight cores, over the 45-minute budget; a later run on commit 479ec4f, which
only moved a raw-file reader, gave the same loop figures in 42.0 minutes
(listed as `ci-time`). The longest
bench was the loop bench (34.4 minutes at tt, its three corners side by side
with the rest), then the duty bench at tt (19 minutes). Every circuit figure
is from transistors on the schematic (nothing is drawn on ASAP7). Model figures come from the sampled and
linear model with parameters that the model bench measures on the block
netlists at the same corner in the same run. The run ended `SIGNOFF OPEN`:
every item it found open is in `signoff/pending`. Temperature ends are -40
and 125 C.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| lowest band frequency (GHz), -40 / 125 C | <= 7.0 | 4.28 / 4.26 | 2.84 / 2.86 | 6.57 / 6.43 | transistors, vco deck | met |
| highest band frequency (GHz), -40 / 125 C | >= 8.0 | 13.75 / 12.08 | 9.87 / 8.76 | 18.80 / 16.30 | transistors, vco deck | met |
| least band overlap (%), -40 / 125 C | >= 30 | 50.9 / 46.4 | 40.2 / 36.6 | 59.3 / 56.6 | transistors, vco deck | met |
| K_vco of the locking setting (GHz/V) | reported | 2.99 | 2.51 | 2.96 | transistors, vco deck | |
| random jitter, 10 kHz to 100 MHz (ps rms) | <= 5 (stretch 4) | 1.04 | 1.07 | 0.99 | model, from `.noise` and impulse sensitivity | met |
| tuning-path frequency noise at 1 MHz (Hz/rtHz) | <= 50 (plan) | 38.0 | 38.9 | 39.8 | model bench, `.noise` | met |
| ring L(1 MHz) at 8 GHz (dBc/Hz) | <= -90 (plan) | -94.4 | -92.1 | -96.2 | model bench, impulse sensitivity | met |
| fractional spur at a = 1/64 (dBc) | <= -35 | -51.8 | -46.3 | -53.2 | model | met |
| phase margin (deg) | >= 55 | 67.6 | 66.6 | 66.1 | model | met |
| loop bandwidth (MHz) | 3.6 to 4.4 at tt | 4.17 | 4.08 | 4.60 | model | met |
| lock from cold start (us) | <= 40 | 26.6 | 28.2 | 28.2 | model around the RTL in cocotb | met |
| DTC gain error before / after LMS (%) | reported | 6.4 / 0.09 | 47.8 / 0.22 | 31.3 / 0.11 | model | |
| DTC span (ps), -40 / 125 C | >= 160 | 308.7 / 311.4 | 440.3 / 444.7 | 201.7 / 202.9 | transistors, dtc deck | met |
| bias leaves zero current | 1 | 1 | 1 | 1 | transistors, bias deck | met |
| divider wrong cycle lengths | 0 | 0 | 0 | 0 | transistors, div deck from the ring | met |
| logic bench: failures, cases, reset unknowns, range flag | 0, >= 8, 0, 1 | 0, 25, 0, 1 | | | RTL in Icarus around the sampled model | met |
| output duty at 7.96 GHz, 32 seeds (%) | 47 to 53 | 47.24 to 53.81 | no figure | no figure | transistors, duty bench | pending |
| loop locks (settling run), 1 = yes | 1 | 1 | 1 | no figure | transistors, behavioural ring and divider, RTL in d_cosim | pending at ff |
| model agreement over 80 cycles (%) | <= 20 | 6.22 | 8.02 | no figure | settling run against the model | pending at ff |
| every cycle's count right, paired runs | 1 | 1 | 1 | no figure | transistors, every block, RTL in d_cosim | pending at ff |
| correction sign, paired runs | 1 | 1 | 1 | no figure | transistors, every block, RTL in d_cosim | pending at ff |
| power, analog blocks with SSC on (mW) | <= 32 at tt | 3.53 | 3.83 | | transistors, paired runs | met |
| flow rows | | | | | logic through OpenROAD | pending: not built |

The closed loop now runs at tt and ss on the final sizes. The settling run
(every block on transistors but the ring and divider, which are fitted at
the corner) locks from an 87.6 ps step and follows the model within 6.22 %
at tt and 8.02 % at ss. The paired all-transistor runs, started within
0.004 % of 8.000 GHz, count every cycle right, and their difference falls
from 40 ps to 23 ps at tt and 25 ps at ss over ten cycles. At ff the loop
has no figure: its settling run stops on a time step too small at the
bench's 3 ps limit, and its +20 ps paired run at 2 ps, each about 51.5 ps
after a reference edge (`doc/notes/loop-time-step.md`). What made the runs
go through was in the circuit and the decks: wire loads on the divider's stack nodes, the
static levels tied through resistors instead of sources, start states for
the divider and the PFD with the all-transistor operating point carried from
deck to deck (`doc/notes/loop-divider-operating-point.md`), and a reference
edge for every divider edge of the start-up
(`doc/notes/loop-reference-pairing.md`).

The project's own rows hold the block budgets of the plan. Met at every
corner: the hold buffer, the bias's settling with `fast` (1.30 us at ss) and
its step at release (0.05 % at ff), K_vco flatness (24.8 % at ss -40 C against
30), the span of every setting the search can lock in (0.575 GHz at ss 125 C),
the pump's mismatch at vmid (2.57 % at ss) and the sampler's sign and resolve
time. Missed, and listed: the PFD reset pulse at ss (25.3 ps), the pump's
mismatch over the window (10.8 % at tt), the span of all 64 settings at ss
(0.30 GHz, settings no search chooses), DTC settling at ss 125 C (0.9 ns) and
INL bow at 125 C (0.95 ps), and the sampler's trim range at tt and ff. The
filter was sized by `python3 -m model.size --kvco-ghz-per-v 2.994
--icp-measured-ua 66.9 --icp-code 32` (4.0 MHz, 68 deg), and the logic's
calibration target divides that pump current by the PFD's measured gain near
lock at tt (1.22).

Phase noise by source at tt, the worst corner for jitter (`python3 benches/noise.py --corner tt --plot`, commit eb62518):

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

Tuning curves at tt (vco deck, commit 75a8904):

![tuning curves at tt](doc/plots/vco_tuning_tt.png)

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, which judges every
figure against the locked limits), ngspice 45 with its XSPICE code models and
Icarus Verilog's `ivlng` co-simulation library, Icarus Verilog 13, Yosys, and
the ASAP7 kit under `$PDK_ROOT`. Python packages are installed from
`requirements.txt` by both commands below. The linear loop is cross-checked
in `tests/test_model_crosscheck.py` against `fracpll` (pinned in
`requirements.txt`), an independent charge-pump PLL package.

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
(`make loop`): about 34 minutes at tt with the machine loaded, its settling
run and its paired all-transistor runs side by side
(`doc/notes/loop-run-time.md`).

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, with the reason for each device's size beside it |
| `benches/` | ngspice decks of the blocks; the model bench (`model_bench.py`), the noise bench (`noise.py`), the loop bench (`loop.py`) and the logic bench (`logic.py`) |
| `rtl/`, `tb/` | the logic, its cocotb cases around the sampled plant, and the Verilog of the loop benches |
| `model/` | the linear loop, the sampled plant and model, noise integration, filter sizing |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | review table (`design_review.rst`), logic notes, design notes, plots |
| `tests/` | pytest for the measurement code, the model, the noise integration and the logic |
