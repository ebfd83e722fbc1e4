# Static offset of the pump behind the PFD

The pulsed bench (`benches/cp_pulse.sp`) drives the pump at code 32 from the PFD
with ref and divd in phase and integrates the current into vctrl, held at vmid,
over a settled cycle. The limit is 0.6 ps of net charge over I_cp, about 44 aC
at 73 uA.

With ideal drives (20 ps pulses with 8 ps edges, UP and DN together) the pump
gives -8 aC a cycle, and UP or DN alone each fall about 100 aC short of I_cp
times the width, so injection and feedthrough cancel between the two sides. The
offset comes from the PFD's edges. The PMOS steering switch conducts only while
upb is below mid_p less its threshold, about 0.13 V, and the NMOS one while dn
is above mid_n plus its threshold, about 0.55 V. On the PFD's edges the PMOS
switch opens about 1.6 ps ahead of the NMOS one and closes about 2.5 ps ahead of
it, so DN wins although UP's pulse at VDD/2 is 0.5 ps wider.

## Attempts

All at tt, one settled zero-error cycle of the PFD-driven deck, with the PFD of
this tree (reset pulse 19.8 ps at tt).

1. lvt steering switches, 16 fins each way (the first build's): -143 aC,
   -1.96 ps.
2. slvt steering switches, 16 fins each way, replica switches likewise: -100 aC,
   -1.37 ps. The lower thresholds move both switching points towards the middle
   of the swing.
3. PMOS switches of 12 fins (replica 3): -124 aC. Of 24 fins (replica 6):
   -58 aC, 0.79 ps. A wider PMOS switch carries the whole current at a
   smaller overdrive, so it conducts over more of its gate's edge.
4. PMOS switches of 32 fins (replica 8), NMOS 16: -20 aC, 0.28 ps at 73 uA.

## Result

The pump as built (attempt 4, then 2 uA a code) gives, from `signoff sim
signoff/dtcpll.toml cp_pulse` on 2026-12-21:

| corner | net charge a cycle | I_cp from the late cycle | offset | reset pulse |
|---|---|---|---|---|
| tt | +28.9 aC | 59.2 uA | +0.49 ps | 19.9 ps |
| ss | -11.3 aC | 46.7 uA | -0.24 ps | 25.4 ps |
| ff | +43.1 aC | 80.3 uA | +0.54 ps | 15.6 ps |

The margin at ff is small. The figure moves with the PFD's edges, so the pulsed
bench must be rerun when the PFD changes. The wider PMOS pair also loads up and
upb with about twice the gate of dn and dnb.
