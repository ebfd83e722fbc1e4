* bias: beta multiplier, VDD/R reference, filtered lines for the ring and the DTC, vmid

.subckt bias ib_cp ib_vtoi ib_uga ib_dtc vmid fast vdd vss wl=1

* CORE
* Weak inversion, so the current is PTAT over R: n Vt ln 4 / Rdegen.
Nn1 nbias nbias vss vss nmos_lvt nfin=2 l=42n        $ weak inversion at 1 uA
Nn2 pbias nbias degen vss nmos_lvt nfin=8 l=42n      $ 4x density step sets I R = n Vt ln 4
Rdegen degen vss {46k*rscale}                        $ 1 uA at tt
Np1 nbias pbias vdd vdd pmos_lvt nfin=1 l=42n        $ unit of the PTAT mirrors below
Np2 pbias pbias vdd vdd pmos_lvt nfin=1 l=42n        $ as Np1, 1 to 1 core mirror
Cnbias nbias vss {cwire*wl}
Cpbias pbias vss {cwire*wl}
Cdegen degen vss {cwire*wl}

* START-UP
Rkick vdd kick {1meg*rscale}                        $ 0.7 uA when started, strong enough to start the core within 0.5 us
Nsense kick nbias vss vss nmos_lvt nfin=2 l=42n      $ copies 1 uA, more than the pull-up, so kick sits near vss
Nkick pbias kick vss vss nmos_lvt nfin=1 l=21n       $ pulls pbias down only while the core is dead
Ckick kick vss {cwire*wl}

* SUPPLY DIVIDER
* vmid at VDD/2, and a tap at VDD/3 for the reference
Rtop vdd vmid {100k*rscale}                          $ 3.5 uA, so vmid and the tap settle in 25 ns
Rmiddle vmid tap {33.333k*rscale}
Rbottom tap vss {66.667k*rscale}
Cmid vmid vss {0.5p*cscale}                          $ quiet against gate kicks
Ctap tap vss {0.5p*cscale}                           $ as Cmid
Cvmid vmid vss {cwire*wl}
Ctap_wire tap vss {cwire*wl}

* VDD/R REFERENCE AND THE FIXED HEADER'S UNIT DIODE
* The amplifier forces VDD/3 across Rsense, so the branch carries VDD/(3 R):
* flat in process, 1/R like the loop filter's R1, and in proportion to VDD
* like the calibration taps. The header's unit diode is this branch's own
* load, so no mirror lies between the reference and the header line, and a
* tap of VDD/3 keeps the amplifier's offset a small share of its input.
* Every device whose offset reaches the line is split into single-fin units, each its
* own instance, so each unit's 10 mV threshold offset averages out.
Ntail tail pbias vdd vdd pmos_lvt nfin=2 l=42n                     $ 2 uA from the core
Npair_tap0 amp_diode tap tail vdd pmos_lvt nfin=1 l=168n           $ pair of 4 long units a side: 4 x L_min for its offset
Npair_tap1 amp_diode tap tail vdd pmos_lvt nfin=1 l=168n           $ as Npair_tap0
Npair_tap2 amp_diode tap tail vdd pmos_lvt nfin=1 l=168n           $ as Npair_tap0
Npair_tap3 amp_diode tap tail vdd pmos_lvt nfin=1 l=168n           $ as Npair_tap0
Npair_sense0 amp_out sense tail vdd pmos_lvt nfin=1 l=168n         $ as Npair_tap0
Npair_sense1 amp_out sense tail vdd pmos_lvt nfin=1 l=168n         $ as Npair_tap0
Npair_sense2 amp_out sense tail vdd pmos_lvt nfin=1 l=168n         $ as Npair_tap0
Npair_sense3 amp_out sense tail vdd pmos_lvt nfin=1 l=168n         $ as Npair_tap0
Nload_diode amp_diode amp_diode load_diode_source vss nmos_slvt nfin=1 l=84n $ slvt keeps the pair out of triode at 125 C
Rload_diode load_diode_source vss {50k*rscale}                     $ 50 mV at 1 uA, so a load's offset reaches the input at under half
Nload amp_out amp_diode load_source vss nmos_slvt nfin=1 l=84n     $ as Nload_diode
Rload load_source vss {50k*rscale}                                 $ as Rload_diode
Ccompensate amp_out vss {1p*cscale}                                $ dominant pole of the reference loop
Nline0 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ the fixed header's unit: eight 1-fin diodes, about 47 uA in all
Nline1 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Nline2 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Nline3 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Nline4 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Nline5 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Nline6 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Nline7 vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=1 l=42n        $ as Nline0
Npass vtoi_diode amp_out sense vss nmos_slvt nfin=48 l=42n         $ wide, so its gate stays below the amplifier's tail
Rsense sense vss {4.97k*rscale}                                    $ 47 uA at tt
Ctail tail vss {cwire*wl}
Camp_diode amp_diode vss {cwire*wl}
Camp_out amp_out vss {cwire*wl}
Cload_diode_source load_diode_source vss {cwire*wl}
Cload_source load_source vss {cwire*wl}
Csense sense vss {cwire*wl}

* PUMP AND AMPLIFIER CURRENTS
Ncp ib_cp dtc_diode cp_source vdd pmos_slvt nfin=4 l=42n  $ four of the DTC diode's units, 10 uA on the VDD/R law
Rcp vdd cp_source {13k*rscale}                          $ degenerates the copy as the units are
Nuga ib_uga pbias vdd vdd pmos_lvt nfin=10 l=42n     $ PTAT law as before, 10 uA
Ccp_source cp_source vss {cwire*wl}
Cib_cp ib_cp vss {cwire*wl}
Cib_uga ib_uga vss {cwire*wl}

* FIXED HEADER LINE FILTER
* ib_vtoi is the fixed header's gate line, not a current. The unit diode sits
* here behind the 1 kHz filter, because only a filter after the last device
* cuts that device's own noise, and only this block has fast to short it.
* The ring's 1200 fins of header leak about 2.5 nA from the line at ss 125 C,
* so the filter is a low resistor on a large capacitor: 3 mV of shift at ss.
Rvtoi vtoi_diode ib_vtoi {1.04meg*rscale}            $ 0.64 kHz with Cvtoi, 1 kHz at ff
Cvtoi ib_vtoi vdd {240p*cscale}                      $ large, so the resistor's own noise stays near 1e-10 V/rtHz at 1 MHz
Nvtoi_short_n vtoi_diode fast ib_vtoi vss nmos_slvt nfin=192 l=21n   $ shorts Rvtoi with fast high: slvt for drive at a 0.33 V line
Nvtoi_short_p vtoi_diode line_fast_b ib_vtoi vdd pmos_slvt nfin=192 l=21n $ as Nvtoi_short_n
Cvtoi_diode vtoi_diode vss {cwire*wl}
Cib_vtoi ib_vtoi vss {cwire*wl}

* FIXED HEADER LINE CHARGER
* A tenfold copy of the unit branch on the amplifier's output joins the unit
* diode while fast is high, so the 240 pF settles in well under 2 us. It runs
* at the unit's current density, so the line does not move when the charger
* lets go. With fast low the copy's gate is grounded and its diode node rises
* to vdd, so it draws nothing.
Ncharge_diode charge charge vdd vdd pmos_slvt nfin=81 l=42n         $ 10 x the unit diode; a wide device carries about 1 % less a fin
Ncharge_source charge charge_gate charge_sense vss nmos_slvt nfin=480 l=42n $ 10 x Npass
Rcharge charge_sense vss {497*rscale}                               $ Rsense / 10
* The pass device is an NMOS alone. A PMOS beside it would sit at zero Vgs with
* the charger off and leak about 0.5 uA into the diode at ss 125 C.
Ncharge_pass charge fast vtoi_diode vss nmos_slvt nfin=256 l=21n    $ slvt for drive at a 0.33 V line
Ngate_n amp_out fast charge_gate vss nmos_lvt nfin=2 l=21n          $ passes the amplifier's output to the copy while fast is high
Ngate_p amp_out line_fast_b charge_gate vdd pmos_lvt nfin=2 l=21n   $ as Ngate_n
Ngate_off charge_gate line_fast_b vss vss nmos_lvt nfin=1 l=21n     $ grounds the copy's gate with fast low
Ncharge_rest charge fast vdd vdd pmos_lvt nfin=1 l=21n              $ holds the copy's diode at vdd with fast low
Ccharge_sense charge_sense vss {cwire*wl}
Ccharge charge vss {cwire*wl}
Ccharge_gate charge_gate vss {cwire*wl}

* DTC LOW-PASS
* A second copy of the reference branch on the amplifier's output, on the
* VDD/R law. The DTC's start window is its unit current through Rstart, so it
* stays a fixed fraction of VDD over process and temperature. The diode and
* the output are four 1-fin units each, degenerated by about 0.12 V, so a
* unit's 10 mV moves ib_dtc by under 2 %.
Ndtc_copy dtc_diode amp_out dtc_sense vss nmos_slvt nfin=10 l=42n  $ a fifth of Npass, about 10 uA
Rdtc_sense dtc_sense vss {20.0k*rscale}
Ndtc_diode0 dtc_diode dtc_diode dtc_diode_source0 vdd pmos_slvt nfin=1 l=42n $ unit of the DTC mirror
Ndtc_diode1 dtc_diode dtc_diode dtc_diode_source1 vdd pmos_slvt nfin=1 l=42n $ as Ndtc_diode0
Ndtc_diode2 dtc_diode dtc_diode dtc_diode_source2 vdd pmos_slvt nfin=1 l=42n $ as Ndtc_diode0
Ndtc_diode3 dtc_diode dtc_diode dtc_diode_source3 vdd pmos_slvt nfin=1 l=42n $ as Ndtc_diode0
Rdtc_diode0 vdd dtc_diode_source0 {48k*rscale}       $ 0.12 V at 2.5 uA
Rdtc_diode1 vdd dtc_diode_source1 {48k*rscale}       $ as Rdtc_diode0
Rdtc_diode2 vdd dtc_diode_source2 {48k*rscale}       $ as Rdtc_diode0
Rdtc_diode3 vdd dtc_diode_source3 {48k*rscale}       $ as Rdtc_diode0
Rdtc dtc_diode dtc_quiet {50meg*rscale}              $ 0.64 kHz with Cdtc, 1 kHz at ff
Cdtc dtc_quiet vdd {5p*cscale}
Xdtc_switch dtc_diode dtc_quiet fast fast_b vdd vss bias_switch wl={wl}
Ndtc0 ib_dtc dtc_quiet dtc_source0 vdd pmos_slvt nfin=1 l=42n  $ 1 to 1 copy of the filtered diode, 10 uA in all
Ndtc1 ib_dtc dtc_quiet dtc_source1 vdd pmos_slvt nfin=1 l=42n  $ as Ndtc0
Ndtc2 ib_dtc dtc_quiet dtc_source2 vdd pmos_slvt nfin=1 l=42n  $ as Ndtc0
Ndtc3 ib_dtc dtc_quiet dtc_source3 vdd pmos_slvt nfin=1 l=42n  $ as Ndtc0
Rdtc0 vdd dtc_source0 {48k*rscale}                   $ as Rdtc_diode0
Rdtc1 vdd dtc_source1 {48k*rscale}                   $ as Rdtc_diode0
Rdtc2 vdd dtc_source2 {48k*rscale}                   $ as Rdtc_diode0
Rdtc3 vdd dtc_source3 {48k*rscale}                   $ as Rdtc_diode0
Cdtc_sense dtc_sense vss {cwire*wl}
Cdtc_diode dtc_diode vss {cwire*wl}
Cdtc_quiet dtc_quiet vss {cwire*wl}
Cib_dtc ib_dtc vss {cwire*wl}

* FAST
Nfast_n fast_b fast vss vss nmos_lvt nfin=1 l=21n    $ minimum: static, moves once after settling
Nfast_p fast_b fast vdd vdd pmos_lvt nfin=1 l=21n    $ as Nfast_n
Cfast_b fast_b vss {cwire*wl}
* The line's switches have their own inverter, so the DTC switch keeps its sharp edge.
Nline_fast_n line_fast_b fast vss vss nmos_lvt nfin=8 l=21n    $ drives 192 fins of switch gate
Nline_fast_p line_fast_b fast vdd vdd pmos_lvt nfin=8 l=21n    $ as Nline_fast_n
Cline_fast_b line_fast_b vss {cwire*wl}

.ends bias

* transmission gate across a filter resistor, on while fast is high
.subckt bias_switch a b fast fast_b vdd vss wl=1
Npass_n a fast b vss nmos_lvt nfin=16 l=21n          $ a few kOhm, far below the filter resistor it shorts
Npass_p a fast_b b vdd pmos_lvt nfin=16 l=21n        $ as Npass_n
.ends bias_switch
