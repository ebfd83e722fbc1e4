* multi-modulus divider, four 2/3 cells, n = 16 + p

.subckt mmd clk p3 p2 p1 p0 div vdd vss wl=1

* INPUT BUFFER
* The first cell clocks from the divider's own buffer. Restore's clk then sees
* one small inverter, whose load does not follow the divider's state, so the
* divider cannot move the edges that the output buffer takes from clk.
Nbuffer1_p clk_b clk vdd vdd pmos_slvt nfin=2 l=21n         $ 4 fins on clk against the first cell's 20
Nbuffer1_n clk_b clk vss vss nmos_slvt nfin=2 l=21n         $ as Nbuffer1_p
Nbuffer2_p clk_first clk_b vdd vdd pmos_slvt nfin=4 l=21n   $ the first-stage sweep's own driver, 20 fins of clocked gate
Nbuffer2_n clk_first clk_b vss vss nmos_slvt nfin=4 l=21n   $ as Nbuffer2_p
Cclk_b clk_b vss {cwire*wl}
Cclk_first clk_first vss {cwire*wl}

* CELLS
* Let m = 8 + 4 p2 + 2 p1 + p0, the last cell's long input period in clk
* periods. The first cell samples p0 at the clk edge m - 7 periods before the
* div rising edge that ends the cycle. The static cells read p1, p2 and p3
* through their toggle masters, so each must hold still over the half input
* period before its cell's edge at 4 p2 + 2 p1, 4 p2 and 0 periods before that
* div edge. Every read so falls in the last 8 clk periods of the cycle (the last
* 5 for n = 25 and 26), and a p word may change at any time from just after a
* div rising edge until then. It sets the length of the cycle that it is in.
Xfirst clk_first mod2 p0 f1 vdd vss mmd_tspc wl={wl}
Xsecond f1 mod3 p1 f2 mod2 vdd vss mmd_cell wl={wl}
Xthird f2 mod4 p2 f3 mod3 vdd vss mmd_cell wl={wl}
Xfourth f3 vdd p3 f4 mod4 vdd vss mmd_cell wl={wl}

* OUTPUT
* div rises as the last cell's modulus pulse ends, after every swallow of the
* cycle, and stays high for 8 + 8 p3 clk periods.
Ndiv1 div mod4 vdd vdd pmos_slvt nfin=3 l=21n             $ a few fF of DTC input in under 10 ps
Ndiv2 div mod4 vss vss nmos_slvt nfin=3 l=21n             $ as Ndiv1
Cdiv div vss {cwire*wl}

.ends mmd
