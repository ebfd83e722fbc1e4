* tuning transconductor and the ring's header lines

.subckt vtoi vctrl ib ihdr_fixed ihdr_tune vdd vss wl=1

* FIXED HEADER LINE
* ib is the bias's filtered gate line of the fixed header. It passes straight
* through, because any series resistor here would add its own noise unfiltered.
Vfixed ib ihdr_fixed 0
Cdecouple ihdr_fixed vdd {2p*cscale}                 $ holds the line against the ring's kicks through the header's Cgd
Cihdr_fixed ihdr_fixed vss {cwire*wl}

* TUNING CURRENT
* Wide slvt devices keep both gate drives small, so the input keeps its drain
* headroom at the window's top.
Ninput ihdr_tune vctrl source vss nmos_slvt nfin=256 l=42n  $ its own 1/gm is small against Rdegenerate
Rdegenerate source vss {300*rscale}                         $ about 2.5 mA/V into the diode
Csource source vss {cwire*wl}

* TUNING HEADER REFERENCE
Ntune_diode ihdr_tune ihdr_tune vdd vdd pmos_slvt nfin=120 l=42n  $ the tuning header is 1 to 2 x this
Cihdr_tune ihdr_tune vss {cwire*wl}

.ends vtoi
