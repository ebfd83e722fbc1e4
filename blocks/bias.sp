* bias: beta multiplier with start-up, a VDD/R reference, the fixed header's filtered gate line, the DTC's filtered current and vmid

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
* vmid at VDD/2, and a tap at VDD/7 for the reference
Rtop vdd vmid {100k*rscale}                          $ 3.5 uA, so vmid and the tap settle in 25 ns
Rmiddle vmid tap {71.429k*rscale}
Rbottom tap vss {28.571k*rscale}
Cmid vmid vss {0.5p*cscale}                          $ quiet against gate kicks
Ctap tap vss {0.5p*cscale}                           $ as Cmid
Cvmid vmid vss {cwire*wl}
Ctap_wire tap vss {cwire*wl}

* VDD/R REFERENCE
* The amplifier forces VDD/7 across Rreference, so the current is VDD/(7 R):
* flat in temperature and process, 1/R like the loop filter's R1, and in
* proportion to VDD like the calibration taps.
Ntail tail pbias vdd vdd pmos_lvt nfin=2 l=42n                 $ 2 uA from the core
Npair_tap amp_diode tap tail vdd pmos_lvt nfin=4 l=84n         $ PMOS pair, inputs near 0.1 V
Npair_sense amp_out sense tail vdd pmos_lvt nfin=4 l=84n       $ as Npair_tap
Nload_diode amp_diode amp_diode vss vss nmos_slvt nfin=1 l=84n $ slvt keeps the pair out of triode at 125 C
Nload amp_out amp_diode vss vss nmos_slvt nfin=1 l=84n          $ as Nload_diode
Ccompensate amp_out vss {1p*cscale}                            $ dominant pole of the reference loop
Npass reference amp_out sense vss nmos_slvt nfin=16 l=42n     $ low gate drive, so the amplifier's output stays below its tail
Rreference sense vss {10k*rscale}                              $ 10 uA at tt
Nreference reference reference vdd vdd pmos_lvt nfin=10 l=42n  $ unit of the VDD/R mirrors
Ctail tail vss {cwire*wl}
Camp_diode amp_diode vss {cwire*wl}
Camp_out amp_out vss {cwire*wl}
Csense sense vss {cwire*wl}
Creference reference vss {cwire*wl}

* PUMP AND AMPLIFIER CURRENTS
Ncp ib_cp reference vdd vdd pmos_lvt nfin=10 l=42n   $ VDD/R law, 10 uA
Nuga ib_uga pbias vdd vdd pmos_lvt nfin=10 l=42n     $ PTAT law as before, 10 uA
Cib_cp ib_cp vss {cwire*wl}
Cib_uga ib_uga vss {cwire*wl}

* FIXED HEADER GATE
* ib_vtoi is the gate line of the ring's fixed header, not a current: the
* header's unit diode sits here, behind the 1 kHz filter, so neither the
* reference nor the diode reaches the ring above the filter's corner. A filter
* after a mirror is the only kind that cuts the mirror's own noise, and only
* this block has fast to short it.
* The diode takes 65 uA on the VDD/R law less 16 uA on the PTAT law, so the
* ring's fixed current falls about 18 % from -40 to 125 C. That cancels the
* ring's own loss of frequency gain when hot and keeps K_vco a constant
* share of the frequency.
Nvtoi_copy vtoi_n reference vdd vdd pmos_lvt nfin=10 l=42n      $ 10 uA from the VDD/R reference
Nvtoi_n vtoi_n vtoi_n vss vss nmos_lvt nfin=4 l=84n             $ 4 x L_min for matching
Nvtoi_sink vtoi_diode vtoi_n vss vss nmos_lvt nfin=26 l=84n     $ 6.5 x Nvtoi_n, 65 uA
Nvtoi_ptat vtoi_diode pbias vdd vdd pmos_lvt nfin=16 l=42n      $ 16 x the core's unit, 16 uA at 25 C
Nvtoi_diode vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=8 l=42n $ the fixed header's unit, 49 uA at 25 C
Rvtoi vtoi_diode ib_vtoi {10.4meg*rscale}            $ 0.64 kHz with Cvtoi, 1 kHz at ff
Cvtoi ib_vtoi vdd {24p*cscale}                       $ large, so the resistor's own noise stays near 3e-10 V/rtHz at 1 MHz
Xvtoi_switch vtoi_diode ib_vtoi fast fast_b vdd vss bias_switch wl={wl}
Cvtoi_n vtoi_n vss {cwire*wl}
Cvtoi_diode vtoi_diode vss {cwire*wl}
Cib_vtoi ib_vtoi vss {cwire*wl}

* DTC LOW-PASS
* as the vtoi line, on the PTAT law that the DTC was designed with
Ndtc_sink dtc_diode nbias vss vss nmos_lvt nfin=20 l=42n  $ 10 uA copy of the core
Ndtc_diode dtc_diode dtc_diode vdd vdd pmos_lvt nfin=10 l=42n
Rdtc dtc_diode dtc_quiet {25meg*rscale}              $ as Rvtoi
Cdtc dtc_quiet vdd {10p*cscale}
Xdtc_switch dtc_diode dtc_quiet fast fast_b vdd vss bias_switch wl={wl}
Ndtc ib_dtc dtc_quiet vdd vdd pmos_lvt nfin=10 l=42n  $ 1 to 1 copy of the filtered diode, 10 uA
Cdtc_diode dtc_diode vss {cwire*wl}
Cdtc_quiet dtc_quiet vss {cwire*wl}
Cib_dtc ib_dtc vss {cwire*wl}

* FAST
Nfast_n fast_b fast vss vss nmos_lvt nfin=1 l=21n    $ minimum: static, moves once after settling
Nfast_p fast_b fast vdd vdd pmos_lvt nfin=1 l=21n    $ as Nfast_n
Cfast_b fast_b vss {cwire*wl}

.ends bias

* transmission gate across a filter resistor, on while fast is high
.subckt bias_switch a b fast fast_b vdd vss wl=1
Npass_n a fast b vss nmos_lvt nfin=16 l=21n          $ a few kOhm, far below the filter resistor it shorts
Npass_p a fast_b b vdd pmos_lvt nfin=16 l=21n        $ as Npass_n
.ends bias_switch
