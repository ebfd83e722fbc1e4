* first 2/3 cell of the divider, true single-phase clocked for the full ring rate

.subckt mmd_tspc clk modin p fo vdd vss wl=1

* TOGGLE FLOP
* Each rising clk loads tb with nand(tb, sb), so t = not t and not s.
Nta1 tpull tb vdd vdd pmos_slvt nfin=2 l=21n            $ stage one pull-up must finish in half a period
Nta2 tpull sb vdd vdd pmos_slvt nfin=2 l=21n
Nta3 tx clk tpull vdd pmos_slvt nfin=3 l=21n
Nta4 tx tb tstack vss nmos_slvt nfin=2 l=21n
Nta5 tstack sb vss vss nmos_slvt nfin=2 l=21n
Ntb1 ty clk vdd vdd pmos_slvt nfin=2 l=21n              $ precharge
Ntb2 ty tx tfoot vss nmos_slvt nfin=3 l=21n             $ stronger than the output stage, to keep the dip of tb at the clock edge short
Ntb3 tfoot clk vss vss nmos_slvt nfin=3 l=21n
Ntc1 tb ty vdd vdd pmos_slvt nfin=2 l=21n
Ntc2 tb clk tout vss nmos_slvt nfin=2 l=21n
Ntc3 tout ty vss vss nmos_slvt nfin=2 l=21n
Ctx tx vss {cwire*wl}
Cty ty vss {cwire*wl}
Ctb tb vss {cwire*wl}
Ctpull tpull vss {cwire*wl}

* SWALLOW FLOP
* sb is loaded with nand(modin, p, t): p is read only at the clk edge that ends a
* high t while modin is high.
Nsa1 sx t spull vdd pmos_slvt nfin=2 l=21n
Nsa2 sx modin spull vdd pmos_slvt nfin=2 l=21n
Nsa3 sx p spull vdd pmos_slvt nfin=2 l=21n
Nsa4 spull clk vdd vdd pmos_slvt nfin=3 l=21n
Nsa5 sx t sstack1 vss nmos_slvt nfin=3 l=21n            $ late input nearest the output
Nsa6 sstack1 modin sstack2 vss nmos_slvt nfin=3 l=21n
Nsa7 sstack2 p vss vss nmos_slvt nfin=3 l=21n
Nsb1 sy clk vdd vdd pmos_slvt nfin=2 l=21n
Nsb2 sy sx sfoot vss nmos_slvt nfin=3 l=21n             $ as in the toggle flop
Nsb3 sfoot clk vss vss nmos_slvt nfin=3 l=21n
Nsc1 sb sy vdd vdd pmos_slvt nfin=2 l=21n
Nsc2 sb clk sout vss nmos_slvt nfin=2 l=21n
Nsc3 sout sy vss vss nmos_slvt nfin=2 l=21n
Csx sx vss {cwire*wl}
Csy sy vss {cwire*wl}
Csb sb vss {cwire*wl}
Cspull spull vss {cwire*wl}

* OUTPUT
Nt1 t tb vdd vdd pmos_slvt nfin=2 l=21n                 $ isolates tb from the next cell's clock load
Nt2 t tb vss vss nmos_slvt nfin=2 l=21n
Nfo1 fo tb vdd vdd pmos_slvt nfin=3 l=21n
Nfo2 fo tb vss vss nmos_slvt nfin=3 l=21n
Ct t vss {cwire*wl}
Cfo fo vss {cwire*wl}

.ends mmd_tspc
