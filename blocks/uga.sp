* rail-to-rail transconductance amplifier for the charge pump's replica loop and dump node

.subckt uga inp inn out vbn vdd vss wl=1

* NMOS PAIR
* covers the upper part of the tuning window
Ntailn1 tail_n vbn vss vss nmos_lvt nfin=1 l=168n       $ two of the 2.5 uA bias units, 5 uA
Ntailn2 tail_n vbn vss vss nmos_lvt nfin=1 l=168n        $ as Ntailn1
Npairn1 mirror_p inp tail_n vss nmos_slvt nfin=4 l=42n   $ slvt keeps the tail alive down to 0.3 V in
Npairn2 out inn tail_n vss nmos_slvt nfin=4 l=42n        $ as Npairn1, matched pair
Nmirrorp1 mirror_p mirror_p vdd vdd pmos_lvt nfin=2 l=84n $ 4x minimum length for matching and gain
Nmirrorp2 out mirror_p vdd vdd pmos_lvt nfin=2 l=84n     $ as Nmirrorp1, 1:1 mirror
Ctail_n tail_n vss {cwire*wl}
Cmirror_p mirror_p vss {cwire*wl}

* PMOS PAIR
* covers the lower part of the window, overlapping the NMOS pair between 0.3 and 0.35 V
Nbiasn pbias vbn vss vss nmos_lvt nfin=1 l=168n          $ one 2.5 uA unit for the P tail
Nbiasp pbias pbias vdd vdd pmos_lvt nfin=2 l=168n        $ diode the size of each P tail
Ntailp1 tail_p pbias vdd vdd pmos_lvt nfin=2 l=168n      $ 1:1 copy of Nbiasp, two give 5 uA
Ntailp2 tail_p pbias vdd vdd pmos_lvt nfin=2 l=168n      $ as Ntailp1
Npairp1 mirror_n inp tail_p vdd pmos_slvt nfin=4 l=42n   $ as Npairn1, twin of the NMOS pair
Npairp2 out inn tail_p vdd pmos_slvt nfin=4 l=42n        $ as Npairp1
Nmirrorn1 mirror_n mirror_n vss vss nmos_lvt nfin=2 l=84n $ as Nmirrorp1, 4x minimum length
Nmirrorn2 out mirror_n vss vss nmos_lvt nfin=2 l=84n     $ as Nmirrorn1, 1:1 mirror
Cpbias pbias vss {cwire*wl}
Ctail_p tail_p vss {cwire*wl}
Cmirror_n mirror_n vss {cwire*wl}
Cout out vss {cwire*wl}

.ends uga
