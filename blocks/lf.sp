* second-order loop filter with hold buffer

.subckt lf vctrl vhold hold_hi hold_lo vmid vdd vss wl=1

* FILTER
* sized by `python3 -m model.size --kvco-ghz-per-v 3.011 --icp-measured-ua 66.9
* --icp-code 32` from the vco deck's K_vco of the locking setting at tt (range 2,
* band 8, vmid) and the cp deck's I_cp at code 32 at tt (mean of UP and DN):
* R1 2.279 kOhm, C1 140.82 pF, C2 4.694 pF, crossover 2.762 MHz, bandwidth
* 4.000 MHz, margin 68.05 deg with the T_ref/2 delay, |H(f_ref/64)| 0.600
R1 vctrl top {2.279k*rscale}                         $ zero at 0.50 MHz with C1
C1 top vss {140.82p*cscale}
C2 vctrl vss {4.694p*cscale}                         $ C1/C2 = 30
Ctop top vss {cwire*wl}

* CONTROL LOGIC
Nholdbn hold_b vhold vss vss nmos_lvt nfin=1 l=21n  $ minimum: static hold control
Nholdbp hold_b vhold vdd vdd pmos_lvt nfin=1 l=21n  $ as Nholdbn
Nhibn hi_b hold_hi vss vss nmos_lvt nfin=1 l=21n  $ minimum: static select logic
Nhibp hi_b hold_hi vdd vdd pmos_lvt nfin=1 l=21n  $ as Nhibn
Nlobn lo_b hold_lo vss vss nmos_lvt nfin=1 l=21n  $ minimum: static select logic
Nlobp lo_b hold_lo vdd vdd pmos_lvt nfin=1 l=21n  $ as Nlobn
Nmidn1 select_mid hold_hi vss vss nmos_lvt nfin=1 l=21n  $ minimum: NOR pull-down, static select
Nmidn2 select_mid hold_lo vss vss nmos_lvt nfin=1 l=21n  $ as Nmidn1
Nmidp1 mid_stack hold_hi vdd vdd pmos_lvt nfin=2 l=21n  $ 2 fins: series pair matching one 1-fin pull-down
Nmidp2 select_mid hold_lo mid_stack vdd pmos_lvt nfin=2 l=21n  $ as Nmidp1, same stack
Nmidbn mid_b select_mid vss vss nmos_lvt nfin=1 l=21n  $ minimum: static select logic
Nmidbp mid_b select_mid vdd vdd pmos_lvt nfin=1 l=21n  $ as Nmidbn
Nlon1 select_lo hold_hi vss vss nmos_lvt nfin=1 l=21n $ low tap only without hold_hi
Nlon2 select_lo lo_b vss vss nmos_lvt nfin=1 l=21n    $ as Nlon1, NOR pull-down
Nlop1 lo_stack hold_hi vdd vdd pmos_lvt nfin=2 l=21n  $ as Nmidp1, series pair
Nlop2 select_lo lo_b lo_stack vdd pmos_lvt nfin=2 l=21n  $ as Nlop1, same stack
Nselbn select_lo_b select_lo vss vss nmos_lvt nfin=1 l=21n  $ minimum: static select logic
Nselbp select_lo_b select_lo vdd vdd pmos_lvt nfin=1 l=21n  $ as Nselbn
Chold_b hold_b vss {cwire*wl}
Chi_b hi_b vss {cwire*wl}
Clo_b lo_b vss {cwire*wl}
Cselect_mid select_mid vss {cwire*wl}
Cmid_stack mid_stack vss {cwire*wl}
Cmid_b mid_b vss {cwire*wl}
Cselect_lo select_lo vss {cwire*wl}
Clo_stack lo_stack vss {cwire*wl}
Cselect_lo_b select_lo_b vss {cwire*wl}

* OFFSET STRING
* taps at VDD/2 -+ VDD/14, 50 mV at 0.7 V, drawn only while holding
* The string hangs from its switch to vss, so no node floats when it is off.
Nstring string_top hold_b vdd vdd pmos_lvt nfin=8 l=21n   $ about 1 kOhm, 0.3 % of the string
Rstring1 string_top tap_hi {150k*rscale}
Rstring2 tap_hi string_mid {25k*rscale}
Rstring3 string_mid tap_lo {25k*rscale}
Rstring4 tap_lo vss {150k*rscale}
Cstring_top string_top vss {cwire*wl}
Ctap_hi tap_hi vss {cwire*wl}
Cstring_mid string_mid vss {cwire*wl}
Ctap_lo tap_lo vss {cwire*wl}

* TARGET SELECT
Nmidsn vmid select_mid target vss nmos_lvt nfin=2 l=21n   $ small: loads only Nin_plus's gate
Nmidsp vmid mid_b target vdd pmos_lvt nfin=2 l=21n        $ as Nmidsn, transmission-gate pair
Nhisn tap_hi hold_hi target vss nmos_lvt nfin=2 l=21n     $ as Nmidsn
Nhisp tap_hi hi_b target vdd pmos_lvt nfin=2 l=21n        $ as Nmidsp
Nlosn tap_lo select_lo target vss nmos_lvt nfin=2 l=21n   $ as Nmidsn
Nlosp tap_lo select_lo_b target vdd pmos_lvt nfin=2 l=21n  $ as Nmidsp
Ctarget target vss {cwire*wl}

* BUFFER BIAS
Nbiasswitch bias_top hold_b vdd vdd pmos_lvt nfin=2 l=21n  $ small against Rbias's 22 kOhm
Rbias bias_top tail_gate {22k*rscale}                $ 16 uA at tt, kept off the bias block
Nbiasdiode tail_gate tail_gate vss vss nmos_lvt nfin=4 l=42n  $ mirror unit, Ntail is 4x
Ngateoff tail_gate hold_b vss vss nmos_lvt nfin=1 l=21n   $ minimum: grounds tail_gate with hold off
Cbias_top bias_top vss {cwire*wl}
Ctail_gate tail_gate vss {cwire*wl}

* BUFFER
* symmetrical OTA, 4x output mirrors, unity gain from drive
Ntail tail tail_gate vss vss nmos_lvt nfin=16 l=42n  $ 65 uA, wide for 0.1 V headroom
Nin_minus left drive tail vss nmos_slvt nfin=16 l=21n $ slvt for low Vgs at a 0.3 V input
Nin_plus right target tail vss nmos_slvt nfin=16 l=21n  $ as Nin_minus, matched pair
Nleft left left vdd vdd pmos_lvt nfin=8 l=42n         $ diode, Nturn copies it 1 to 1
Nright right right vdd vdd pmos_lvt nfin=8 l=42n      $ diode, Nsource is 4x, as Nleft
Nturn turn left vdd vdd pmos_lvt nfin=8 l=42n         $ 1 to 1 copy of Nleft
Nturndiode turn turn vss vss nmos_lvt nfin=8 l=42n    $ diode, Nsink is 4x
Nsource drive right vdd vdd pmos_lvt nfin=32 l=42n   $ 4x, over 100 uA each way at the rails
Nsink drive turn vss vss nmos_lvt nfin=32 l=42n      $ as Nsource, 4x Nturndiode
Nleftoff left vhold vdd vdd pmos_lvt nfin=1 l=21n    $ mirrors held off, no static current
Nrightoff right vhold vdd vdd pmos_lvt nfin=1 l=21n  $ as Nleftoff
Nturnoff turn hold_b vss vss nmos_lvt nfin=1 l=21n   $ as Nleftoff, holds turn at vss
Ntailoff tail vhold vdd vdd pmos_lvt nfin=1 l=21n    $ pair reverse biased, tail not left floating
Ctail tail vss {cwire*wl}
Cleft left vss {cwire*wl}
Cright right vss {cwire*wl}
Cturn turn vss {cwire*wl}
Cdrive drive vss {cwire*wl}

* OUTPUT SWITCHES
* both filter nodes, so C1 does not charge through R1
Ntopn drive vhold top vss nmos_lvt nfin=16 l=21n     $ 1 kOhm at mid-rail against C1
Ntopp drive hold_b top vdd pmos_lvt nfin=16 l=21n    $ as Ntopn, CMOS pair
Nctrln drive vhold vctrl vss nmos_lvt nfin=4 l=21n   $ quarter of Ntopn, C2 is C1/30
Nctrlp drive hold_b vctrl vdd pmos_lvt nfin=4 l=21n  $ as Nctrln, CMOS pair

.ends lf
