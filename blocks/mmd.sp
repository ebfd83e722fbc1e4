* multi-modulus divider, four 2/3 cells, n = 16 + p

.subckt mmd clk p3 p2 p1 p0 div vdd vss wl=1

* CELLS
* Cell k reads p(k-1) once an output cycle, at its input edge that ends the high
* half of its own output while modin is high. In clk periods before the div
* rising edge that closes the cycle, with m = 8 + 4 p2 + 2 p1 + p0 the length
* of the last cell's long input period: p3 at m, p2 at m - 4, p1 at m - 6 and
* p0 at m - 7 (for n = 25 p3..p0 at 9, 5, 3, 2, for n = 26 at 10, 6, 4, 3).
* A p word set after one div rising edge so sets the length of the cycle that
* it is in.
Xfirst clk mod2 p0 f1 vdd vss mmd_tspc wl={wl}
Xsecond f1 mod3 p1 f2 mod2 vdd vss mmd_cell wl={wl}
Xthird f2 mod4 p2 f3 mod3 vdd vss mmd_cell wl={wl}
Xfourth f3 vdd p3 f4 mod4 vdd vss mmd_cell wl={wl}

* OUTPUT
* div rises as the last cell's modulus pulse ends, after every swallow of the
* cycle, and stays high for 16 + p - m clk periods.
Ndiv1 div mod4 vdd vdd pmos_slvt nfin=3 l=21n             $ a few fF of DTC input in under 10 ps
Ndiv2 div mod4 vss vss nmos_slvt nfin=3 l=21n
Cdiv div vss {cwire*wl}

.ends mmd
