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
REF ─► pfd (ref buffer, tri-state PFD) ─UP/DN─► cp ──► lf ──vctrl──► vtoi ─► ring ─► restore ─┬─► obuf ─► CLKP/CLKN
 │          ▲                         (cascoded,   (R1 C1 ∥ C2,    (V to I)  (4-bit   (AC-coupled │            (20 fF each)
 │          │                          4-bit I_cp,  hold buffer)             bands)   restorer)  └─► mmd ─► div ─► dtc ─► divd
 │          └─────────────────────────────────────────────────────────────────────────────────────────────────────────┤
 └─► sampler (6-bit REF trim, sense amplifier, latched sign) ◄──────────────────────────────────────────────────────────┘
bias ─► ib_cp ib_vtoi ib_uga ib_dtc vmid        logic (REF domain) ─► p[3:0] to mmd, code[7:0] to dtc
```

## Results

The figures below come from `signoff run signoff/dtcpll.toml` on a clean
clone of commit 95a1dd5 (2026-12-20), the run that `.ci/run` makes. Every
circuit figure is from transistors on the schematic (nothing is drawn on
ASAP7); the model rows are not built yet. `signoff/pending` lists each row
that is not met or not built, with its reason. Commits after that run changed
the loop bench in two ways, both re-checked on its output files: the settling
run no longer retries a smaller step limit (which only ff needed), and the
correction sign is judged from the loop's proportional take-out of the error
rather than from the error shrinking, so a small frequency error at the start
does not hide the correction.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| lowest band frequency (GHz), -40 / 125 C | <= 7.0 | 3.61 / 4.04 | 2.27 / 2.59 | 5.84 / 6.37 | transistors, vco deck | met |
| highest band frequency (GHz), -40 / 125 C | >= 8.0 | 13.55 / 12.72 | 9.56 / 9.10 | 18.75 / 17.24 | transistors, vco deck | met |
| least band overlap (%), -40 / 125 C | >= 30 | 63.3 / 52.6 | 58.1 / 44.2 | 68.6 / 59.9 | transistors, vco deck | met |
| DTC span (ps), -40 / 125 C | >= 160 | 308.7 / 311.4 | 440.3 / 444.7 | 201.7 / 202.9 | transistors, dtc deck | met |
| bias leaves zero current | 1 | 1 | 1 | 1 | transistors, bias deck | met |
| divider wrong cycle lengths | 0 | 0 | 0 | 0 | transistors, div deck from the ring | met |
| first divider stage fmax (GHz) | >= 8.8 (reported) | >= 20 | >= 20 | >= 20 | transistors, div deck (sweep top) | met |
| loop settles and holds lock | 1 | 1 (88 ps step, -4.7 ps mean after) | 1 (88 ps, 0.6 ps) | no figure | settling run: fitted oscillator and divider, other blocks transistors | met at tt and ss, ff pending |
| loop divides as the modulator asks | 1 | 1 (10 cycles, 1 ps step limit) | 1 | no figure | transistor run, ten reference cycles | met at tt and ss, ff pending |
| loop corrects a phase error with the right sign | 1 | 1 (7 ps step, VCO 0.6 % slow, vctrl +2.2 mV) | 1 (9.7 ps step, vctrl +0.56 mV) | no figure | transistor run, ten reference cycles | met at tt and ss, ff pending |
| output duty at 7.96 GHz, 32 seeds (%) | 47 to 53 | 47.93 to 53.84 | no figure | 48.42 to 53.53 | transistors, duty bench | pending |
| power with SSC on (mW) | <= 32 | 1.86 with SSC off | | | transistor run | pending: SSC not built |
| random jitter, spur, phase margin, bandwidth, lock time, model agreement | | | | | model | pending: not built |
| logic bench and flow rows | | | | | logic | pending: not built |

The project's own rows hold the block budgets of the plan: the PFD reset pulse
(19.7, 25.3 and 15.3 ps at tt, ss and ff against 15 to 20), the pump's UP/DN
mismatch at vmid (4.7, 13.6 and 0.7 % against 3) and over the window (23.6,
29.2 and 8.2 % against 5), the hold buffer (settled within 0.77 us, within
0.5 mV of vmid, steps of 44 to 52 mV), the sampler (right sign 2 ps either
side, resolved within 0.21 ns, trim range 63.1, 103.6 and 36.5 ps against 64),
the DTC code settling (0.9 ns at ss 125 C against 0.8) and INL bow (0.95 ps at
ff 125 C against 0.7), and K_vco flatness (20.1 % against 30). The loop was
sized by `python3 -m model.size --kvco-ghz-per-v 6.6 --icp-ua 20`: 4.0 MHz
bandwidth and 68 deg of margin at tt.

![lock transient at tt](doc/plots/lock_tt.png)
![tuning curves at tt](doc/plots/vco_tuning_tt.png)

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, which judges every
figure against the locked limits), ngspice 45 with its XSPICE code models and
Icarus Verilog's `ivlng` co-simulation library, Icarus Verilog 13, Yosys, and
the ASAP7 kit under `$PDK_ROOT`. Python packages are installed from
`requirements.txt` by both commands below.

The main job, the closed loop at the typical corner through `signoff`, which
writes its lock transient to `doc/plots/lock_tt.png` (about 45 minutes on
one core, see `doc/notes/loop-run-time.md`):

    make loop

The tests and the whole sign-off (what `.ci/run` runs, about an hour and a
half on eight cores, most of it the three corners of the loop bench):

    make check

Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stay
in `signoff/pending`, a clean run ends `SIGNOFF OPEN`, and the list is printed
after it.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, with the reason for each device's size beside it |
| `benches/` | ngspice decks of the blocks, and the loop bench (`loop.py`) with its edge-log reader |
| `rtl/`, `tb/` | the logic, its cocotb test, and the Verilog of the loop benches |
| `model/` | the linear loop model that sizes the filter |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | review table, design notes, plots |
| `tests/` | pytest for the measurement code, the model and the logic |
