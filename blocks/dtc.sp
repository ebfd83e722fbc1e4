* constant-slope DTC, 8 bits, span set by R x C alone

.subckt dtc div code7 code6 code5 code4 code3 code2 code1 code0 ib divd vdd vss wl=1

* START-VOLTAGE DAC
* Binary sinks of one mirror pull their share through Rstart from vdd while
* their code bit is low, so start = vdd - Rstart (255 - code) Ilsb and the
* lowest start, nearest the threshold, is code 0.
* Every bit is built of 2-LSB units, each its own instance with its own
* source resistor, so a unit's 10 mV threshold offset moves its current by
* about 5 % and the bit's offsets average over its units. Bit 0 is half a
* unit at the same fin density and resistor drop.
Xib0 ib ib vss dtc_unit wl={wl}                     $ nine units take the 10 uA, the density and drop of every unit below
Xib1 ib ib vss dtc_unit wl={wl}
Xib2 ib ib vss dtc_unit wl={wl}
Xib3 ib ib vss dtc_unit wl={wl}
Xib4 ib ib vss dtc_unit wl={wl}
Xib5 ib ib vss dtc_unit wl={wl}
Xib6 ib ib vss dtc_unit wl={wl}
Xib7 ib ib vss dtc_unit wl={wl}
Xib8 ib ib vss dtc_unit wl={wl}
Cib ib vss {2p*cscale}                             $ holds the gate line, which the degenerated diodes leave at about 19 kOhm, against the code steps' kicks
Xsink0 sink0 ib vss dtc_unit fins=1 wl={wl}        $ bit 0: half a unit
Xsink1 sink1 ib vss dtc_unit wl={wl}                $ bit 1: one unit
Xsink2_0 sink2 ib vss dtc_unit wl={wl}              $ bit 2: 2 units
Xsink2_1 sink2 ib vss dtc_unit wl={wl}
Xsink3_0 sink3 ib vss dtc_unit wl={wl}              $ bit 3: 4 units
Xsink3_1 sink3 ib vss dtc_unit wl={wl}
Xsink3_2 sink3 ib vss dtc_unit wl={wl}
Xsink3_3 sink3 ib vss dtc_unit wl={wl}
Xsink4_0 sink4 ib vss dtc_unit wl={wl}              $ bit 4: 8 units
Xsink4_1 sink4 ib vss dtc_unit wl={wl}
Xsink4_2 sink4 ib vss dtc_unit wl={wl}
Xsink4_3 sink4 ib vss dtc_unit wl={wl}
Xsink4_4 sink4 ib vss dtc_unit wl={wl}
Xsink4_5 sink4 ib vss dtc_unit wl={wl}
Xsink4_6 sink4 ib vss dtc_unit wl={wl}
Xsink4_7 sink4 ib vss dtc_unit wl={wl}
Xsink5_0 sink5 ib vss dtc_unit wl={wl}              $ bit 5: 16 units
Xsink5_1 sink5 ib vss dtc_unit wl={wl}
Xsink5_2 sink5 ib vss dtc_unit wl={wl}
Xsink5_3 sink5 ib vss dtc_unit wl={wl}
Xsink5_4 sink5 ib vss dtc_unit wl={wl}
Xsink5_5 sink5 ib vss dtc_unit wl={wl}
Xsink5_6 sink5 ib vss dtc_unit wl={wl}
Xsink5_7 sink5 ib vss dtc_unit wl={wl}
Xsink5_8 sink5 ib vss dtc_unit wl={wl}
Xsink5_9 sink5 ib vss dtc_unit wl={wl}
Xsink5_10 sink5 ib vss dtc_unit wl={wl}
Xsink5_11 sink5 ib vss dtc_unit wl={wl}
Xsink5_12 sink5 ib vss dtc_unit wl={wl}
Xsink5_13 sink5 ib vss dtc_unit wl={wl}
Xsink5_14 sink5 ib vss dtc_unit wl={wl}
Xsink5_15 sink5 ib vss dtc_unit wl={wl}
Xsink6_0 sink6 ib vss dtc_unit wl={wl}              $ bit 6: 32 units
Xsink6_1 sink6 ib vss dtc_unit wl={wl}
Xsink6_2 sink6 ib vss dtc_unit wl={wl}
Xsink6_3 sink6 ib vss dtc_unit wl={wl}
Xsink6_4 sink6 ib vss dtc_unit wl={wl}
Xsink6_5 sink6 ib vss dtc_unit wl={wl}
Xsink6_6 sink6 ib vss dtc_unit wl={wl}
Xsink6_7 sink6 ib vss dtc_unit wl={wl}
Xsink6_8 sink6 ib vss dtc_unit wl={wl}
Xsink6_9 sink6 ib vss dtc_unit wl={wl}
Xsink6_10 sink6 ib vss dtc_unit wl={wl}
Xsink6_11 sink6 ib vss dtc_unit wl={wl}
Xsink6_12 sink6 ib vss dtc_unit wl={wl}
Xsink6_13 sink6 ib vss dtc_unit wl={wl}
Xsink6_14 sink6 ib vss dtc_unit wl={wl}
Xsink6_15 sink6 ib vss dtc_unit wl={wl}
Xsink6_16 sink6 ib vss dtc_unit wl={wl}
Xsink6_17 sink6 ib vss dtc_unit wl={wl}
Xsink6_18 sink6 ib vss dtc_unit wl={wl}
Xsink6_19 sink6 ib vss dtc_unit wl={wl}
Xsink6_20 sink6 ib vss dtc_unit wl={wl}
Xsink6_21 sink6 ib vss dtc_unit wl={wl}
Xsink6_22 sink6 ib vss dtc_unit wl={wl}
Xsink6_23 sink6 ib vss dtc_unit wl={wl}
Xsink6_24 sink6 ib vss dtc_unit wl={wl}
Xsink6_25 sink6 ib vss dtc_unit wl={wl}
Xsink6_26 sink6 ib vss dtc_unit wl={wl}
Xsink6_27 sink6 ib vss dtc_unit wl={wl}
Xsink6_28 sink6 ib vss dtc_unit wl={wl}
Xsink6_29 sink6 ib vss dtc_unit wl={wl}
Xsink6_30 sink6 ib vss dtc_unit wl={wl}
Xsink6_31 sink6 ib vss dtc_unit wl={wl}
Xsink7_0 sink7 ib vss dtc_unit wl={wl}              $ bit 7: 64 units
Xsink7_1 sink7 ib vss dtc_unit wl={wl}
Xsink7_2 sink7 ib vss dtc_unit wl={wl}
Xsink7_3 sink7 ib vss dtc_unit wl={wl}
Xsink7_4 sink7 ib vss dtc_unit wl={wl}
Xsink7_5 sink7 ib vss dtc_unit wl={wl}
Xsink7_6 sink7 ib vss dtc_unit wl={wl}
Xsink7_7 sink7 ib vss dtc_unit wl={wl}
Xsink7_8 sink7 ib vss dtc_unit wl={wl}
Xsink7_9 sink7 ib vss dtc_unit wl={wl}
Xsink7_10 sink7 ib vss dtc_unit wl={wl}
Xsink7_11 sink7 ib vss dtc_unit wl={wl}
Xsink7_12 sink7 ib vss dtc_unit wl={wl}
Xsink7_13 sink7 ib vss dtc_unit wl={wl}
Xsink7_14 sink7 ib vss dtc_unit wl={wl}
Xsink7_15 sink7 ib vss dtc_unit wl={wl}
Xsink7_16 sink7 ib vss dtc_unit wl={wl}
Xsink7_17 sink7 ib vss dtc_unit wl={wl}
Xsink7_18 sink7 ib vss dtc_unit wl={wl}
Xsink7_19 sink7 ib vss dtc_unit wl={wl}
Xsink7_20 sink7 ib vss dtc_unit wl={wl}
Xsink7_21 sink7 ib vss dtc_unit wl={wl}
Xsink7_22 sink7 ib vss dtc_unit wl={wl}
Xsink7_23 sink7 ib vss dtc_unit wl={wl}
Xsink7_24 sink7 ib vss dtc_unit wl={wl}
Xsink7_25 sink7 ib vss dtc_unit wl={wl}
Xsink7_26 sink7 ib vss dtc_unit wl={wl}
Xsink7_27 sink7 ib vss dtc_unit wl={wl}
Xsink7_28 sink7 ib vss dtc_unit wl={wl}
Xsink7_29 sink7 ib vss dtc_unit wl={wl}
Xsink7_30 sink7 ib vss dtc_unit wl={wl}
Xsink7_31 sink7 ib vss dtc_unit wl={wl}
Xsink7_32 sink7 ib vss dtc_unit wl={wl}
Xsink7_33 sink7 ib vss dtc_unit wl={wl}
Xsink7_34 sink7 ib vss dtc_unit wl={wl}
Xsink7_35 sink7 ib vss dtc_unit wl={wl}
Xsink7_36 sink7 ib vss dtc_unit wl={wl}
Xsink7_37 sink7 ib vss dtc_unit wl={wl}
Xsink7_38 sink7 ib vss dtc_unit wl={wl}
Xsink7_39 sink7 ib vss dtc_unit wl={wl}
Xsink7_40 sink7 ib vss dtc_unit wl={wl}
Xsink7_41 sink7 ib vss dtc_unit wl={wl}
Xsink7_42 sink7 ib vss dtc_unit wl={wl}
Xsink7_43 sink7 ib vss dtc_unit wl={wl}
Xsink7_44 sink7 ib vss dtc_unit wl={wl}
Xsink7_45 sink7 ib vss dtc_unit wl={wl}
Xsink7_46 sink7 ib vss dtc_unit wl={wl}
Xsink7_47 sink7 ib vss dtc_unit wl={wl}
Xsink7_48 sink7 ib vss dtc_unit wl={wl}
Xsink7_49 sink7 ib vss dtc_unit wl={wl}
Xsink7_50 sink7 ib vss dtc_unit wl={wl}
Xsink7_51 sink7 ib vss dtc_unit wl={wl}
Xsink7_52 sink7 ib vss dtc_unit wl={wl}
Xsink7_53 sink7 ib vss dtc_unit wl={wl}
Xsink7_54 sink7 ib vss dtc_unit wl={wl}
Xsink7_55 sink7 ib vss dtc_unit wl={wl}
Xsink7_56 sink7 ib vss dtc_unit wl={wl}
Xsink7_57 sink7 ib vss dtc_unit wl={wl}
Xsink7_58 sink7 ib vss dtc_unit wl={wl}
Xsink7_59 sink7 ib vss dtc_unit wl={wl}
Xsink7_60 sink7 ib vss dtc_unit wl={wl}
Xsink7_61 sink7 ib vss dtc_unit wl={wl}
Xsink7_62 sink7 ib vss dtc_unit wl={wl}
Xsink7_63 sink7 ib vss dtc_unit wl={wl}
Nshield7 steer7 vdd sink7 vss nmos_rvt nfin=128 l=42n      $ cascodes gated by vdd, which no code step can kick, rvt to leave the units 0.17 V at ss -40 C
Nshield6 steer6 vdd sink6 vss nmos_rvt nfin=64 l=42n       $ as Nshield7, a fin per sink fin
Nshield5 steer5 vdd sink5 vss nmos_rvt nfin=32 l=42n       $ as Nshield7, a fin per sink fin
Nshield4 steer4 vdd sink4 vss nmos_rvt nfin=16 l=42n       $ as Nshield7, a fin per sink fin
Nshield3 steer3 vdd sink3 vss nmos_rvt nfin=8 l=42n        $ as Nshield7, a fin per sink fin
Nshield2 steer2 vdd sink2 vss nmos_rvt nfin=4 l=42n        $ as Nshield7, a fin per sink fin
Nshield1 steer1 vdd sink1 vss nmos_rvt nfin=2 l=42n        $ as Nshield7, a fin per sink fin
Nshield0 steer0 vdd sink0 vss nmos_rvt nfin=1 l=42n        $ as Nshield7, a fin per sink fin
Non7 steer7 code7 start vdd pmos_lvt nfin=24 l=21n          $ 3 uA a fin, one switch drop for bits 7 to 4
Non6 steer6 code6 start vdd pmos_lvt nfin=12 l=21n          $ 36 uA at 3 uA a fin, as Non7
Non5 steer5 code5 start vdd pmos_lvt nfin=6 l=21n           $ 18 uA at 3 uA a fin, as Non7
Non4 steer4 code4 start vdd pmos_lvt nfin=3 l=21n           $ 9 uA at 3 uA a fin, as Non7
Non3 steer3 code3 start vdd pmos_lvt nfin=2 l=21n           $ 4.4 uA on 2 fins, under 3 uA a fin
Non2 steer2 code2 start vdd pmos_lvt nfin=2 l=21n           $ as Non3, under 3 uA a fin
Non1 steer1 code1 start vdd pmos_lvt nfin=2 l=21n           $ as Non3, under 3 uA a fin
Non0 steer0 code0 start vdd pmos_lvt nfin=2 l=21n           $ as Non3, under 3 uA a fin
Noff7 vdd code7 steer7 vss nmos_lvt nfin=12 l=21n        $ a high bit draws from vdd instead, and its cascode stays near saturation
Noff6 vdd code6 steer6 vss nmos_lvt nfin=6 l=21n         $ 36 uA at 6 uA a fin, as Noff7
Noff5 vdd code5 steer5 vss nmos_lvt nfin=3 l=21n         $ 18 uA at 6 uA a fin, as Noff7
Noff4 vdd code4 steer4 vss nmos_lvt nfin=2 l=21n         $ 9 uA on 2 fins, under 6 uA a fin
Noff3 vdd code3 steer3 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 6 uA a fin
Noff2 vdd code2 steer2 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 6 uA a fin
Noff1 vdd code1 steer1 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 6 uA a fin
Noff0 vdd code0 steer0 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 6 uA a fin
Rstart vdd start {1.4k*rscale}                            $ 255 LSB of 0.55 uA drop 0.2 V, low enough to reset the ramp within 0.8 ns at ss
Csink7 sink7 vss {cwire*wl}
Csink6 sink6 vss {cwire*wl}
Csink5 sink5 vss {cwire*wl}
Csink4 sink4 vss {cwire*wl}
Csink3 sink3 vss {cwire*wl}
Csink2 sink2 vss {cwire*wl}
Csink1 sink1 vss {cwire*wl}
Csink0 sink0 vss {cwire*wl}
Csteer7 steer7 vss {cwire*wl}
Csteer6 steer6 vss {cwire*wl}
Csteer5 steer5 vss {cwire*wl}
Csteer4 steer4 vss {cwire*wl}
Csteer3 steer3 vss {cwire*wl}
Csteer2 steer2 vss {cwire*wl}
Csteer1 steer1 vss {cwire*wl}
Csteer0 steer0 vss {cwire*wl}
Cstart start vss {cwire*wl}

* RAMP
* The ramp sink is 24 LSB of the same units, so the span is
* 255 x Cramp x Rstart / 24 whatever ib is.
Xramp_sink0 ramp_sink ib vss dtc_unit wl={wl}       $ twelve units, 13.3 uA: span 0.30 ns nominal
Xramp_sink1 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink2 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink3 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink4 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink5 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink6 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink7 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink8 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink9 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink10 ramp_sink ib vss dtc_unit wl={wl}
Xramp_sink11 ramp_sink ib vss dtc_unit wl={wl}
Nramp_shield ramp_steer vdd ramp_sink vss nmos_rvt nfin=32 l=42n  $ cascode of the ramp units, as Nshield7
Nramp_on ramp run ramp_steer vss nmos_lvt nfin=4 l=21n     $ a second cascode while the ramp is high
Nramp_off ramp_steer run vdd vdd pmos_lvt nfin=1 l=21n     $ minimum: keeps the sink drawing in reset
Nreset ramp run start vdd pmos_rvt nfin=8 l=21n           $ rvt: an lvt switch leaks from start into the ramp at 125 C, more the longer the ramp
Nreset_n ramp reset start vss nmos_rvt nfin=8 l=21n       $ barely on in the window, its gate edge offsets the PMOS's kick; rvt as Nreset
Ccancel_ramp ramp reset {0.3f*cscale}                    $ the falling reset takes back what the PMOS's channel leaves on each side
Ccancel_start start reset {0.3f*cscale}
Cramp ramp vss {20f*cscale}                               $ large against the nonlinear gate and junction charge on the node
Cramp_sink ramp_sink vss {cwire*wl}
Cramp_steer ramp_steer vss {cwire*wl}
Cramp_wire ramp vss {cwire*wl}

* THRESHOLD AND OUTPUT
Nsense_p sense ramp vdd vdd pmos_lvt nfin=2 l=21n         $ twice the NMOS, so the trip sits above VDD/2 and t0 stays short
Nsense_n sense ramp vss vss nmos_lvt nfin=1 l=21n         $ minimum: little gate charge on the ramp
Nfired_bar_p fired_bar sense vdd vdd pmos_lvt nfin=1 l=21n  $ minimum: light load on the sense node
Nfired_bar_n fired_bar sense vss vss nmos_lvt nfin=1 l=21n  $ as Nfired_bar_p
Ndivd_p divd fired_bar vdd vdd pmos_lvt nfin=4 l=21n      $ a few fF of PFD and sampler
Ndivd_n divd fired_bar vss vss nmos_lvt nfin=4 l=21n      $ as Ndivd_p, same load
Csense sense vss {cwire*wl}
Cfired_bar fired_bar vss {cwire*wl}
Cdivd divd vss {cwire*wl}

* RUN LATCH
* reset = not (div or (run and not fired)), so the ramp runs from the rising
* edge of div until it has fired and div is low, and a short div still fires.
Nlatch_div_p hold div vdd vdd pmos_lvt nfin=2 l=21n       $ 2 fins: series pair, one fin's strength
Nlatch_run_p reset run hold vdd pmos_lvt nfin=2 l=21n     $ as Nlatch_div_p, same stack
Nlatch_fired_p reset fired_bar hold vdd pmos_lvt nfin=2 l=21n  $ as Nlatch_run_p, in parallel with it
Nlatch_div_n reset div vss vss nmos_lvt nfin=4 l=21n      $ widest: div's rise releases the ramp
Nlatch_run_n reset run stack vss nmos_lvt nfin=2 l=21n    $ 2 fins: series pair with Nlatch_fired_n
Nlatch_fired_n stack fired_bar vss vss nmos_lvt nfin=2 l=21n  $ as Nlatch_run_n, same stack
Nrun_p run reset vdd vdd pmos_lvt nfin=4 l=21n            $ drives the three ramp switches
Nrun_n run reset vss vss nmos_lvt nfin=2 l=21n            $ half of Nrun_p: run's fall only starts the reset
Chold hold vss {cwire*wl}
Cstack stack vss {cwire*wl}
Creset reset vss {cwire*wl}
Crun run vss {cwire*wl}

.ends dtc

* sink unit of the DTC's mirror, 2 LSB at 2 fins
.subckt dtc_unit out gate vss fins=2 wl=1
Nunit out gate source vss nmos_lvt nfin={fins} l=84n      $ long and cascoded, as its output conductance bows the span; lvt, as slvt units stopped the dtc deck's operating point at some codes at -40 C
Rsource source vss {270k*rscale/fins}                     $ 0.15 V at 0.55 uA a fin, over three times the device's own I/gm
Csource source vss {cwire*wl}
.ends dtc_unit
