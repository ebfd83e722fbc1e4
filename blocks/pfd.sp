* tri-state phase-frequency detector with reference buffer and starved reset delay

.subckt pfd ref divd up upb dn dnb vdd vss wl=1

* INPUT BUFFERS
* divd gets the same two inverters as ref, so both edges reach the flip-flops equally late
Nrefn1 ref_b ref vss vss nmos_lvt nfin=2 l=21n           $ 2 fins: fan-out of one into Nrefn2/p2
Nrefp1 ref_b ref vdd vdd pmos_lvt nfin=2 l=21n           $ as Nrefn1
Nrefn2 ref_clock ref_b vss vss nmos_lvt nfin=2 l=21n     $ drives 5 fins of flop clock gates
Nrefp2 ref_clock ref_b vdd vdd pmos_lvt nfin=2 l=21n     $ as Nrefn2
Ndivn1 divd_b divd vss vss nmos_lvt nfin=2 l=21n         $ as Nrefn1, so both edges arrive alike
Ndivp1 divd_b divd vdd vdd pmos_lvt nfin=2 l=21n         $ as Nrefp1
Ndivn2 divd_clock divd_b vss vss nmos_lvt nfin=2 l=21n   $ as Nrefn2
Ndivp2 divd_clock divd_b vdd vdd pmos_lvt nfin=2 l=21n   $ as Nrefp2
Cref_b ref_b vss {cwire*wl}
Cref_clock ref_clock vss {cwire*wl}
Cdivd_b divd_b vss {cwire*wl}
Cdivd_clock divd_clock vss {cwire*wl}

* FLIP-FLOPS
Xup ref_clock reset reset_b up_b up_early vdd vss pfd_flop wl={wl}
Xdn divd_clock reset reset_b dn_b dn_early vdd vss pfd_flop wl={wl}

* RESET
* A NAND of the two early outputs pulls reset_b down through Nstarve, whose gate sits at a
* fixed 0.44 of the supply. Near 0.3 V an lvt device conducts about as much slow and hot as
* fast and cold, so the current of this stage, unlike the logic's, hardly moves over corners.
Rstarve_top vdd starve {500k*rscale}                    $ 0.8 uA divider, ratio only
Rstarve_bottom starve vss {400k*rscale}
Cstarve starve vss {5f*cscale}                          $ holds the gate against the edge's kick
Nandp1 reset_b up_early vdd vdd pmos_lvt nfin=1 l=21n    $ minimum: light load on the early output
Nandp2 reset_b dn_early vdd vdd pmos_lvt nfin=1 l=21n    $ as Nandp1
Nandn1 reset_b up_early and_stack vss nmos_lvt nfin=4 l=21n $ 4 fins at full drive, Nstarve sets the current
Nandn2 and_stack dn_early starve_stack vss nmos_lvt nfin=4 l=21n $ as Nandn1
Nstarve1 starve_stack starve vss vss nmos_lvt nfin=6 l=21n $ four instances average the weak-inversion offset
Nstarve2 starve_stack starve vss vss nmos_lvt nfin=6 l=21n $ as Nstarve1
Nstarve3 starve_stack starve vss vss nmos_lvt nfin=6 l=21n $ as Nstarve1
Nstarve4 starve_stack starve vss vss nmos_lvt nfin=6 l=21n $ as Nstarve1
Nresetn reset reset_b vss vss nmos_lvt nfin=2 l=21n      $ drives both flops' 2-fin Nclear gates
Nresetp reset reset_b vdd vdd pmos_lvt nfin=2 l=21n      $ as Nresetn
Cstarve_net starve vss {cwire*wl}
Creset_b reset_b vss {cwire*wl}
Cand_stack and_stack vss {cwire*wl}
Cstarve_stack starve_stack vss {cwire*wl}
Creset reset vss {cwire*wl}

* OUTPUT PAIRS
Xupout up_b up upb vdd vss pfd_output wl={wl}
Xdnout dn_b dn dnb vdd vss pfd_output wl={wl}

.ends pfd

* dynamic flip-flop with D tied high, set by the clock's rising edge
* reset_b opens the set stack and lifts q_b, and reset clears the sense node behind it. The
* sense node must be low before reset_b returns, one stage ahead of the three-stage return
* through q, so the early output's inverter is slow to fall.
.subckt pfd_flop clock reset reset_b q_b q vdd vss wl=1
Nprec sense clock vdd vdd pmos_lvt nfin=1 l=21n          $ minimum: precharges while the clock is low
Nclear sense reset vss vss nmos_lvt nfin=2 l=21n         $ 2 fins: sense low within the pulse
Nsetn1 q_b clock set_stack1 vss nmos_lvt nfin=4 l=21n    $ three in series, wide for a fast set
Nsetn2 set_stack1 sense set_stack2 vss nmos_lvt nfin=4 l=21n $ as Nsetn1
Nsetn3 set_stack2 reset_b vss vss nmos_lvt nfin=4 l=21n  $ as Nsetn1
Nresetp q_b reset_b vdd vdd pmos_lvt nfin=4 l=21n      $ the pulse's last stage
Nearlyp q q_b vdd vdd pmos_lvt nfin=2 l=21n             $ fast rise starts the reset
Nearlyn q q_b vss vss nmos_lvt nfin=1 l=42n             $ slow fall holds reset_b low until sense is clear
Nkeeper q_b q vdd vdd pmos_lvt nfin=1 l=42n              $ weak, holds q_b while the clock is low
Csense sense vss {cwire*wl}
Cq_b q_b vss {cwire*wl}
Cset_stack1 set_stack1 vss {cwire*wl}
Cset_stack2 set_stack2 vss {cwire*wl}
Cq q vss {cwire*wl}
.ends pfd_flop

* true and complement outputs with matched delay
.subckt pfd_output q_b out out_b vdd vss wl=1

* three stages a side, a pass gate in place of the first inverter on the complement side
Npassn q_b_late vdd q_b vss nmos_lvt nfin=1 l=21n        $ small, q_b is on the reset loop
Npassp q_b_late vss q_b vdd pmos_lvt nfin=1 l=21n        $ as Npassn
Ninvn q_late q_b vss vss nmos_lvt nfin=1 l=21n           $ minimum, as Npassn: light load on q_b
Ninvp q_late q_b vdd vdd pmos_lvt nfin=1 l=21n           $ as Ninvn
Nmidn q_mid q_b_late vss vss nmos_lvt nfin=2 l=21n       $ 2 fins: taper from 1 to 6 fins
Nmidp q_mid q_b_late vdd vdd pmos_lvt nfin=2 l=21n       $ as Nmidn
Nmidbn q_b_mid q_late vss vss nmos_lvt nfin=2 l=21n      $ as Nmidn
Nmidbp q_b_mid q_late vdd vdd pmos_lvt nfin=2 l=21n      $ as Nmidn
Noutn out_b q_mid vss vss nmos_lvt nfin=6 l=21n           $ drives the pump's switch gates
Noutp out_b q_mid vdd vdd pmos_lvt nfin=6 l=21n          $ as Noutn
Noutbn out q_b_mid vss vss nmos_lvt nfin=6 l=21n         $ as Noutn
Noutbp out q_b_mid vdd vdd pmos_lvt nfin=6 l=21n         $ as Noutn

* weak cross-coupled pair aligns the two crossings
Nkeepn1 out out_b vss vss nmos_lvt nfin=1 l=21n          $ weak: 1 fin against the 6-fin drivers
Nkeepp1 out out_b vdd vdd pmos_lvt nfin=1 l=21n          $ as Nkeepn1
Nkeepn2 out_b out vss vss nmos_lvt nfin=1 l=21n          $ as Nkeepn1
Nkeepp2 out_b out vdd vdd pmos_lvt nfin=1 l=21n          $ as Nkeepn1
Cq_b_late q_b_late vss {cwire*wl}
Cq_late q_late vss {cwire*wl}
Cq_mid q_mid vss {cwire*wl}
Cq_b_mid q_b_mid vss {cwire*wl}
Cout out vss {cwire*wl}
Cout_b out_b vss {cwire*wl}
.ends pfd_output
