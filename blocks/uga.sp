* rail-to-rail transconductance amplifier for the charge pump's replica loop and dump node

.subckt uga inp inn out vbn vdd vss wl=1

* NMOS PAIR
* covers the upper part of the tuning window
Ntailn1 tail_n vbn vss vss nmos_lvt nfin=1 l=168n       $ two of the 2.5 uA bias units, 5 uA
Ntailn2 tail_n vbn vss vss nmos_lvt nfin=1 l=168n
Npairn1 mirror_p inp tail_n vss nmos_slvt nfin=4 l=42n   $ slvt keeps the tail alive down to 0.3 V in
Npairn2 out inn tail_n vss nmos_slvt nfin=4 l=42n
Nmirrorp1 mirror_p mirror_p vdd vdd pmos_lvt nfin=2 l=84n
Nmirrorp2 out mirror_p vdd vdd pmos_lvt nfin=2 l=84n
Ctail_n tail_n vss {cwire*wl}
Cmirror_p mirror_p vss {cwire*wl}

* PMOS PAIR
* covers the lower part of the window, overlapping the NMOS pair between 0.3 and 0.35 V
Nbiasn pbias vbn vss vss nmos_lvt nfin=1 l=168n
Nbiasp pbias pbias vdd vdd pmos_lvt nfin=2 l=168n
Ntailp1 tail_p pbias vdd vdd pmos_lvt nfin=2 l=168n
Ntailp2 tail_p pbias vdd vdd pmos_lvt nfin=2 l=168n
Npairp1 mirror_n inp tail_p vdd pmos_slvt nfin=4 l=42n
Npairp2 out inn tail_p vdd pmos_slvt nfin=4 l=42n
Nmirrorn1 mirror_n mirror_n vss vss nmos_lvt nfin=2 l=84n
Nmirrorn2 out mirror_n vss vss nmos_lvt nfin=2 l=84n
Cpbias pbias vss {cwire*wl}
Ctail_p tail_p vss {cwire*wl}
Cmirror_n mirror_n vss {cwire*wl}
Cout out vss {cwire*wl}

.ends uga
