* rail-to-rail symmetric transconductance amplifier for the charge pump's servo and dump follower

.subckt uga inp inn out vbn vdd vss wl=1 drive=1

* NMOS PAIR
* covers the upper part of the tuning window
Ntailn1 tail_n vbn vss vss nmos_lvt nfin=1 l=168n       $ two of the 2.5 uA bias units, 5 uA
Ntailn2 tail_n vbn vss vss nmos_lvt nfin=1 l=168n        $ as Ntailn1
Npairn1 source_p inp tail_n vss nmos_slvt nfin=4 l=42n   $ slvt keeps the tail alive down to 0.3 V in
Npairn2 mirror_p inn tail_n vss nmos_slvt nfin=4 l=42n   $ as Npairn1, matched pair
Ctail_n tail_n vss {cwire*wl}

* PMOS PAIR
* covers the lower part of the window, overlapping the NMOS pair between 0.3 and 0.35 V
Nbiasn pbias vbn vss vss nmos_lvt nfin=1 l=168n          $ one 2.5 uA unit for the P tail
Nbiasp pbias pbias vdd vdd pmos_lvt nfin=2 l=168n        $ diode the size of each P tail
Ntailp1 tail_p pbias vdd vdd pmos_lvt nfin=2 l=168n      $ 1:1 copy of Nbiasp, two give 5 uA
Ntailp2 tail_p pbias vdd vdd pmos_lvt nfin=2 l=168n      $ as Ntailp1
Npairp1 sink_n inp tail_p vdd pmos_slvt nfin=4 l=42n     $ as Npairn1, twin of the NMOS pair
Npairp2 mirror_n inn tail_p vdd pmos_slvt nfin=4 l=42n   $ as Npairp1
Cpbias pbias vss {cwire*wl}
Ctail_p tail_p vss {cwire*wl}

* MIRRORS
* Each pair's inverting half crosses over to the other pair's diode, so source_p
* carries the currents that raise the output and sink_n those that lower it. Only
* the two output devices sit on the output, which then swings to within 0.1 V of
* either rail whatever the input level.
Nsource_p source_p source_p vdd vdd pmos_slvt nfin=2 l=84n $ 4x minimum length for matching and gain
Nmirror_p mirror_p mirror_p vdd vdd pmos_slvt nfin=2 l=84n $ as Nsource_p
Ncross_p sink_n mirror_p vdd vdd pmos_slvt nfin=2 l=84n    $ 1:1, the NMOS pair's inn half into sink_n
Nsink_n sink_n sink_n vss vss nmos_slvt nfin=2 l=84n       $ as Nsource_p
Nmirror_n mirror_n mirror_n vss vss nmos_slvt nfin=2 l=84n $ as Nsource_p
Ncross_n source_p mirror_n vss vss nmos_slvt nfin=2 l=84n  $ 1:1, the PMOS pair's inn half out of source_p
Csource_p source_p vss {cwire*wl}
Cmirror_p mirror_p vss {cwire*wl}
Csink_n sink_n vss {cwire*wl}
Cmirror_n mirror_n vss {cwire*wl}

* OUTPUT
* drive scales both output devices, the quiescent current and the largest output current
Noutp out source_p vdd vdd pmos_slvt nfin={2*drive} l=84n $ drive x 1:1 copy of Nsource_p
Noutn out sink_n vss vss nmos_slvt nfin={2*drive} l=84n   $ drive x 1:1 copy of Nsink_n
Cout out vss {cwire*wl}

.ends uga
