* obuf

.subckt obuf clk clkp clkn vdd vss wl=1
* TRUE PATH
* Inner stages are 3 to 2 and the drivers 5 to 4. The drivers' ratio sets the
* level at which the two outputs cross, the inner ratio the difference between
* the two paths' duty, so each is tuned apart.
Nap a clk vdd vdd pmos_lvt nfin=3 l=21n          $ light, restore also drives the divider
Nan a clk vss vss nmos_lvt nfin=2 l=21n          $ inner 3 to 2 with Nap
C1 a vss {cwire*wl}
Nbp truea a vdd vdd pmos_lvt nfin=6 l=21n        $ twice the first stage, 3 to 2
Nbn truea a vss vss nmos_lvt nfin=4 l=21n        $ as Nbp
C2 truea vss {cwire*wl}
Ncp trueb truea vdd vdd pmos_lvt nfin=12 l=21n   $ twice truea's stage, 3 to 2
Ncn trueb truea vss vss nmos_lvt nfin=8 l=21n    $ as Ncp
C3 trueb vss {cwire*wl}
Ndp clkp trueb vdd vdd pmos_lvt nfin=20 l=21n    $ 20 fF load at 8 GHz
Ndn clkp trueb vss vss nmos_lvt nfin=16 l=21n    $ 5 to 4 with Ndp sets the crossing
C4 clkp vss {cwire*wl}

* COMPLEMENT PATH
* one inversion fewer, its first stage loaded to stand in for the missing one
Nep compa clk vdd vdd pmos_lvt nfin=3 l=21n      $ as Nap, 20-fin load stands in for a stage
Nen compa clk vss vss nmos_lvt nfin=2 l=21n      $ as Nep, 3 to 2
C5 compa vss {cwire*wl}
Nfp compb compa vdd vdd pmos_lvt nfin=12 l=21n   $ as Ncp
Nfn compb compa vss vss nmos_lvt nfin=8 l=21n    $ as Ncn
C6 compb vss {cwire*wl}
Ngp clkn compb vdd vdd pmos_lvt nfin=20 l=21n    $ as Ndp
Ngn clkn compb vss vss nmos_lvt nfin=16 l=21n    $ as Ndn
C7 clkn vss {cwire*wl}

* CROSS-COUPLED PAIRS
* weak inverters back to back hold each pair of opposite nodes to one crossing
Nxap compa truea vdd vdd pmos_lvt nfin=2 l=21n   $ weaker than Nep and Nen, which drive compa
Nxan compa truea vss vss nmos_lvt nfin=1 l=21n   $ as Nxap
Nxbp truea compa vdd vdd pmos_lvt nfin=2 l=21n   $ as Nxap, weaker than Nbp and Nbn
Nxbn truea compa vss vss nmos_lvt nfin=1 l=21n   $ as Nxbp
Nxcp compb trueb vdd vdd pmos_lvt nfin=3 l=21n   $ a quarter of the inner stage
Nxcn compb trueb vss vss nmos_lvt nfin=2 l=21n   $ as Nxcp
Nxdp trueb compb vdd vdd pmos_lvt nfin=3 l=21n   $ as Nxcp
Nxdn trueb compb vss vss nmos_lvt nfin=2 l=21n   $ as Nxcp
Nxep clkn clkp vdd vdd pmos_lvt nfin=3 l=21n     $ 3 of the driver's 20 PMOS fins
Nxen clkn clkp vss vss nmos_lvt nfin=2 l=21n     $ as Nxep
Nxfp clkp clkn vdd vdd pmos_lvt nfin=3 l=21n     $ as Nxep
Nxfn clkp clkn vss vss nmos_lvt nfin=2 l=21n     $ as Nxep
.ends obuf
