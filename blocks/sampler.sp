* sampler

* TRIMMED DELAY LINE
.subckt sampler_delay in out trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wl=1
* input stage drives the trim node, so its strength sets the step
Nip slow in vdd vdd pmos_lvt nfin=3 l=21n        $ as Nin, same trim node
Nin slow in vss vss nmos_lvt nfin=3 l=21n        $ about 1 ps for each 0.31 fF at tt
C1 slow vss {cwire*wl}

* binary-weighted capacitors, switched at their bottom plates
* Switch fins follow the capacitor, so every bit has the same R x C and an off
* switch leaves the same share of its capacitor on the node.
Ns5 b5 trim5 vss vss nmos_lvt nfin=32 l=21n      $ 32 x Ns0, as Cb5 is 32 x Cb0
Cb5 slow b5 {10f*cscale}
Ns4 b4 trim4 vss vss nmos_lvt nfin=16 l=21n      $ 16 x Ns0, follows Cb4
Cb4 slow b4 {5f*cscale}
Ns3 b3 trim3 vss vss nmos_lvt nfin=8 l=21n       $ 8 x Ns0, follows Cb3
Cb3 slow b3 {2.5f*cscale}
Ns2 b2 trim2 vss vss nmos_lvt nfin=4 l=21n       $ 4 x Ns0, follows Cb2
Cb2 slow b2 {1.25f*cscale}
Ns1 b1 trim1 vss vss nmos_lvt nfin=2 l=21n       $ 2 x Ns0, follows Cb1
Cb1 slow b1 {0.625f*cscale}
Ns0 b0 trim0 vss vss nmos_lvt nfin=1 l=21n       $ unit switch for the one-step capacitor
Cb0 slow b0 {0.3125f*cscale}                      $ one step, 1 ps at tt
C5 b5 vss {cwire*wl}
C6 b4 vss {cwire*wl}
C7 b3 vss {cwire*wl}
C8 b2 vss {cwire*wl}
C9 b1 vss {cwire*wl}
C10 b0 vss {cwire*wl}

* restore the slow edge
Nap fast1 slow vdd vdd pmos_lvt nfin=2 l=21n     $ 2 fins, keeps the trim node's load small
Nan fast1 slow vss vss nmos_lvt nfin=2 l=21n     $ as Nap
C2 fast1 vss {cwire*wl}
Nbp fast2 fast1 vdd vdd pmos_lvt nfin=3 l=21n    $ 3 fins, taper to the 6-fin driver
Nbn fast2 fast1 vss vss nmos_lvt nfin=3 l=21n    $ as Nbp
C3 fast2 vss {cwire*wl}
Ncp out fast2 vdd vdd pmos_lvt nfin=6 l=21n       $ drives the sense amplifier's clock, 8 fins of gate
Ncn out fast2 vss vss nmos_lvt nfin=6 l=21n      $ as Ncp
C4 out vss {cwire*wl}
.ends sampler_delay

.subckt sampler ref divd trim5 trim4 trim3 trim2 trim1 trim0 sign vdd vss wl=1
* REFERENCE PATH
Xref ref clock trim5 trim4 trim3 trim2 trim1 trim0 vdd vss sampler_delay wl={wl}

* DIVD PATH
* a copy of the reference path held at the middle code, so the two cancel there
Xdivd divd line vdd vss vss vss vss vss vdd vss sampler_delay wl={wl}
* two more stages stand for the sense amplifier's own delay from its clock
* to the moment it decides
Nep lineb line vdd vdd pmos_lvt nfin=1 l=21n     $ one-fin stage standing for the decision delay
Nen lineb line vss vss nmos_lvt nfin=1 l=21n     $ as Nep
C12 lineb vss {cwire*wl}
Nfp data lineb vdd vdd pmos_lvt nfin=2 l=21n     $ two-fin stage, with Nep the decision delay
Nfn data lineb vss vss nmos_lvt nfin=2 l=21n     $ as Nfp
C13 data vss {cwire*wl}

* THRESHOLD
R1 vdd threshold {40k*rscale}                     $ 9 uA, a tenth of the power budget
R2 threshold vss {40k*rscale}
C1 threshold vss {20f*cscale}                     $ holds the threshold through the input pair's kick
C2 threshold vdd {20f*cscale}

* SENSE AMPLIFIER
Ntail tail clock vss vss nmos_lvt nfin=4 l=21n   $ tail as wide as one input device
Nina early data tail vss nmos_slvt nfin=4 l=42n  $ slvt for 0.33 V of common mode at ss, long for matching
Ninb late threshold tail vss nmos_slvt nfin=4 l=42n $ as Nina, matched pair
Nna outm outp early vss nmos_lvt nfin=2 l=21n    $ cross-coupled, half an input device
Nnb outp outm late vss nmos_lvt nfin=2 l=21n     $ as Nna
Npa outm outp vdd vdd pmos_lvt nfin=2 l=21n      $ cross-coupled, as Nna
Npb outp outm vdd vdd pmos_lvt nfin=2 l=21n      $ as Npa
Nra outm clock vdd vdd pmos_lvt nfin=1 l=21n     $ minimum: 1.6 ns of reset at 312.5 MHz
Nrb outp clock vdd vdd pmos_lvt nfin=1 l=21n     $ as Nra
Nrc early clock vdd vdd pmos_lvt nfin=1 l=21n    $ as Nra
Nrd late clock vdd vdd pmos_lvt nfin=1 l=21n     $ as Nra
C3 tail vss {cwire*wl}
C4 early vss {cwire*wl}
C5 late vss {cwire*wl}
C6 outm vss {cwire*wl}
C7 outp vss {cwire*wl}

* SR LATCH
* inverters give the sense amplifier a load that does not depend on the
* latched state, which otherwise leaves a hysteresis of a few picoseconds
Nsp set outp vdd vdd pmos_lvt nfin=1 l=21n       $ minimum, the same load on outp in either state
Nsn set outp vss vss nmos_lvt nfin=1 l=21n       $ as Nsp
Nrp reset outm vdd vdd pmos_lvt nfin=1 l=21n     $ as Nsp, on outm
Nrn reset outm vss vss nmos_lvt nfin=1 l=21n     $ as Nrp
C8 set vss {cwire*wl}
C9 reset vss {cwire*wl}

* set rises when divd is still low at the clock
Nqp1 qx reset vdd vdd pmos_lvt nfin=2 l=21n      $ 2 fins: series pair matching a 1-fin pull-down
Nqp2 q qb qx vdd pmos_lvt nfin=2 l=21n           $ as Nqp1
Nqn1 q reset vss vss nmos_lvt nfin=1 l=21n       $ minimum: latch at the 312.5 MHz REF rate
Nqn2 q qb vss vss nmos_lvt nfin=1 l=21n          $ as Nqn1
Nbp1 bx set vdd vdd pmos_lvt nfin=2 l=21n        $ as Nqp1
Nbp2 qb q bx vdd pmos_lvt nfin=2 l=21n           $ as Nqp1
Nbn1 qb set vss vss nmos_lvt nfin=1 l=21n        $ as Nqn1
Nbn2 qb q vss vss nmos_lvt nfin=1 l=21n          $ as Nqn1
C10 q vss {cwire*wl}
C11 qb vss {cwire*wl}
C14 qx vss {cwire*wl}
C15 bx vss {cwire*wl}

* OUTPUT
Nop sign qb vdd vdd pmos_lvt nfin=2 l=21n        $ 2 fins: drives sign out to the logic
Non sign qb vss vss nmos_lvt nfin=2 l=21n        $ as Nop
C16 sign vss {cwire*wl}
.ends sampler
