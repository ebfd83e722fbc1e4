* first 2/3 cell of the divider, true single-phase clocked for the full ring rate

.subckt mmd_tspc clk modin p fo vdd vss wl=1

* TOGGLE FLOP
* Each rising clk loads tb with nand(tb, sb), so t = not t and not s.
Nta1 tpull tb vdd vdd pmos_slvt nfin=2 l=21n            $ stage one pull-up must finish in half a period
Nta2 tpull sb vdd vdd pmos_slvt nfin=2 l=21n            $ as Nta1
Nta3 tx clk tpull vdd pmos_slvt nfin=3 l=21n            $ shared series device, wider for the same pull-up
Nta4 tx tb tstack vss nmos_slvt nfin=2 l=21n            $ two-stack, 2 fins as the pull-ups
Nta5 tstack sb vss vss nmos_slvt nfin=2 l=21n           $ as Nta4
Ntb1 ty clk vdd vdd pmos_slvt nfin=2 l=21n              $ precharge
Ntb2 ty tx tfoot vss nmos_slvt nfin=3 l=21n             $ stronger than the output stage, to keep the dip of tb at the clock edge short
Ntb3 tfoot clk vss vss nmos_slvt nfin=3 l=21n           $ as Ntb2, in series with it
Ntc1 tb ty vdd vdd pmos_slvt nfin=2 l=21n               $ drives tb, 14 fins of gate
Ntc2 tb clk tout vss nmos_slvt nfin=2 l=21n             $ as Ntc1, clocked series pull-down
Ntc3 tout ty vss vss nmos_slvt nfin=2 l=21n             $ as Ntc2
Ctx tx vss {cwire*wl}
Cty ty vss {cwire*wl}
Ctb tb vss {cwire*wl}
Ctpull tpull vss {cwire*wl}
* Stack nodes carry their wire as every net does: without it they have no
* capacitance of their own, and the loop's decks stopped on a singular matrix.
Ctstack tstack vss {cwire*wl}
Ctfoot tfoot vss {cwire*wl}
Ctout tout vss {cwire*wl}

* SWALLOW FLOP
* sb is loaded with nand(modin, p, t): p is read only at the clk edge that ends a
* high t while modin is high.
* The clock PMOS sits next to sx, as Nta3 does next to tx. With clk high it
* cuts a low sx off from the input pull-ups, whose node is charged: when t
* fell there, the charge lifted sx to about 0.2 V, which drained sy through
* Nsb2 and lost the swallow with the wire loads doubled.
Nsa1 spull t vdd vdd pmos_slvt nfin=2 l=21n             $ as Nta1, one of three parallel pull-ups
Nsa2 spull modin vdd vdd pmos_slvt nfin=2 l=21n         $ as Nsa1
Nsa3 spull p vdd vdd pmos_slvt nfin=2 l=21n             $ as Nsa1
Nsa4 sx clk spull vdd pmos_slvt nfin=3 l=21n            $ as Nta3, shared clock PMOS
Nsa5 sx t sstack1 vss nmos_slvt nfin=3 l=21n            $ late input nearest the output
Nsa6 sstack1 modin sstack2 vss nmos_slvt nfin=3 l=21n   $ as Nsa5, same stack
Nsa7 sstack2 p vss vss nmos_slvt nfin=3 l=21n           $ as Nsa5, same stack
Nsb1 sy clk vdd vdd pmos_slvt nfin=2 l=21n              $ precharge, as Ntb1
Nsb2 sy sx sfoot vss nmos_slvt nfin=3 l=21n             $ as in the toggle flop
Nsb3 sfoot clk vss vss nmos_slvt nfin=3 l=21n           $ as Ntb3
Nsc1 sb sy vdd vdd pmos_slvt nfin=2 l=21n               $ as Ntc1
Nsc2 sb clk sout vss nmos_slvt nfin=2 l=21n             $ as Ntc2
Nsc3 sout sy vss vss nmos_slvt nfin=2 l=21n             $ as Ntc3
Csx sx vss {cwire*wl}
Csy sy vss {cwire*wl}
Csb sb vss {cwire*wl}
Cspull spull vss {cwire*wl}
Csstack1 sstack1 vss {cwire*wl}
Csstack2 sstack2 vss {cwire*wl}
Csfoot sfoot vss {cwire*wl}
Csout sout vss {cwire*wl}

* OUTPUT
Nt1 t tb vdd vdd pmos_slvt nfin=2 l=21n                 $ gives the swallow flop its own t, off fo
Nt2 t tb vss vss nmos_slvt nfin=2 l=21n                 $ as Nt1
Nfo1 fo tb vdd vdd pmos_slvt nfin=3 l=21n               $ next cell's clock, 18 fins of gate
Nfo2 fo tb vss vss nmos_slvt nfin=3 l=21n               $ as Nfo1
Ct t vss {cwire*wl}
Cfo fo vss {cwire*wl}

.ends mmd_tspc
