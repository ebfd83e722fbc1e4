* obuf

.subckt obuf clk clkp clkn vdd vss wl=1
* TRUE PATH
* Inner stages are 3 to 2 and the drivers 5 to 4. The drivers' ratio sets the
* level at which the two outputs cross, the inner ratio the difference between
* the two paths' duty, so each is tuned apart.
Nap a clk vdd vdd pmos_lvt nfin=3 l=21n          $ light, restore also drives the divider
Nan a clk vss vss nmos_lvt nfin=2 l=21n
C1 a vss {cwire*wl}
Nbp truea a vdd vdd pmos_lvt nfin=6 l=21n
Nbn truea a vss vss nmos_lvt nfin=4 l=21n
C2 truea vss {cwire*wl}
Ncp trueb truea vdd vdd pmos_lvt nfin=12 l=21n
Ncn trueb truea vss vss nmos_lvt nfin=8 l=21n
C3 trueb vss {cwire*wl}
Ndp clkp trueb vdd vdd pmos_lvt nfin=20 l=21n    $ 20 fF load at 8 GHz
Ndn clkp trueb vss vss nmos_lvt nfin=16 l=21n
C4 clkp vss {cwire*wl}

* COMPLEMENT PATH
* one inversion fewer, its first stage loaded to stand in for the missing one
Nep compa clk vdd vdd pmos_lvt nfin=3 l=21n
Nen compa clk vss vss nmos_lvt nfin=2 l=21n
C5 compa vss {cwire*wl}
Nfp compb compa vdd vdd pmos_lvt nfin=12 l=21n
Nfn compb compa vss vss nmos_lvt nfin=8 l=21n
C6 compb vss {cwire*wl}
Ngp clkn compb vdd vdd pmos_lvt nfin=20 l=21n
Ngn clkn compb vss vss nmos_lvt nfin=16 l=21n
C7 clkn vss {cwire*wl}

* CROSS-COUPLED PAIRS
* weak inverters back to back hold each pair of opposite nodes to one crossing
Nxap compa truea vdd vdd pmos_lvt nfin=2 l=21n
Nxan compa truea vss vss nmos_lvt nfin=1 l=21n
Nxbp truea compa vdd vdd pmos_lvt nfin=2 l=21n
Nxbn truea compa vss vss nmos_lvt nfin=1 l=21n
Nxcp compb trueb vdd vdd pmos_lvt nfin=3 l=21n
Nxcn compb trueb vss vss nmos_lvt nfin=2 l=21n
Nxdp trueb compb vdd vdd pmos_lvt nfin=3 l=21n
Nxdn trueb compb vss vss nmos_lvt nfin=2 l=21n
Nxep clkn clkp vdd vdd pmos_lvt nfin=3 l=21n     $ an eighth of the driver
Nxen clkn clkp vss vss nmos_lvt nfin=2 l=21n
Nxfp clkp clkn vdd vdd pmos_lvt nfin=3 l=21n
Nxfn clkp clkn vss vss nmos_lvt nfin=2 l=21n
.ends obuf
