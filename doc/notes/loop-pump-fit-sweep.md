# Loop bench pump fit on the integrating servo

The loop bench reads I_cp of every code at the lock vctrl, each from an
operating point with UP or DN held on. With the integrating pump servo the
clean-clone CI run of 119b1e0 (21 December 2026) stopped the tt loop bench in
this fit: two of the 128 operating points failed ("Transient op failed,
timestep too small") after gmin and source stepping, with singular-matrix
warnings at the replica's and the cascodes' inner nodes.

The model bench reads the same pump with a dc sweep of vctrl from 0.1 V and
had no trouble, because each point starts from the one before. The fit now
does the same: a five-point sweep from 0.1 V that ends on the lock vctrl,
taking the last point. Run alone on the headers of that CI run, it gave all
63 codes at tt (59.39 uA at code 32, vctrl 0.391 V), ss (47.36 uA) and ff
(79.97 uA).
