* obuf

.subckt obuf clk clkp clkn vdd vss wl=1
* TRUE PATH
* four inversions; light input so restore also drives the divider
Nap a clk vdd vdd pmos_lvt nfin=2 l=21n
Nan a clk vss vss nmos_lvt nfin=2 l=21n
C1 a vss {cwire*wl}
Nbp truea a vdd vdd pmos_lvt nfin=4 l=21n
Nbn truea a vss vss nmos_lvt nfin=4 l=21n
C2 truea vss {cwire*wl}
Ncp trueb truea vdd vdd pmos_lvt nfin=8 l=21n
Ncn trueb truea vss vss nmos_lvt nfin=8 l=21n
C3 trueb vss {cwire*wl}
Ndp clkp trueb vdd vdd pmos_lvt nfin=16 l=21n
Ndn clkp trueb vss vss nmos_lvt nfin=16 l=21n
C4 clkp vss {cwire*wl}

* COMPLEMENT PATH
* three inversions, the first one slowed to match the true path's extra stage
Nep compa clk vdd vdd pmos_lvt nfin=2 l=21n
Nen compa clk vss vss nmos_lvt nfin=2 l=21n
C5 compa vss {cwire*wl}
Nfp compb compa vdd vdd pmos_lvt nfin=8 l=21n
Nfn compb compa vss vss nmos_lvt nfin=8 l=21n
C6 compb vss {cwire*wl}
Ngp clkn compb vdd vdd pmos_lvt nfin=16 l=21n
Ngn clkn compb vss vss nmos_lvt nfin=16 l=21n
C7 clkn vss {cwire*wl}

* CROSS-COUPLED PAIRS
* weak inverters back to back pull the two paths onto one crossing
Nxap compa truea vdd vdd pmos_lvt nfin=1 l=21n
Nxan compa truea vss vss nmos_lvt nfin=1 l=21n
Nxbp truea compa vdd vdd pmos_lvt nfin=1 l=21n
Nxbn truea compa vss vss nmos_lvt nfin=1 l=21n
Nxcp compb trueb vdd vdd pmos_lvt nfin=2 l=21n
Nxcn compb trueb vss vss nmos_lvt nfin=2 l=21n
Nxdp trueb compb vdd vdd pmos_lvt nfin=2 l=21n
Nxdn trueb compb vss vss nmos_lvt nfin=2 l=21n
.ends obuf
