* beta-multiplier bias with start-up, four 10 uA sources and vmid

.subckt bias ib_cp ib_vtoi ib_uga ib_dtc vmid vdd vss wl=1

* CORE
Nn1 nbias nbias vss vss nmos_lvt nfin=2 l=42n        $ weak inversion at 1 uA, so the loop is PTAT over R
Nn2 pbias nbias degen vss nmos_lvt nfin=8 l=42n      $ 4x density step sets I R = n Vt ln 4
Rdegen degen vss {46k*rscale}                        $ 1 uA at tt
Np1 nbias pbias vdd vdd pmos_lvt nfin=1 l=42n        $ unit of every mirror below
Np2 pbias pbias vdd vdd pmos_lvt nfin=1 l=42n        $ as Np1, 1 to 1 core mirror
Cnbias nbias vss {cwire*wl}
Cpbias pbias vss {cwire*wl}
Cdegen degen vss {cwire*wl}

* START-UP
Rkick vdd kick {4meg*rscale}                        $ 0.17 uA when started, the only lasting cost
Nsense kick nbias vss vss nmos_lvt nfin=2 l=42n      $ copies 1 uA, six times the pull-up, so kick sits near vss
Nkick pbias kick vss vss nmos_lvt nfin=1 l=21n       $ pulls pbias down only while the core is dead
Ckick kick vss {cwire*wl}

* OUTPUTS
Ncp ib_cp pbias vdd vdd pmos_lvt nfin=10 l=42n       $ 10 x unit gives 10 uA
Nvtoi ib_vtoi pbias vdd vdd pmos_lvt nfin=10 l=42n   $ as Ncp, 10 uA
Nuga ib_uga pbias vdd vdd pmos_lvt nfin=10 l=42n     $ as Ncp, 10 uA
Ndtc ib_dtc pbias vdd vdd pmos_lvt nfin=10 l=42n     $ as Ncp, 10 uA
Cib_cp ib_cp vss {cwire*wl}
Cib_vtoi ib_vtoi vss {cwire*wl}
Cib_uga ib_uga vss {cwire*wl}
Cib_dtc ib_dtc vss {cwire*wl}

* MID-SUPPLY REFERENCE
Rtop vdd vmid {1meg*rscale}                          $ 0.35 uA, gates only
Rbottom vmid vss {1meg*rscale}
Cmid vmid vss {0.5p*cscale}                          $ 0.25 us, quiet against gate kicks
Cvmid vmid vss {cwire*wl}

.ends bias
