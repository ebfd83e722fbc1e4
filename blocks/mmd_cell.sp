* static 2/3 cell of the divider, for the second to last stages

.subckt mmd_cell clk modin p fo modout vdd vss wl=1

* LOCAL CLOCK
* Masters are open while clk is low, slaves while it is high. Only clk and ckb
* are used: in the one-inverter overlap a master can only rise and a slave can
* only fall, so no state races through.
Nck1 ckb clk vdd vdd pmos_slvt nfin=3 l=21n              $ drives eight clocked gates
Nck2 ckb clk vss vss nmos_slvt nfin=3 l=21n              $ as Nck1, the same eight gates
Cckb ckb vss {cwire*wl}

* TOGGLE FLOP
* t follows and(not t, not (m and p)) at each rising clk.
Ntm1 tmpull tsb vdd vdd pmos_slvt nfin=2 l=21n           $ 2 fins: in series with the clock PMOS
Ntm2 tmpull swallowb vdd vdd pmos_slvt nfin=2 l=21n      $ as Ntm1
Ntm3 tm clk tmpull vdd pmos_slvt nfin=2 l=21n            $ as Ntm1, clocked end of the stack
Ntm4 tm ckb tmstack vss nmos_slvt nfin=2 l=21n           $ 2 fins: three-stack, as the pull-ups
Ntm5 tmstack tsb tmfoot vss nmos_slvt nfin=2 l=21n       $ as Ntm4, same stack
Ntm6 tmfoot swallowb vss vss nmos_slvt nfin=2 l=21n      $ as Ntm4, same stack
Ntk1 tmi tm vdd vdd pmos_slvt nfin=1 l=21n               $ minimum: drives only the keeper
Ntk2 tmi tm vss vss nmos_slvt nfin=1 l=21n               $ as Ntk1
Ntk3 tmkp tmi vdd vdd pmos_slvt nfin=1 l=21n             $ keeper, weak against the input gate
Ntk4 tm ckb tmkp vdd pmos_slvt nfin=1 l=21n              $ as Ntk3
Ntk5 tm clk tmkn vss nmos_slvt nfin=1 l=21n              $ as Ntk3
Ntk6 tmkn tmi vss vss nmos_slvt nfin=1 l=21n             $ as Ntk3
Nts1 tspull tm vdd vdd pmos_slvt nfin=2 l=21n            $ 2 fins: two-stack, ts also feeds the modulus flop
Nts2 ts ckb tspull vdd pmos_slvt nfin=2 l=21n            $ as Nts1
Nts3 ts clk tspush vss nmos_slvt nfin=2 l=21n            $ as Nts1
Nts4 tspush tm vss vss nmos_slvt nfin=2 l=21n            $ as Nts1
Ntb1 tsb ts vdd vdd pmos_slvt nfin=1 l=21n               $ minimum, keeps ts light, fanout 5
Ntb2 tsb ts vss vss nmos_slvt nfin=1 l=21n               $ as Ntb1
Ntb3 tskp tsb vdd vdd pmos_slvt nfin=1 l=21n             $ keeper, as Ntk3
Ntb4 ts clk tskp vdd pmos_slvt nfin=1 l=21n              $ as Ntb3
Ntb5 ts ckb tskn vss nmos_slvt nfin=1 l=21n              $ as Ntb3
Ntb6 tskn tsb vss vss nmos_slvt nfin=1 l=21n             $ as Ntb3
Ctm tm vss {cwire*wl}
Ctmi tmi vss {cwire*wl}
Cts ts vss {cwire*wl}
Ctsb tsb vss {cwire*wl}
Ctmpull tmpull vss {cwire*wl}
* Stack nodes carry their wire as every net does: without it they have no
* capacitance of their own, and the loop's decks stopped on a singular matrix.
Ctmstack tmstack vss {cwire*wl}
Ctmfoot tmfoot vss {cwire*wl}
Ctmkp tmkp vss {cwire*wl}
Ctmkn tmkn vss {cwire*wl}
Ctspull tspull vss {cwire*wl}
Ctspush tspush vss {cwire*wl}
Ctskp tskp vss {cwire*wl}
Ctskn tskn vss {cwire*wl}

* MODULUS FLOP
* m follows and(modin, t) at each rising clk.
Nmm1 mmpull modin vdd vdd pmos_slvt nfin=2 l=21n         $ as Ntm1
Nmm2 mmpull ts vdd vdd pmos_slvt nfin=2 l=21n            $ as Ntm1
Nmm3 mm clk mmpull vdd pmos_slvt nfin=2 l=21n            $ as Ntm3
Nmm4 mm ckb mmstack vss nmos_slvt nfin=2 l=21n           $ as Ntm4
Nmm5 mmstack ts mmfoot vss nmos_slvt nfin=2 l=21n        $ as Ntm4, same stack
Nmm6 mmfoot modin vss vss nmos_slvt nfin=2 l=21n         $ as Ntm4, same stack
Nmk1 mmi mm vdd vdd pmos_slvt nfin=1 l=21n               $ as Ntk1
Nmk2 mmi mm vss vss nmos_slvt nfin=1 l=21n               $ as Ntk1
Nmk3 mmkp mmi vdd vdd pmos_slvt nfin=1 l=21n             $ keeper, as Ntk3
Nmk4 mm ckb mmkp vdd pmos_slvt nfin=1 l=21n              $ as Ntk3
Nmk5 mm clk mmkn vss nmos_slvt nfin=1 l=21n              $ as Ntk3
Nmk6 mmkn mmi vss vss nmos_slvt nfin=1 l=21n             $ as Ntk3
Nms1 mspull mm vdd vdd pmos_slvt nfin=2 l=21n            $ 2 fins: two-stack, ms also feeds the swallow gate
Nms2 ms ckb mspull vdd pmos_slvt nfin=2 l=21n            $ as Nms1
Nms3 ms clk mspush vss nmos_slvt nfin=2 l=21n            $ as Nms1
Nms4 mspush mm vss vss nmos_slvt nfin=2 l=21n            $ as Nms1
Nmb1 msb ms vdd vdd pmos_slvt nfin=1 l=21n               $ minimum, keeps ms light
Nmb2 msb ms vss vss nmos_slvt nfin=1 l=21n               $ as Nmb1
Nmb3 mskp msb vdd vdd pmos_slvt nfin=1 l=21n             $ keeper, as Ntk3
Nmb4 ms clk mskp vdd pmos_slvt nfin=1 l=21n              $ as Nmb3
Nmb5 ms ckb mskn vss nmos_slvt nfin=1 l=21n              $ as Nmb3
Nmb6 mskn msb vss vss nmos_slvt nfin=1 l=21n             $ as Nmb3
Cmm mm vss {cwire*wl}
Cmmi mmi vss {cwire*wl}
Cms ms vss {cwire*wl}
Cmsb msb vss {cwire*wl}
Cmmpull mmpull vss {cwire*wl}
Cmmstack mmstack vss {cwire*wl}
Cmmfoot mmfoot vss {cwire*wl}
Cmmkp mmkp vss {cwire*wl}
Cmmkn mmkn vss {cwire*wl}
Cmspull mspull vss {cwire*wl}
Cmspush mspush vss {cwire*wl}
Cmskp mskp vss {cwire*wl}
Cmskn mskn vss {cwire*wl}

* SWALLOW GATE
* While m is high, p is read through the toggle master, so p must hold still for
* the half input period before the edge that ends m.
Nsw1 swallowb ms vdd vdd pmos_slvt nfin=1 l=21n          $ minimum: drives two toggle-master gates
Nsw2 swallowb p vdd vdd pmos_slvt nfin=1 l=21n           $ as Nsw1
Nsw3 swallowb ms swstack vss nmos_slvt nfin=2 l=21n      $ 2 fins: series pair matching a 1-fin pull-up
Nsw4 swstack p vss vss nmos_slvt nfin=2 l=21n            $ as Nsw3
Cswallowb swallowb vss {cwire*wl}
Cswstack swstack vss {cwire*wl}

* OUTPUTS
Nfo1 fo tsb vdd vdd pmos_slvt nfin=2 l=21n               $ next cell's clock, 18 fins of gate
Nfo2 fo tsb vss vss nmos_slvt nfin=2 l=21n               $ as Nfo1
Nmo1 modout msb vdd vdd pmos_slvt nfin=2 l=21n           $ previous cell's modin, and div in the last
Nmo2 modout msb vss vss nmos_slvt nfin=2 l=21n           $ as Nmo1
Cfo fo vss {cwire*wl}
Cmodout modout vss {cwire*wl}

.ends mmd_cell
