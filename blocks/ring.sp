* ring

.subckt ring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd vss wl=1

* HEADERS
* The range switches both headers by the same share, 1, 4/3, 5/3 and 2 of
* the base, so K_vco stays the same share of the frequency in every range.
Nfixed supply ihdr_fixed vdd vdd pmos_slvt nfin=600 l=42n        $ 75 x the unit diode in the bias, 3.75 mA
Nfixed_range0 supply fixed_gate0 vdd vdd pmos_slvt nfin=200 l=42n $ a third of Nfixed
Nfixed_range1 supply fixed_gate1 vdd vdd pmos_slvt nfin=400 l=42n $ 2 x Nfixed_range0
Ntune supply ihdr_tune vdd vdd pmos_slvt nfin=120 l=42n          $ 1 x the vtoi tuning diode
Ntune_range0 supply tune_gate0 vdd vdd pmos_slvt nfin=40 l=42n    $ a third of Ntune
Ntune_range1 supply tune_gate1 vdd vdd pmos_slvt nfin=80 l=42n    $ 2 x Ntune_range0, mirror ratio 2 at range 3
Xfixed_switch0 ihdr_fixed range0 fixed_gate0 vdd vss ring_range_switch wl={wl}
Xfixed_switch1 ihdr_fixed range1 fixed_gate1 vdd vss ring_range_switch wl={wl}
Xtune_switch0 ihdr_tune range0 tune_gate0 vdd vss ring_range_switch wl={wl}
Xtune_switch1 ihdr_tune range1 tune_gate1 vdd vss ring_range_switch wl={wl}
Csupply supply vss {cwire*wl}

* STAGES
Xstage1 osc node1 supply band3 band2 band1 band0 vdd vss ring_stage wl={wl}
Xstage2 node1 node2 supply band3 band2 band1 band0 vdd vss ring_stage wl={wl}
Xstage3 node2 osc supply band3 band2 band1 band0 vdd vss ring_stage wl={wl}
.ends ring

* a header segment's gate, to the header line or held at vdd
.subckt ring_range_switch line range gate vdd vss wl=1
Ninvert_n range_b range vss vss nmos_lvt nfin=1 l=21n        $ minimum: static, moves only with the range
Ninvert_p range_b range vdd vdd pmos_lvt nfin=1 l=21n        $ as Ninvert_n
Npass_n gate range line vss nmos_lvt nfin=2 l=21n            $ passes the gate bias, no DC
Npass_p gate range_b line vdd pmos_lvt nfin=2 l=21n          $ as Npass_n
Noff gate range vdd vdd pmos_lvt nfin=2 l=21n                $ holds an idle segment off
Crange_b range_b vss {cwire*wl}
Cgate gate vss {cwire*wl}
.ends ring_range_switch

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
