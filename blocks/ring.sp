* ring
.subckt ring ihdr band3 band2 band1 band0 osc vdd vss wl=1
* HEADER
Nheader supply ihdr vdd vdd pmos_slvt nfin=816 l=42n  $ 34 x the vtoi diode, about 2 mA with 0.2 V of drop
Csupply supply vss {cwire*wl}

* STAGES
Xstage1 osc node1 supply band3 band2 band1 band0 vss ring_stage wl={wl}
Xstage2 node1 node2 supply band3 band2 band1 band0 vss ring_stage wl={wl}
Xstage3 node2 osc supply band3 band2 band1 band0 vss ring_stage wl={wl}
.ends ring

.subckt ring_stage in out supply band3 band2 band1 band0 vss wl=1
* INVERTER
Nup out in supply supply pmos_lvt nfin=300 l=42n  $ twice L_min for flicker, strong enough to keep supply near 0.5 V
Ndown out in vss vss nmos_lvt nfin=300 l=42n      $ as Nup, same 300 fins
Cfixed out vss {52f*cscale}                       $ sets the top band with the devices' own load
Cout out vss {cwire*wl}

* BAND CAPACITORS
* Each switch sits between its capacitor and vss, so it sees the full gate drive whatever the ring swing.
Cband3 out bottom3 {118f*cscale}
Cband2 out bottom2 {59f*cscale}
Cband1 out bottom1 {29.5f*cscale}
Cband0 out bottom0 {14.75f*cscale}                   $ unit steps the top band by about 9 %
Nswitch3 bottom3 band3 vss vss nmos_lvt nfin=80 l=21n  $ 10 fins a unit keeps R x C near 5 ps
Nswitch2 bottom2 band2 vss vss nmos_lvt nfin=40 l=21n  $ 10 fins a unit, as Nswitch3
Nswitch1 bottom1 band1 vss vss nmos_lvt nfin=20 l=21n  $ 10 fins a unit, as Nswitch3
Nswitch0 bottom0 band0 vss vss nmos_lvt nfin=10 l=21n  $ 10 fins a unit, as Nswitch3
Cbottom3 bottom3 vss {cwire*wl}
Cbottom2 bottom2 vss {cwire*wl}
Cbottom1 bottom1 vss {cwire*wl}
Cbottom0 bottom0 vss {cwire*wl}
.ends ring_stage
