# The design loop gain left out the PFD's gain

`model.calibration.design_gain` gave the loop gain that the filter was sized
for as the table's target product times R1 / N. The target divides the design's
pump current (66.9 uA) by the PFD's gain near lock at tt (1.22), while the
model's loops fold the PFD's gain into I_cp. Every `loop_gain_rel` that the
model bench printed was therefore about 1.22 times the calibration's real
departure, and the worst of the two count draws, chosen by its distance from
the design gain, would always have been the high one.

The table reader now takes the design's PFD gain from the generated file's
header, and the design gain includes it. On the typical stand-in plant the two
draws read 1.127 and 1.166 of the design (1.375 and 1.422 before); the rest is
the stand-in's pump, 2.09 uA a code against the table's 1.85 to 1.9. No row
reads `loop_gain_rel`. Found at commit f1e954d while checking the draws on the
typical plant (`tests/test_model_logic.py` now holds the design point).
