# Fault: the bias start-up's sense gate on pbias

The planted slip (`tests/faults/bias_sense_gate_on_pbias.patch`) ties the gate
of Nsense, the start-up's sense device in `blocks/bias.sp`, to pbias instead of
nbias. Nsense then no longer sees the core's current. After the supply ramp
kick ends near vdd, so Nkick keeps pulling pbias down. The PTAT mirrors then
run at 3 to 9 times their current and the copy of the fixed header's unit
reads almost nothing (ib_vtoi). The bias deck's start check reads `started = 0` at every corner and
row `bias_start` (at least 1) fails, which is the row the fault entry names.

| corner | started | ib_vtoi (uA) | ib_uga (uA) | kick (mV) |
|---|---|---|---|---|
| tt, clean | 1 | 49.17 | 9.85 | 39 |
| tt, slip | 0 | 0.058 | 56.40 | 697 |
| ss, clean | 1 | 34.45 | 11.00 | 29 |
| ss, slip | 0 | 1.43 | 35.53 | 643 |
| ff, clean | 1 | 72.63 | 9.83 | 64 |
| ff, slip | 0 | 0.0018 | 88.09 | 734 |

The currents are read after the slow (10 us) ramp. The clean figures are the
check run of 13ec6b4. The slip's are `signoff sim signoff/dtcpll.toml bias`
on a clone of 84d84e0 with the patch applied (the bias deck and block are the
same in both commits). Each corner took 0.6 to 0.7 wall minutes and 0.55 to
0.67 core-minutes at a load of 4 to 13. The deck ran to its end at each corner
and printed all its figures. Rows bias_settle_fast and bias_line_shift stay
met under the slip, and bias_release_step fails at tt (0.229 %) and ff
(11.6 %) against 0.1 %.

signoff's own fault run on a scratch clone (`signoff run --only faults`, with
this fault and the logic's) read bias_start as 0 at all three corners in 2.3
wall minutes at a load of about 20. That run was stopped before its end,
because it goes on to rerun every clean row for the comparison.
