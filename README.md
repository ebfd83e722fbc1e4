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

RESULTS_TABLE

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command, which judges every
figure against the locked limits), ngspice 45 with its XSPICE code models and
Icarus Verilog's `ivlng` co-simulation library, Icarus Verilog 13, Yosys, and
the ASAP7 kit under `$PDK_ROOT`. Python packages are installed from
`requirements.txt` by both commands below.

The main job, the closed loop at the typical corner through `signoff`, which
writes its lock transient to `docs/plots/lock_tt.png`:

    make loop

The tests and the whole sign-off (what `.ci/run` runs):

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
| `docs/` | review table, design notes, plots |
| `tests/` | pytest for the measurement code, the model and the logic |
