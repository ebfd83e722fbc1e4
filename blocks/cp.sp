* cascoded current-steering charge pump with replica servo and 6-bit current

.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 cp_en ib ib_uga vctrl vdd vss wl=1

* BIAS
* ib is the bias's VDD/(7 R) current, 10 uA at tt, and I_cp is code x 2 uA
* scaled by it. I_cp R1 therefore holds at every R corner and moves with VDD
* as the calibration taps do. Its temperature law is that of the reference:
* flat, the sense node within 1 % from -40 to 125 C.
Xreference ib ib cascode_n vss cp_sink wl={wl}            $ a sink unit as the diode, so every sink copies it at its own drain level
Xreference_quarter ib ib cascode_n vss cp_sink_quarter wl={wl} $ with it 2 uA a code, so the calibrated code sits near 30 with steps under 4 %
Nugabias1 ib_uga ib_uga vss vss nmos_lvt nfin=1 l=168n   $ the 2.5 uA unit the UGA tails copy
Nugabias2 ib_uga ib_uga vss vss nmos_lvt nfin=1 l=168n   $ as Nugabias1
Nugabias3 ib_uga ib_uga vss vss nmos_lvt nfin=1 l=168n   $ as Nugabias1
Nugabias4 ib_uga ib_uga vss vss nmos_lvt nfin=1 l=168n   $ as Nugabias1
Cib ib vss {cwire*wl}
Cib_uga ib_uga vss {cwire*wl}

* CASCODE BIAS
* Each cascode gate sits on a copy of the cascode at its own density, stacked on a
* device held in triode, so the sinks and sources keep about 0.1 V each at every
* corner. The columns take 5 uA from ib through a P copy of the sink unit.
Nmirror_n pmirror ib vss vss nmos_lvt nfin=1 l=168n      $ 2.5 uA, the sink unit's device
Nmirror_p pmirror pmirror vdd vdd pmos_lvt nfin=2 l=168n $ diode at the source unit's density
Ncolumn_n1 cascode_n pmirror vdd vdd pmos_lvt nfin=2 l=168n $ two 2.5 uA copies, 5 uA into the N column
Ncolumn_n2 cascode_n pmirror vdd vdd pmos_lvt nfin=2 l=168n $ as Ncolumn_n1
Ncopy_n cascode_n cascode_n knee_n vss nmos_lvt nfin=1 l=42n $ the sink cascode's 5 uA a fin
Ntriode_n knee_n cascode_n vss vss nmos_lvt nfin=1 l=84n  $ triode at 4x minimum length, 0.09 to 0.11 V across over the corners
Ncolumn_p1 cascode_p ib vss vss nmos_lvt nfin=1 l=168n   $ two 2.5 uA copies, 5 uA out of the P column
Ncolumn_p2 cascode_p ib vss vss nmos_lvt nfin=1 l=168n   $ as Ncolumn_p1
Ncopy_p cascode_p cascode_p knee_p vdd pmos_lvt nfin=1 l=42n $ the source cascode's 5 uA a fin
Ntriode_p knee_p cascode_p vdd vdd pmos_lvt nfin=1 l=63n  $ as Ntriode_n, a shorter device for the weaker PMOS
Ccascode_n cascode_n vss {20f*cscale}                   $ quiet gate lines under the switching drains
Ccascode_p cascode_p vdd {20f*cscale}                   $ as Ccascode_n
Cpmirror pmirror vdd {cwire*wl}
Cknee_n knee_n vss {cwire*wl}
Cknee_p knee_p vss {cwire*wl}
Ccascode_n_wire cascode_n vss {cwire*wl}
Ccascode_p_wire cascode_p vss {cwire*wl}

* REPLICA
* two units each way, always on, with switches held closed like the pump's own
Xreplicap1 replica_mid_p vbp cascode_p vdd vss cp_source wl={wl}
Xreplicap2 replica_mid_p vbp cascode_p vdd vss cp_source wl={wl}
Nswitchp_replica replica vss replica_mid_p vdd pmos_slvt nfin=8 l=21n $ switch densities match the pump at code 32
Nswitchn_replica replica vdd replica_mid_n vss nmos_slvt nfin=4 l=21n $ as Nswitchp_replica
Xreplican1 replica_mid_n ib cascode_n vss cp_sink wl={wl}
Xreplican2 replica_mid_n ib cascode_n vss cp_sink wl={wl}
Creplica replica vss {cwire*wl}
Creplica_mid_p replica_mid_p vss {cwire*wl}
Creplica_mid_n replica_mid_n vss {cwire*wl}

* SERVO
* The servo drives the source gate line itself. The Miller capacitor across the
* replica's P units makes that line the loop's dominant pole, so the servo
* integrates, and Rzero moves the Miller zero into the left half plane.
Xservo replica vctrl vbp ib_uga vdd vss uga wl={wl}
Cmiller vbp miller {200f*cscale}          $ 10 ns settling at ss without overshoot
Rzero miller replica {20k*rscale}
Cvbp vbp vdd {50f*cscale}                               $ quiet gate line for 64 sources
Cmiller_wire miller vss {cwire*wl}

* DUMP FOLLOWER
Xfollower vctrl dump dump ib_uga vdd vss uga wl={wl} drive=8
Cdump dump vss {200f*cscale}                            $ holds the dump node through a pulse

* CURRENT SELECT
* bit k adds 2^k units of 2.5 uA, all gated by cp_en
Xenable0 cp_en icp0 enable0 enable0_b vdd vss cp_enable wl={wl}
Xenable1 cp_en icp1 enable1 enable1_b vdd vss cp_enable wl={wl}
Xenable2 cp_en icp2 enable2 enable2_b vdd vss cp_enable wl={wl}
Xenable3 cp_en icp3 enable3 enable3_b vdd vss cp_enable wl={wl}
Xenable4 cp_en icp4 enable4 enable4_b vdd vss cp_enable wl={wl}
Xenable5 cp_en icp5 enable5 enable5_b vdd vss cp_enable wl={wl}
Xgate0 enable0 enable0_b ib vbp gate_n0 gate_p0 vdd vss cp_gate wl={wl}
Xgate1 enable1 enable1_b ib vbp gate_n1 gate_p1 vdd vss cp_gate wl={wl}
Xgate2 enable2 enable2_b ib vbp gate_n2 gate_p2 vdd vss cp_gate wl={wl}
Xgate3 enable3 enable3_b ib vbp gate_n3 gate_p3 vdd vss cp_gate wl={wl}
Xgate4 enable4 enable4_b ib vbp gate_n4 gate_p4 vdd vss cp_gate wl={wl}
Xgate5 enable5 enable5_b ib vbp gate_n5 gate_p5 vdd vss cp_gate wl={wl}

* SOURCES
Xsource0 mid_p gate_p0 cascode_p vdd vss cp_source_quarter wl={wl}
Xsource1 mid_p gate_p1 cascode_p vdd vss cp_source_half wl={wl}
Xsource2 mid_p gate_p2 cascode_p vdd vss cp_source wl={wl}
Xsource3a mid_p gate_p3 cascode_p vdd vss cp_source wl={wl}
Xsource3b mid_p gate_p3 cascode_p vdd vss cp_source wl={wl}
Xsource4a mid_p gate_p4 cascode_p vdd vss cp_source wl={wl}
Xsource4b mid_p gate_p4 cascode_p vdd vss cp_source wl={wl}
Xsource4c mid_p gate_p4 cascode_p vdd vss cp_source wl={wl}
Xsource4d mid_p gate_p4 cascode_p vdd vss cp_source wl={wl}
Xsource5a mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5b mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5c mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5d mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5e mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5f mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5g mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Xsource5h mid_p gate_p5 cascode_p vdd vss cp_source wl={wl}
Cmid_p mid_p vss {cwire*wl}

* SINKS
Xsink0 mid_n gate_n0 cascode_n vss cp_sink_quarter wl={wl}
Xsink1 mid_n gate_n1 cascode_n vss cp_sink_half wl={wl}
Xsink2 mid_n gate_n2 cascode_n vss cp_sink wl={wl}
Xsink3a mid_n gate_n3 cascode_n vss cp_sink wl={wl}
Xsink3b mid_n gate_n3 cascode_n vss cp_sink wl={wl}
Xsink4a mid_n gate_n4 cascode_n vss cp_sink wl={wl}
Xsink4b mid_n gate_n4 cascode_n vss cp_sink wl={wl}
Xsink4c mid_n gate_n4 cascode_n vss cp_sink wl={wl}
Xsink4d mid_n gate_n4 cascode_n vss cp_sink wl={wl}
Xsink5a mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5b mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5c mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5d mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5e mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5f mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5g mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Xsink5h mid_n gate_n5 cascode_n vss cp_sink wl={wl}
Cmid_n mid_n vss {cwire*wl}

* STEERING
* slvt, and the PMOS pair twice as wide as the NMOS pair, so that on the PFD's edges
* both switches to vctrl conduct for the same time (static offset)
Nupon vctrl upb mid_p vdd pmos_slvt nfin=32 l=21n         $ 4 fins a 10 uA unit at code 32, as in the replica
Nupoff dump up mid_p vdd pmos_slvt nfin=32 l=21n          $ as Nupon, same drop into dump
Ndnon vctrl dn mid_n vss nmos_slvt nfin=16 l=21n          $ 2 fins a 10 uA unit at code 32, as in the replica
Ndnoff dump dnb mid_n vss nmos_slvt nfin=16 l=21n         $ as Ndnon, same drop into dump
Cvctrl vctrl vss {cwire*wl}
Cdump_wire dump vss {cwire*wl}

.ends cp

* 10 uA sink unit, four 2.5 uA devices averaging four threshold offsets under its own cascode
* so that every unit, and the replica, runs at the same density whatever the code
.subckt cp_sink drain gate cascode vss wl=1
Nsink1 inner gate vss vss nmos_lvt nfin=1 l=168n         $ 8x minimum length for output resistance, gm/I about 10
Nsink2 inner gate vss vss nmos_lvt nfin=1 l=168n         $ as Nsink1
Nsink3 inner gate vss vss nmos_lvt nfin=1 l=168n         $ as Nsink1
Nsink4 inner gate vss vss nmos_lvt nfin=1 l=168n         $ as Nsink1
Ncascode drain cascode inner vss nmos_lvt nfin=2 l=42n   $ 5 uA a fin, gm/I about 8
Cinner inner vss {cwire*wl}
.ends cp_sink

* 10 uA source unit
.subckt cp_source drain gate cascode vdd vss wl=1
Nsource1 inner gate vdd vdd pmos_lvt nfin=2 l=168n      $ two fins bring the PMOS to the NMOS unit's gm/I of about 10
Nsource2 inner gate vdd vdd pmos_lvt nfin=2 l=168n       $ as Nsource1
Nsource3 inner gate vdd vdd pmos_lvt nfin=2 l=168n       $ as Nsource1
Nsource4 inner gate vdd vdd pmos_lvt nfin=2 l=168n       $ as Nsource1
Ncascode drain cascode inner vdd pmos_lvt nfin=2 l=42n   $ gm/I about 8
Cinner inner vss {cwire*wl}
.ends cp_source

* 5 uA and 2.5 uA units for the two low bits, the same devices and density
.subckt cp_sink_half drain gate cascode vss wl=1
Nsink1 inner gate vss vss nmos_lvt nfin=1 l=168n         $ two of cp_sink's four devices
Nsink2 inner gate vss vss nmos_lvt nfin=1 l=168n         $ as Nsink1
Ncascode drain cascode inner vss nmos_lvt nfin=1 l=42n   $ half of cp_sink's cascode
Cinner inner vss {cwire*wl}
.ends cp_sink_half

.subckt cp_sink_quarter drain gate cascode vss wl=1
Nsink1 inner gate vss vss nmos_lvt nfin=1 l=168n         $ one of cp_sink's four devices
Ncascode drain cascode inner vss nmos_lvt nfin=1 l=84n   $ one fin at twice the length, near cp_sink's 5 uA a fin
Cinner inner vss {cwire*wl}
.ends cp_sink_quarter

.subckt cp_source_half drain gate cascode vdd vss wl=1
Nsource1 inner gate vdd vdd pmos_lvt nfin=2 l=168n       $ two of cp_source's four devices
Nsource2 inner gate vdd vdd pmos_lvt nfin=2 l=168n       $ as Nsource1
Ncascode drain cascode inner vdd pmos_lvt nfin=1 l=42n   $ half of cp_source's cascode
Cinner inner vss {cwire*wl}
.ends cp_source_half

.subckt cp_source_quarter drain gate cascode vdd vss wl=1
Nsource1 inner gate vdd vdd pmos_lvt nfin=2 l=168n       $ one of cp_source's four devices
Ncascode drain cascode inner vdd pmos_lvt nfin=1 l=84n   $ as cp_sink_quarter's cascode
Cinner inner vss {cwire*wl}
.ends cp_source_quarter

* enable and its complement for one current bit, gated by cp_en
.subckt cp_enable cp_en bit enable enable_b vdd vss wl=1
Nnandn1 enable_b cp_en nand_stack vss nmos_lvt nfin=1 l=21n $ minimum: static, moves only with the code
Nnandn2 nand_stack bit vss vss nmos_lvt nfin=1 l=21n     $ as Nnandn1
Nnandp1 enable_b cp_en vdd vdd pmos_lvt nfin=1 l=21n     $ as Nnandn1
Nnandp2 enable_b bit vdd vdd pmos_lvt nfin=1 l=21n       $ as Nnandn1
Ninvn enable enable_b vss vss nmos_lvt nfin=1 l=21n      $ minimum: three 1-fin gates, static
Ninvp enable enable_b vdd vdd pmos_lvt nfin=1 l=21n      $ as Ninvn
Cnand_stack nand_stack vss {cwire*wl}
Cenable_b enable_b vss {cwire*wl}
Cenable enable vss {cwire*wl}
.ends cp_enable

* gate switches of one current bit, to the bias lines or hard off
.subckt cp_gate enable enable_b vbn vbp gate_n gate_p vdd vss wl=1
Npassnn gate_n enable vbn vss nmos_lvt nfin=1 l=21n      $ minimum: passes a gate bias, no DC
Npassnp gate_n enable_b vbn vdd pmos_lvt nfin=1 l=21n    $ as Npassnn
Noffn gate_n enable_b vss vss nmos_lvt nfin=1 l=21n      $ minimum: holds idle sink gates at vss
Npasspn gate_p enable vbp vss nmos_lvt nfin=1 l=21n      $ as Npassnn
Npasspp gate_p enable_b vbp vdd pmos_lvt nfin=1 l=21n    $ as Npassnn
Noffp gate_p enable vdd vdd pmos_lvt nfin=1 l=21n        $ minimum: holds idle source gates at vdd
Cgate_n gate_n vss {cwire*wl}
Cgate_p gate_p vss {cwire*wl}
.ends cp_gate
