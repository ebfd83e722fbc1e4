* restore
.subckt restore osc clk vdd vss wl=1
* SELF-BIASED INVERTER
Ccouple osc in {10f*cscale}                        $ large against the 0.5 fF gate, passes 95 % of the swing
Nup1 middle in vdd vdd pmos_lvt nfin=3 l=21n       $ 3 to 2 keeps the output edges equal at ss 125 C
Ndown1 middle in vss vss nmos_lvt nfin=2 l=21n     $ the 2 of Nup1's 3 to 2
Rfeedback middle in {100k*rscale}                  $ 1 ns with the coupling capacitor, far below the lowest band
Cin in vss {cwire*wl}
Cmiddle middle vss {cwire*wl}

* OUTPUT INVERTER
* Same ratio as the first stage, so it trips where the first stage is biased.
Nup2 clk middle vdd vdd pmos_lvt nfin=6 l=21n      $ stage one's 3 to 2, doubled for clk's load
Ndown2 clk middle vss vss nmos_lvt nfin=4 l=21n   $ drives the divider and the output buffer, about 4 fF
Cclk clk vss {cwire*wl}
.ends restore
