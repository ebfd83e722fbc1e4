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
* ib_vtoi is the fixed header's gate line, not a current. The header's unit
* diode sits here behind the 1 kHz filter, because only a filter after the last
* mirror cuts that mirror's own noise, and only this block has fast to short it.
* The diode takes 65 uA on the VDD/R law less 16 uA PTAT, so the ring's fixed
* current falls about 18 % from -40 to 125 C and offsets the ring's lower
* frequency gain when hot.
Nvtoi_copy vtoi_n reference vdd vdd pmos_lvt nfin=10 l=42n      $ 10 uA from the VDD/R reference
Nvtoi_n vtoi_n vtoi_n vss vss nmos_lvt nfin=4 l=84n             $ 4 x L_min for matching
Nvtoi_sink vtoi_sink vtoi_n vss vss nmos_lvt nfin=26 l=84n      $ 6.5 x Nvtoi_n, 65 uA
Nvtoi_match vtoi_diode vdd vtoi_sink vss nmos_lvt nfin=26 l=21n $ always on: the charger's cut device at a tenth
Nvtoi_ptat vtoi_diode pbias vdd vdd pmos_lvt nfin=16 l=42n      $ 16 x the core's unit, 16 uA at 25 C
Nvtoi_diode vtoi_diode vtoi_diode vdd vdd pmos_slvt nfin=8 l=42n $ the fixed header's unit, 49 uA at 25 C
* The ring's 1200 fins of header leak about 2.5 nA from the line at ss 125 C,
* so the filter is a low resistor on a large capacitor: 3 mV of shift at ss.
Rvtoi vtoi_diode ib_vtoi {1.04meg*rscale}            $ 0.64 kHz with Cvtoi, 1 kHz at ff
Cvtoi ib_vtoi vdd {240p*cscale}                      $ large, so the resistor's own noise stays near 1e-10 V/rtHz at 1 MHz
Nvtoi_short_n vtoi_diode fast ib_vtoi vss nmos_slvt nfin=192 l=21n   $ shorts Rvtoi with fast high: slvt for drive at a 0.33 V line
Nvtoi_short_p vtoi_diode line_fast_b ib_vtoi vdd pmos_slvt nfin=192 l=21n $ as Nvtoi_short_n
Cvtoi_n vtoi_n vss {cwire*wl}
Cvtoi_sink vtoi_sink vss {cwire*wl}
Cvtoi_diode vtoi_diode vss {cwire*wl}
Cib_vtoi ib_vtoi vss {cwire*wl}

* FIXED HEADER LINE CHARGER
* Ten copies of the unit branch join the unit diode while fast is high, so the
* 240 pF settles in well under 2 us. They run at the unit's current density,
* each leg with its own share of the cut device, so the line's level does not
* move when the charger lets go. With fast low the charger's node rises to vdd
* and draws nothing.
Ncharge_sink charge_sink vtoi_n vss vss nmos_lvt nfin=260 l=84n     $ 10 x Nvtoi_sink
Ncharge_cut charge charge_gate charge_sink vss nmos_lvt nfin=260 l=21n $ 10 x Nvtoi_match
Ncharge_ptat charge pbias vdd vdd pmos_lvt nfin=160 l=42n           $ 10 x Nvtoi_ptat
Ncharge_diode charge charge vdd vdd pmos_slvt nfin=80 l=42n         $ 10 x Nvtoi_diode
* The pass device is an NMOS alone. A PMOS beside it would sit at zero Vgs with
* the charger off and leak about 0.5 uA into the diode at ss 125 C.
Ncharge_pass charge fast vtoi_diode vss nmos_slvt nfin=256 l=21n    $ slvt for drive at a 0.33 V line
Ngate_p charge_gate line_fast_b vdd vdd pmos_lvt nfin=1 l=21n       $ the cut's gate follows fast, at vdd as Nvtoi_match's
Ngate_n charge_gate line_fast_b vss vss nmos_lvt nfin=1 l=21n       $ as Ngate_p
Ccharge_sink charge_sink vss {cwire*wl}
Ccharge charge vss {cwire*wl}
Ccharge_gate charge_gate vss {cwire*wl}

* DTC LOW-PASS
* As the vtoi line, on the VDD/R law. The DTC's start window is its unit
* current through Rstart, so it stays a fixed fraction of VDD over process and
* temperature, as the DAC's headroom was sized for.
Ndtc_sink dtc_diode vtoi_n vss vss nmos_lvt nfin=4 l=84n  $ as Nvtoi_n, 10 uA of the VDD/R reference
Ndtc_diode dtc_diode dtc_diode vdd vdd pmos_lvt nfin=10 l=42n
Rdtc dtc_diode dtc_quiet {25meg*rscale}              $ 0.64 kHz with Cdtc, 1 kHz at ff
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
