* ring

.subckt ring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd vss wl=1

* HEADERS
* The range switches both headers by the same share, 1, 4/3, 5/3 and 2 of
* the base, so K_vco stays the same share of the frequency in every range.
* Each segment is switched in its drain, where the header's output resistance
* swamps the switch's own noise. A switch in the gate line would put its
* channel noise straight onto the header's gate.
Nfixed supply ihdr_fixed vdd vdd pmos_slvt nfin=600 l=42n              $ 75 x the unit diode in the bias, 3.5 mA
Nfixed_range0 fixed_drain0 ihdr_fixed vdd vdd pmos_slvt nfin=200 l=42n $ a third of Nfixed
Nfixed_range1 fixed_drain1 ihdr_fixed vdd vdd pmos_slvt nfin=400 l=42n $ 2 x Nfixed_range0
Ntune supply ihdr_tune vdd vdd pmos_slvt nfin=120 l=42n                $ 1 x the vtoi tuning diode
Ntune_range0 tune_drain0 ihdr_tune vdd vdd pmos_slvt nfin=40 l=42n     $ a third of Ntune
Ntune_range1 tune_drain1 ihdr_tune vdd vdd pmos_slvt nfin=80 l=42n     $ 2 x Ntune_range0, mirror ratio 2 at range 3
Nfixed_switch0 supply range0_b fixed_drain0 vdd pmos_slvt nfin=200 l=21n $ about 10 mV at 1.6 mA
Nfixed_switch1 supply range1_b fixed_drain1 vdd pmos_slvt nfin=400 l=21n $ 2 x Nfixed_switch0
Ntune_switch0 supply range0_b tune_drain0 vdd pmos_slvt nfin=40 l=21n    $ the tuning segments' share of Nfixed_switch0
Ntune_switch1 supply range1_b tune_drain1 vdd pmos_slvt nfin=80 l=21n    $ 2 x Ntune_switch0
Nrange0_n range0_b range0 vss vss nmos_lvt nfin=4 l=21n                  $ small: static, moves only with the range
Nrange0_p range0_b range0 vdd vdd pmos_lvt nfin=4 l=21n                  $ as Nrange0_n
Nrange1_n range1_b range1 vss vss nmos_lvt nfin=4 l=21n                  $ as Nrange0_n
Nrange1_p range1_b range1 vdd vdd pmos_lvt nfin=4 l=21n                  $ as Nrange0_n
Csupply supply vss {cwire*wl}
Cfixed_drain0 fixed_drain0 vss {cwire*wl}
Cfixed_drain1 fixed_drain1 vss {cwire*wl}
Ctune_drain0 tune_drain0 vss {cwire*wl}
Ctune_drain1 tune_drain1 vss {cwire*wl}
Crange0_b range0_b vss {cwire*wl}
Crange1_b range1_b vss {cwire*wl}

* STAGES
Xstage1 osc node1 supply band3 band2 band1 band0 vdd vss ring_stage wl={wl}
Xstage2 node1 node2 supply band3 band2 band1 band0 vdd vss ring_stage wl={wl}
Xstage3 node2 osc supply band3 band2 band1 band0 vdd vss ring_stage wl={wl}
.ends ring

.subckt ring_stage in out supply band3 band2 band1 band0 vdd vss wl=1
* INVERTER
Nup out in supply supply pmos_slvt nfin=1200 l=42n  $ slvt and width keep the virtual supply low, so the headers stay saturated; 2 x L_min for flicker
Ndown out in vss vss nmos_slvt nfin=1200 l=42n     $ as Nup, same fins
Cfixed out vss {219f*cscale}                      $ sets the top band with the devices' own load
Cout out vss {cwire*wl}

* BAND CAPACITORS
* Each switch sits between its capacitor and vss, so it sees the full gate drive whatever the ring swing.
* An off bottom plate is held at vdd through a weak pull-up, far above its capacitor's impedance at 8 GHz.
Cband3 out bottom3 {210f*cscale}
Cband2 out bottom2 {105f*cscale}
Cband1 out bottom1 {52.5f*cscale}
Cband0 out bottom0 {26.25f*cscale}                $ unit steps the top band by about 5 %
Nswitch3 bottom3 band3 vss vss nmos_lvt nfin=240 l=21n  $ 30 fins a unit keeps R x C near 5 ps
Nswitch2 bottom2 band2 vss vss nmos_lvt nfin=120 l=21n  $ 30 fins a unit, as Nswitch3
Nswitch1 bottom1 band1 vss vss nmos_lvt nfin=60 l=21n   $ 30 fins a unit, as Nswitch3
Nswitch0 bottom0 band0 vss vss nmos_lvt nfin=30 l=21n   $ 30 fins a unit, as Nswitch3
Nhold3 bottom3 band3 vdd vdd pmos_lvt nfin=1 l=84n      $ weak: tens of kOhm against 50 Ohm at 8 GHz
Nhold2 bottom2 band2 vdd vdd pmos_lvt nfin=1 l=84n      $ as Nhold3
Nhold1 bottom1 band1 vdd vdd pmos_lvt nfin=1 l=84n      $ as Nhold3
Nhold0 bottom0 band0 vdd vdd pmos_lvt nfin=1 l=84n      $ as Nhold3
Cbottom3 bottom3 vss {cwire*wl}
Cbottom2 bottom2 vss {cwire*wl}
Cbottom1 bottom1 vss {cwire*wl}
Cbottom0 bottom0 vss {cwire*wl}
.ends ring_stage
