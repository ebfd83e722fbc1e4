* sampler

* TRIMMED DELAY LINE
.subckt sampler_delay in out trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wl=1

* STARVED INPUT STAGE
* The trim node falls on REF's rising edge through Nstarve, whose gate sits at 0.46 of the
* supply. There an lvt device's current, with the kit's gate capacitance, gives nearly the
* same step at tt, ss and ff, where an inverter's own current spreads 1.8 to 1.
Rbias_top vdd bias {135k*rscale}                   $ 2.8 uA divider, ratio only
Rbias_bottom bias vss {115k*rscale}
Cbias bias vss {200f*cscale}                       $ large, or the last edge's kick on the gate shows as hysteresis
Nip slow in vdd vdd pmos_lvt nfin=3 l=21n         $ resets the trim node while REF is low
Nin slow in stack vss nmos_lvt nfin=4 l=21n       $ wider than Nstarve, so Nstarve sets the current
Nstarve stack bias vss vss nmos_lvt nfin=3 l=21n  $ 3 fins: about 1.3 ps a step
C1 slow vss {cwire*wl}
C11 stack vss {cwire*wl}

* BINARY-WEIGHTED GATE CAPACITORS
* Each bit's inverter drives the channel of its capacitor: a set bit puts the channel at
* ground and the gate, on the trim node, stays inverted over the whole fall. A capacitor
* whose plate floats pulls that plate below ground and turns its switch on.
Nb5n bb5 trim5 vss vss nmos_lvt nfin=8 l=21n      $ a quarter of its capacitor's fins, holds the plate
Nb5p bb5 trim5 vdd vdd pmos_lvt nfin=8 l=21n      $ as Nb5n
Nc5 bb5 slow bb5 vss nmos_lvt nfin=32 l=21n       $ 32 units
Nb4n bb4 trim4 vss vss nmos_lvt nfin=4 l=21n      $ as Nb5n
Nb4p bb4 trim4 vdd vdd pmos_lvt nfin=4 l=21n      $ as Nb5n
Nc4 bb4 slow bb4 vss nmos_lvt nfin=16 l=21n       $ 16 units
Nb3n bb3 trim3 vss vss nmos_lvt nfin=2 l=21n      $ as Nb5n
Nb3p bb3 trim3 vdd vdd pmos_lvt nfin=2 l=21n      $ as Nb5n
Nc3 bb3 slow bb3 vss nmos_lvt nfin=8 l=21n        $ 8 units
Nb2n bb2 trim2 vss vss nmos_lvt nfin=1 l=21n      $ as Nb5n
Nb2p bb2 trim2 vdd vdd pmos_lvt nfin=1 l=21n      $ as Nb5n
Nc2 bb2 slow bb2 vss nmos_lvt nfin=4 l=21n        $ 4 units
Nb1n bb1 trim1 vss vss nmos_lvt nfin=1 l=21n      $ minimum
Nb1p bb1 trim1 vdd vdd pmos_lvt nfin=1 l=21n      $ minimum
Nc1 bb1 slow bb1 vss nmos_lvt nfin=2 l=21n        $ 2 units
Nb0n bb0 trim0 vss vss nmos_lvt nfin=1 l=21n      $ minimum
Nb0p bb0 trim0 vdd vdd pmos_lvt nfin=1 l=21n      $ minimum
Nc0 bb0 slow bb0 vss nmos_lvt nfin=1 l=21n        $ one unit, one step
C5 bb5 vss {cwire*wl}
C6 bb4 vss {cwire*wl}
C7 bb3 vss {cwire*wl}
C8 bb2 vss {cwire*wl}
C9 bb1 vss {cwire*wl}
C10 bb0 vss {cwire*wl}

* RESTORE THE SLOW EDGE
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
