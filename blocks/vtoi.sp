* vtoi
.subckt vtoi vctrl ib ihdr vdd vss wl=1
* FIXED CURRENT
Nbias ib ib vss vss nmos_lvt nfin=1 l=42n         $ ends the 10 uA from the bias
Nfixed ihdr ib vss vss nmos_lvt nfin=5 l=42n      $ 50 uA floor keeps every band running at the window bottom

* TUNING CURRENT
Ninput ihdr vctrl source vss nmos_slvt nfin=80 l=42n  $ wide so it stays near 0.2 V of gate drive with 6 uA at vctrl 0.2 V
Rdegenerate source vss {10k*rscale}               $ sets about 80 uA/V, linear over the window
Csource source vss {cwire*wl}

* HEADER REFERENCE
* The diode must sit within about 0.3 V of vdd so the input keeps 50 mV of drain headroom at the window top.
Ndiode ihdr ihdr vdd vdd pmos_slvt nfin=24 l=42n  $ header is 34 times this
Cihdr ihdr vss {cwire*wl}
.ends vtoi
