noise print for tests/test_noise.py: writes noise_print.txt (ngspice -b noise_print.sp from this folder)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.subckt bias ib_cp vdd
Ncp ib_cp gate vdd vdd pmos_lvt nfin=10 l=42n
Vgate gate vdd -0.25
.ends bias
vdd vdd 0 0.7
xbias ib_cp vdd bias
vsense ib_cp 0 dc 0.35 ac 1
hsense sense 0 vsense 1
.options sparse
.control
set filetype=ascii
noise v(sense) vsense dec 1 1e3 1e9 1
write noise_print.txt noise1.all
.endc
.end
