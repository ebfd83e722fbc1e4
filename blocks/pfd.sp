* tri-state phase-frequency detector with reference buffer and corner-flat reset delay

.subckt pfd ref divd up upb dn dnb vdd vss wl=1

* INPUT BUFFERS
* divd gets the same two inverters as ref, so both edges reach the flip-flops equally late
Nrefn1 ref_b ref vss vss nmos_lvt nfin=2 l=21n
Nrefp1 ref_b ref vdd vdd pmos_lvt nfin=2 l=21n
Nrefn2 ref_clock ref_b vss vss nmos_lvt nfin=2 l=21n
Nrefp2 ref_clock ref_b vdd vdd pmos_lvt nfin=2 l=21n
Ndivn1 divd_b divd vss vss nmos_lvt nfin=2 l=21n
Ndivp1 divd_b divd vdd vdd pmos_lvt nfin=2 l=21n
Ndivn2 divd_clock divd_b vss vss nmos_lvt nfin=2 l=21n
Ndivp2 divd_clock divd_b vdd vdd pmos_lvt nfin=2 l=21n
Cref_b ref_b vss {cwire*wl}
Cref_clock ref_clock vss {cwire*wl}
Cdivd_b divd_b vss {cwire*wl}
Cdivd_clock divd_clock vss {cwire*wl}

* FLIP-FLOPS
Xup ref_clock reset reset_b up_b vdd vss pfd_flop wl={wl}
Xdn divd_clock reset reset_b dn_b vdd vss pfd_flop wl={wl}

* RESET
* the NOR of the inverted outputs is the AND of UP and DN in one stage
Nandp1 and_stack up_b vdd vdd pmos_lvt nfin=6 l=21n    $ series pair, three times the NMOS width for the rise
Nandp2 both dn_b and_stack vdd pmos_lvt nfin=6 l=21n
Nandn1 both up_b vss vss nmos_lvt nfin=2 l=21n
Nandn2 both dn_b vss vss nmos_lvt nfin=2 l=21n
Cand_stack and_stack vss {cwire*wl}
Cboth both vss {cwire*wl}

* RESET DELAY
* The falling edge of reset_b is starved by Nstarve, whose gate sits at a fixed fraction of
* the supply. Near 0.25 V an lvt device conducts more when slow and hot, so this stage
* speeds up at ss and slows at ff, and cancels the spread of the two logic stages in the loop.
Rstarve_top vdd starve {500k*rscale}                    $ 1 uA divider, ratio only
Rstarve_bottom starve vss {250k*rscale}
Cstarve starve vss {20f*cscale}                         $ holds the gate against the edge's kick
Ndelayp reset_b both vdd vdd pmos_lvt nfin=2 l=21n
Ndelayn reset_b both starve_stack vss nmos_lvt nfin=4 l=21n
Nstarve1 starve_stack starve vss vss nmos_lvt nfin=3 l=21n $ four instances average the weak-inversion offset
Nstarve2 starve_stack starve vss vss nmos_lvt nfin=3 l=21n
Nstarve3 starve_stack starve vss vss nmos_lvt nfin=3 l=21n
Nstarve4 starve_stack starve vss vss nmos_lvt nfin=3 l=21n
Nresetn reset reset_b vss vss nmos_lvt nfin=1 l=21n     $ clears the sense nodes, off the pulse's path
Nresetp reset reset_b vdd vdd pmos_lvt nfin=1 l=21n
Cstarve_net starve vss {cwire*wl}
Creset_b reset_b vss {cwire*wl}
Cstarve_stack starve_stack vss {cwire*wl}
Creset reset vss {cwire*wl}

* OUTPUT PAIRS
Xupout up_b up upb vdd vss pfd_output wl={wl}
Xdnout dn_b dn dnb vdd vss pfd_output wl={wl}

.ends pfd

* dynamic flip-flop with D tied high, set by the clock's rising edge
* reset_b lifts q_b directly and opens its pull-down, reset clears the sense node behind it
.subckt pfd_flop clock reset reset_b q_b vdd vss wl=1
Nprec sense clock vdd vdd pmos_lvt nfin=1 l=21n
Nclear sense reset vss vss nmos_lvt nfin=1 l=21n
Nsetp q_b sense vdd vdd pmos_lvt nfin=1 l=21n
Nresetp q_b reset_b vdd vdd pmos_lvt nfin=4 l=21n      $ the pulse's last stage
Nsetn1 q_b clock set_stack1 vss nmos_lvt nfin=3 l=21n
Nsetn2 set_stack1 sense set_stack2 vss nmos_lvt nfin=3 l=21n
Nsetn3 set_stack2 reset_b vss vss nmos_lvt nfin=3 l=21n

* keeper for q_b while the clock is low
Nkeepinvn q q_b vss vss nmos_lvt nfin=1 l=21n
Nkeepinvp q q_b vdd vdd pmos_lvt nfin=1 l=21n
Nkeeper q_b q vdd vdd pmos_lvt nfin=1 l=63n               $ weak, loses to the set stack
Csense sense vss {cwire*wl}
Cq_b q_b vss {cwire*wl}
Cset_stack1 set_stack1 vss {cwire*wl}
Cset_stack2 set_stack2 vss {cwire*wl}
Cq q vss {cwire*wl}
.ends pfd_flop

* true and complement outputs with matched delay
.subckt pfd_output q_b out out_b vdd vss wl=1

* a pass gate matches the first inverter of the other path
Npasstn q_b_late vdd q_b vss nmos_lvt nfin=1 l=21n
Npasstp q_b_late vss q_b vdd pmos_lvt nfin=1 l=21n
Ninvn q_late q_b vss vss nmos_lvt nfin=1 l=21n
Ninvp q_late q_b vdd vdd pmos_lvt nfin=1 l=21n
Noutn out q_b_late vss vss nmos_lvt nfin=2 l=21n
Noutp out q_b_late vdd vdd pmos_lvt nfin=2 l=21n
Noutbn out_b q_late vss vss nmos_lvt nfin=2 l=21n
Noutbp out_b q_late vdd vdd pmos_lvt nfin=2 l=21n

* weak cross-coupled pair aligns the two crossings
Nkeepn1 out out_b vss vss nmos_lvt nfin=1 l=21n
Nkeepp1 out out_b vdd vdd pmos_lvt nfin=1 l=21n
Nkeepn2 out_b out vss vss nmos_lvt nfin=1 l=21n
Nkeepp2 out_b out vdd vdd pmos_lvt nfin=1 l=21n
Cq_b_late q_b_late vss {cwire*wl}
Cq_late q_late vss {cwire*wl}
Cout out vss {cwire*wl}
Cout_b out_b vss {cwire*wl}
.ends pfd_output
