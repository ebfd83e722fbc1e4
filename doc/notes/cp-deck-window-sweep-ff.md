# Pump deck's window sweep at ff

With the bias block's fixed header line and its `fast` charger, the pump
deck stopped at ff: the DC sweep of vctrl over the tuning window, at code 32
with UP on, found no operating point at its first point (0.2 V), after the
64-code scan at mid-supply had converged at every code. Gmin and source
stepping and the transient operating point all failed there, so
`cp_mismatch_vmid`, `cp_mismatch_window` and `cp_leak_hot` had no figure at ff
(signoff sim of 0347ba8).

## Fix

Each sweep now starts at mid-supply, where the scan's points converge, and
walks down to 0.2 V and up to VDD - 0.2 V in two DC sweeps, so every point
starts from its neighbour's solution. This is how the loop bench's pump fit
reaches the same kind of point. The seven points are put back in order
before the figures are taken.

## Runs

`signoff sim signoff/dtcpll.toml cp` on the change (commit after f06a9c6):

| corner | vmid mismatch (%) | window mismatch (%) | leakage at 125 C (nA) |
|---|---|---|---|
| tt | 0.0169 | 0.197 | 0.0038 |
| ss | 0.0567 | 0.755 | 0.0018 |
| ff | 0.0052 | 0.099 | 0.0076 |

At tt the deck before the change gave 0.0168 % and 0.197 %, so the sweep's
direction moves the figures by well under their margins. The worst
mismatch seed (reported) stays at 8.9, 6.4 and 10.5 %.
