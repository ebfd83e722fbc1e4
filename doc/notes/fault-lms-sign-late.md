# Fault: the LMS sign pipeline one cycle late

The planted slip (`tests/faults/lms_sign_one_cycle_late.patch`) sets
SIGN_DEPTH to 3 in `rtl/dtcpll_pkg.sv`, one REF edge more than lies between
step k and the LMS update with the sign of edge k. The residue line is then one
stage too long, and LMS and the trim servo pair the sign of edge k with the
residue of step k - 1. The model copies SIGN_DEPTH from the package too, and
the model bench was not run under the slip.

Under the slip g runs down to 0 from its start of 112 codes in the logic
bench's LMS cases at a = 0.536 (ideal 127.82), and loop_close, slow_slip and
two of the ssc_low_gain cases report no lock. Row `logic_failures` (at most 0)
fails, which is the row the fault entry names. Row `dtc_range_flag` fails too,
because range_err is not raised within 20 us in the three cases with a 120 ps
DTC span.

| figure | clean | slip |
|---|---|---|
| failures (row logic_failures) | 0 | 14 |
| cases (row logic_cases) | 31 | 31 |
| range_flag (row dtc_range_flag) | 1 | 0 |
| g error, lms at a = 0.536, sign 0.02 ns, quiet (%) | -0.074 | -99.996 |
| g error, lms at a = 0.536, sign 0.95 ns, jitter (%) | 0.03 | -99.997 |
| g error, lms at a = 1/64, sign 0.95 ns, quiet (%) | -0.429 | -0.55 |

The 14 failing cases are the four lms cases at a = 0.536, lms at a = 1/64
without jitter (-0.55 % against 0.5 %), loop_close, slow_slip, the four
ssc_low_gain cases and dtc_range at a 120 ps span for seeds 6 to 8. The lms
case at a = 1/64 with jitter still passes.

The clean figures are the check run of 13ec6b4. The slip's are
`signoff sim signoff/dtcpll.toml logic` on a clone of 84d84e0 with the patch
applied (the RTL, the testbench and the logic bench are the same in both
commits). It took 2.9 wall minutes and 4.4 core-minutes at a load of about 7,
against 3.7 and 4.7 for the clean bench in the check run.
