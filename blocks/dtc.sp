* constant-slope DTC, 8 bits, span set by R x C alone

.subckt dtc div code7 code6 code5 code4 code3 code2 code1 code0 ib divd vdd vss wl=1

* START-VOLTAGE DAC
* Binary sinks of one mirror pull their share through Rstart from vdd while
* their code bit is low, so start = vdd - Rstart (255 - code) Iunit and the
* lowest start, nearest the threshold, is code 0.
Nib ib ib vss vss nmos_lvt nfin=27 l=84n                   $ 0.37 uA a fin from the 10 uA, the density of every sink below
Nsink7 sink7 ib vss vss nmos_lvt nfin=128 l=84n           $ long and cascoded, as their output conductance bows the span
Nsink6 sink6 ib vss vss nmos_lvt nfin=64 l=84n            $ bit 6: 64 units, as Nsink7
Nsink5 sink5 ib vss vss nmos_lvt nfin=32 l=84n            $ bit 5: 32 units, as Nsink7
Nsink4 sink4 ib vss vss nmos_lvt nfin=16 l=84n            $ bit 4: 16 units, as Nsink7
Nsink3 sink3 ib vss vss nmos_lvt nfin=8 l=84n             $ bit 3: 8 units, as Nsink7
Nsink2 sink2 ib vss vss nmos_lvt nfin=4 l=84n             $ bit 2: 4 units, as Nsink7
Nsink1 sink1 ib vss vss nmos_lvt nfin=2 l=84n             $ bit 1: 2 units, as Nsink7
Nsink0 sink0 ib vss vss nmos_lvt nfin=1 l=84n             $ bit 0: one unit, as Nsink7
Nshield7 steer7 vdd sink7 vss nmos_rvt nfin=128 l=42n      $ cascodes gated by vdd, which no code step can kick, rvt to leave the sinks 0.3 V
Nshield6 steer6 vdd sink6 vss nmos_rvt nfin=64 l=42n       $ as Nshield7, a fin per sink fin
Nshield5 steer5 vdd sink5 vss nmos_rvt nfin=32 l=42n       $ as Nshield7, a fin per sink fin
Nshield4 steer4 vdd sink4 vss nmos_rvt nfin=16 l=42n       $ as Nshield7, a fin per sink fin
Nshield3 steer3 vdd sink3 vss nmos_rvt nfin=8 l=42n        $ as Nshield7, a fin per sink fin
Nshield2 steer2 vdd sink2 vss nmos_rvt nfin=4 l=42n        $ as Nshield7, a fin per sink fin
Nshield1 steer1 vdd sink1 vss nmos_rvt nfin=2 l=42n        $ as Nshield7, a fin per sink fin
Nshield0 steer0 vdd sink0 vss nmos_rvt nfin=1 l=42n        $ as Nshield7, a fin per sink fin
Non7 steer7 code7 start vdd pmos_lvt nfin=24 l=21n          $ 2 uA a fin, one switch drop for bits 7 to 4
Non6 steer6 code6 start vdd pmos_lvt nfin=12 l=21n          $ 24 uA at 2 uA a fin, as Non7
Non5 steer5 code5 start vdd pmos_lvt nfin=6 l=21n           $ 12 uA at 2 uA a fin, as Non7
Non4 steer4 code4 start vdd pmos_lvt nfin=3 l=21n           $ 6 uA at 2 uA a fin, as Non7
Non3 steer3 code3 start vdd pmos_lvt nfin=2 l=21n           $ 3 uA on 2 fins, under 2 uA a fin
Non2 steer2 code2 start vdd pmos_lvt nfin=2 l=21n           $ as Non3, under 2 uA a fin
Non1 steer1 code1 start vdd pmos_lvt nfin=2 l=21n           $ as Non3, under 2 uA a fin
Non0 steer0 code0 start vdd pmos_lvt nfin=2 l=21n           $ as Non3, under 2 uA a fin
Noff7 vdd code7 steer7 vss nmos_lvt nfin=12 l=21n        $ a high bit draws from vdd instead, and its cascode stays near saturation
Noff6 vdd code6 steer6 vss nmos_lvt nfin=6 l=21n         $ 24 uA at 4 uA a fin, as Noff7
Noff5 vdd code5 steer5 vss nmos_lvt nfin=3 l=21n         $ 12 uA at 4 uA a fin, as Noff7
Noff4 vdd code4 steer4 vss nmos_lvt nfin=2 l=21n         $ 6 uA on 2 fins, under 4 uA a fin
Noff3 vdd code3 steer3 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 4 uA a fin
Noff2 vdd code2 steer2 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 4 uA a fin
Noff1 vdd code1 steer1 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 4 uA a fin
Noff0 vdd code0 steer0 vss nmos_lvt nfin=2 l=21n         $ as Noff4, under 4 uA a fin
Rstart vdd start {1.87k*rscale}                           $ 255 units of 0.37 uA drop 0.18 V, low enough to reset the ramp within 0.8 ns at ss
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
* The ramp sink is 32 units of the same mirror, so the span is
* 255 x Cramp x Rstart / 32 whatever ib is.
Nramp_sink ramp_sink ib vss vss nmos_lvt nfin=32 l=84n   $ 32 units, 11.9 uA: span 0.30 ns nominal
Nramp_shield ramp_steer vdd ramp_sink vss nmos_rvt nfin=32 l=42n  $ cascode of Nramp_sink, as Nshield7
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
