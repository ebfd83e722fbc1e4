# Ring sweep of the wire-load bench at the window ends only

The wl2 bench runs the vco deck's sweep of 4 ranges and 16 bands at wl=1 and
wl=2, at both temperature ends, so a corner costs four sweeps. To keep a
corner near 5 minutes on two cores it runs each setting at the two window
ends (0.2 V and VDD - 0.2 V) and skips the two points beside vmid, which only
K_vco needs. The kvco_flatness row keeps the frequency rising through the
window in every setting, so the lowest and highest frequency of a setting
are at its ends, and the overlap is computed from the ends as in the vco deck.

Each run is sized from the one before it, as in the vco deck: 10 periods of
1.1 times the last measured period, 50 steps a period. The top end's run is
therefore sized from the bottom end's period here, and from the point below
it in the vco deck, so its step is about a tenth longer. Against the vco deck
on the same blocks the wl=1 figures agree to 0.02 % in fmin and fmax and
0.1 to 0.14 points in the least overlap (46.32 against 46.43 % at tt 125 C,
36.43 against 36.57 % at ss 125 C, 56.46 against 56.55 % at ff 125 C). The
DTC span at wl=1 matches the dtc deck's figures of the CI run of commit
0e7a40b to their 0.1 ps (308.72 against 308.7 ps at tt -40 C, 444.67 against
444.7 ps at ss 125 C), the DTC unchanged since, because its code 0 and code
255 runs are the dtc deck's own.
