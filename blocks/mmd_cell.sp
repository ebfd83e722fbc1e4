* static 2/3 cell of the divider, for the second to last stages

.subckt mmd_cell clk modin p fo modout vdd vss wl=1

* LOCAL CLOCK
* Masters are open while clk is low, slaves while it is high. Only clk and ckb
* are used: in the one-inverter overlap a master can only rise and a slave can
* only fall, so no state races through.
Nck1 ckb clk vdd vdd pmos_slvt nfin=3 l=21n              $ drives eight clocked gates
Nck2 ckb clk vss vss nmos_slvt nfin=3 l=21n
Cckb ckb vss {cwire*wl}

* TOGGLE FLOP
* t follows and(not t, not (m and p)) at each rising clk.
Ntm1 tmpull tsb vdd vdd pmos_slvt nfin=2 l=21n
Ntm2 tmpull swallowb vdd vdd pmos_slvt nfin=2 l=21n
Ntm3 tm clk tmpull vdd pmos_slvt nfin=2 l=21n
Ntm4 tm ckb tmstack vss nmos_slvt nfin=2 l=21n
Ntm5 tmstack tsb tmfoot vss nmos_slvt nfin=2 l=21n
Ntm6 tmfoot swallowb vss vss nmos_slvt nfin=2 l=21n
Ntk1 tmi tm vdd vdd pmos_slvt nfin=1 l=21n
Ntk2 tmi tm vss vss nmos_slvt nfin=1 l=21n
Ntk3 tmkp tmi vdd vdd pmos_slvt nfin=1 l=21n             $ keeper, weak against the input gate
Ntk4 tm ckb tmkp vdd pmos_slvt nfin=1 l=21n
Ntk5 tm clk tmkn vss nmos_slvt nfin=1 l=21n
Ntk6 tmkn tmi vss vss nmos_slvt nfin=1 l=21n
Nts1 tspull tm vdd vdd pmos_slvt nfin=2 l=21n
Nts2 ts ckb tspull vdd pmos_slvt nfin=2 l=21n
Nts3 ts clk tspush vss nmos_slvt nfin=2 l=21n
Nts4 tspush tm vss vss nmos_slvt nfin=2 l=21n
Ntb1 tsb ts vdd vdd pmos_slvt nfin=1 l=21n
Ntb2 tsb ts vss vss nmos_slvt nfin=1 l=21n
Ntb3 tskp tsb vdd vdd pmos_slvt nfin=1 l=21n
Ntb4 ts clk tskp vdd pmos_slvt nfin=1 l=21n
Ntb5 ts ckb tskn vss nmos_slvt nfin=1 l=21n
Ntb6 tskn tsb vss vss nmos_slvt nfin=1 l=21n
Ctm tm vss {cwire*wl}
Ctmi tmi vss {cwire*wl}
Cts ts vss {cwire*wl}
Ctsb tsb vss {cwire*wl}
Ctmpull tmpull vss {cwire*wl}

* MODULUS FLOP
* m follows and(modin, t) at each rising clk.
Nmm1 mmpull modin vdd vdd pmos_slvt nfin=2 l=21n
Nmm2 mmpull ts vdd vdd pmos_slvt nfin=2 l=21n
Nmm3 mm clk mmpull vdd pmos_slvt nfin=2 l=21n
Nmm4 mm ckb mmstack vss nmos_slvt nfin=2 l=21n
Nmm5 mmstack ts mmfoot vss nmos_slvt nfin=2 l=21n
Nmm6 mmfoot modin vss vss nmos_slvt nfin=2 l=21n
Nmk1 mmi mm vdd vdd pmos_slvt nfin=1 l=21n
Nmk2 mmi mm vss vss nmos_slvt nfin=1 l=21n
Nmk3 mmkp mmi vdd vdd pmos_slvt nfin=1 l=21n
Nmk4 mm ckb mmkp vdd pmos_slvt nfin=1 l=21n
Nmk5 mm clk mmkn vss nmos_slvt nfin=1 l=21n
Nmk6 mmkn mmi vss vss nmos_slvt nfin=1 l=21n
Nms1 mspull mm vdd vdd pmos_slvt nfin=2 l=21n
Nms2 ms ckb mspull vdd pmos_slvt nfin=2 l=21n
Nms3 ms clk mspush vss nmos_slvt nfin=2 l=21n
Nms4 mspush mm vss vss nmos_slvt nfin=2 l=21n
Nmb1 msb ms vdd vdd pmos_slvt nfin=1 l=21n
Nmb2 msb ms vss vss nmos_slvt nfin=1 l=21n
Nmb3 mskp msb vdd vdd pmos_slvt nfin=1 l=21n
Nmb4 ms clk mskp vdd pmos_slvt nfin=1 l=21n
Nmb5 ms ckb mskn vss nmos_slvt nfin=1 l=21n
Nmb6 mskn msb vss vss nmos_slvt nfin=1 l=21n
Cmm mm vss {cwire*wl}
Cmmi mmi vss {cwire*wl}
Cms ms vss {cwire*wl}
Cmsb msb vss {cwire*wl}
Cmmpull mmpull vss {cwire*wl}

* SWALLOW GATE
* While m is high, p is read through the toggle master, so p must hold still for
* the half input period before the edge that ends m.
Nsw1 swallowb ms vdd vdd pmos_slvt nfin=1 l=21n
Nsw2 swallowb p vdd vdd pmos_slvt nfin=1 l=21n
Nsw3 swallowb ms swstack vss nmos_slvt nfin=2 l=21n
Nsw4 swstack p vss vss nmos_slvt nfin=2 l=21n
Cswallowb swallowb vss {cwire*wl}

* OUTPUTS
Nfo1 fo tsb vdd vdd pmos_slvt nfin=2 l=21n
Nfo2 fo tsb vss vss nmos_slvt nfin=2 l=21n
Nmo1 modout msb vdd vdd pmos_slvt nfin=2 l=21n
Nmo2 modout msb vss vss nmos_slvt nfin=2 l=21n
Cfo fo vss {cwire*wl}
Cmodout modout vss {cwire*wl}

.ends mmd_cell
