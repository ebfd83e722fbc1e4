* obuf

.subckt obuf clk clkp clkn vdd vss wl=1

* INPUT STAGE
* Restore sees only this stage, a fixed load whatever the outputs do. The edge
* is rounded before the coupling capacitor so that the corrector's bias moves
* the switching instants by a useful amount (about 1 % duty per 10 mV).
Rsoften clk soft {1.5k*rscale}                    $ 1.5k with about 12 fF rounds the edge to a near sine at 8 GHz
Csoften soft vss {4f*cscale}                      $ with the coupling capacitor's 8 fF, about 18 ps
Ccouple soft in {8f*cscale}                       $ large against the input gates' 1 fF
Rbias control in {5k*rscale}                      $ with Ccouple a 4 GHz high-pass, 0.9 of the swing at 8 GHz; small for a quick corrector
Cin in vss {cwire*wl}
Nin_p mid in vdd vdd pmos_lvt nfin=3 l=21n        $ 3 to 4 puts the trip point where the amplifier rests at balance
Nin_n mid in vss vss nmos_lvt nfin=4 l=21n        $ as Nin_p
Cmid mid vss {cwire*wl}

* TRUE PATH
Ntrue1_p true1 mid vdd vdd pmos_lvt nfin=6 l=21n  $ 3 to 2, fanout of 2 from mid
Ntrue1_n true1 mid vss vss nmos_lvt nfin=4 l=21n  $ as Ntrue1_p
Ctrue1 true1 vss {cwire*wl}
Ntrue2_p true2 true1 vdd vdd pmos_lvt nfin=12 l=21n $ twice true1's stage
Ntrue2_n true2 true1 vss vss nmos_lvt nfin=8 l=21n  $ as Ntrue2_p
Ctrue2 true2 vss {cwire*wl}
* four units a device, so each driver's threshold mismatch averages over four
Ndrive_p1 clkp true2 vdd vdd pmos_lvt nfin=6 l=21n $ 22 fins in all for 20 fF at 8 GHz
Ndrive_p2 clkp true2 vdd vdd pmos_lvt nfin=5 l=21n $ one fin fewer than Ndrive_p1
Ndrive_p3 clkp true2 vdd vdd pmos_lvt nfin=6 l=21n $ as Ndrive_p1
Ndrive_p4 clkp true2 vdd vdd pmos_lvt nfin=5 l=21n $ as Ndrive_p2
Ndrive_n1 clkp true2 vss vss nmos_lvt nfin=4 l=21n $ 16 fins in all; 22 to 16 centres the rise against the fall over the corners
Ndrive_n2 clkp true2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Ndrive_n3 clkp true2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Ndrive_n4 clkp true2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Cclkp clkp vss {cwire*wl}

* COMPLEMENT PATH
* The pass gate stands in for true1's inversion, so both paths are three
* stages deep after mid.
Npass_n pass vdd mid vss nmos_lvt nfin=4 l=21n    $ always on, about true1's delay into the next stage
Npass_p pass vss mid vdd pmos_lvt nfin=4 l=21n    $ as Npass_n, no threshold drop either way
Cpass pass vss {cwire*wl}
Ncomp2_p comp2 pass vdd vdd pmos_lvt nfin=12 l=21n $ as Ntrue2_p
Ncomp2_n comp2 pass vss vss nmos_lvt nfin=8 l=21n  $ as Ntrue2_n
Ccomp2 comp2 vss {cwire*wl}
Ndrivc_p1 clkn comp2 vdd vdd pmos_lvt nfin=6 l=21n $ as Ndrive_p1
Ndrivc_p2 clkn comp2 vdd vdd pmos_lvt nfin=5 l=21n $ as Ndrive_p2
Ndrivc_p3 clkn comp2 vdd vdd pmos_lvt nfin=6 l=21n $ as Ndrive_p1
Ndrivc_p4 clkn comp2 vdd vdd pmos_lvt nfin=5 l=21n $ as Ndrive_p2
Ndrivc_n1 clkn comp2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Ndrivc_n2 clkn comp2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Ndrivc_n3 clkn comp2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Ndrivc_n4 clkn comp2 vss vss nmos_lvt nfin=4 l=21n $ as Ndrive_n1
Cclkn clkn vss {cwire*wl}

* CROSS-COUPLED PAIRS
* weak inverters back to back hold each pair of opposite nodes to one crossing
* At DC the corrector holds every stage at its switching point. The pair on
* true1 and pass is one fin a device, because its nodes are driven weakly and
* a stronger pair latched there and stopped the operating point at tt and ff.
Nxa_p pass true1 vdd vdd pmos_lvt nfin=1 l=21n    $ weakest pair, see above
Nxa_n pass true1 vss vss nmos_lvt nfin=1 l=21n    $ as Nxa_p
Nxb_p true1 pass vdd vdd pmos_lvt nfin=1 l=21n    $ as Nxa_p
Nxb_n true1 pass vss vss nmos_lvt nfin=1 l=21n    $ as Nxa_p
Nxc_p comp2 true2 vdd vdd pmos_lvt nfin=3 l=21n   $ a quarter of the inner stage
Nxc_n comp2 true2 vss vss nmos_lvt nfin=2 l=21n   $ as Nxc_p
Nxd_p true2 comp2 vdd vdd pmos_lvt nfin=3 l=21n   $ as Nxc_p
Nxd_n true2 comp2 vss vss nmos_lvt nfin=2 l=21n   $ as Nxc_p
Nxe_p clkn clkp vdd vdd pmos_lvt nfin=3 l=21n     $ 3 of the driver's 20 PMOS fins
Nxe_n clkn clkp vss vss nmos_lvt nfin=2 l=21n     $ as Nxe_p
Nxf_p clkp clkn vdd vdd pmos_lvt nfin=3 l=21n     $ as Nxe_p
Nxf_n clkp clkn vss vss nmos_lvt nfin=2 l=21n     $ as Nxe_p

* DUTY CORRECTOR
* Always on, part of the design and not a trim. The difference of the two
* outputs' averages is amplified onto the input stage's bias, which moves both
* outputs' edges against the error. The averaging capacitor sits between the
* two averages, so their common level settles in a few cycles while their
* difference settles slowly. The amplifier's devices are split into units to
* average their threshold mismatch, which sets the corrector's own offset.
Raverage_p clkp average_p {20k*rscale}            $ 20k and the 100 fF across give 4 ns on the difference
Raverage_n clkn average_n {20k*rscale}            $ as Raverage_p
Caverage average_p average_n {100f*cscale}        $ leaves a few mV of difference ripple at 8 GHz
Caverage_p average_p vss {cwire*wl}
Caverage_n average_n vss {cwire*wl}
Rtail tail vss {1k*rscale}                        $ about 100 uA at tt from inputs near vdd/2
Ctail tail vss {cwire*wl}
* the diode side follows average_n, so control falls when clkp is high too long
Npair_a1 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ eight units a side average the pair's mismatch
Npair_a2 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_a3 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_a4 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_a5 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_a6 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_a7 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_a8 mirror average_n tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b1 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b2 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b3 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b4 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b5 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b6 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b7 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Npair_b8 control average_p tail vss nmos_slvt nfin=2 l=21n $ as Npair_a1
Nload_a1 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ long and narrow, low gm against the pair's
Nload_a2 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_a3 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_a4 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_a5 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_a6 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_a7 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_a8 mirror mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b1 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b2 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b3 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b4 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b5 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b6 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b7 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Nload_b8 control mirror vdd vdd pmos_lvt nfin=1 l=42n $ as Nload_a1
Cmirror mirror vss {cwire*wl}
Ccontrol control vss {cwire*wl}
.ends obuf
