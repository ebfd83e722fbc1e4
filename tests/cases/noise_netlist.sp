* two-level netlist for the flattening test
.subckt inner in out supply vss
Nup out in supply supply pmos_lvt nfin=2 l=42n
Ndown out in vss vss nmos_lvt nfin=2 l=42n
.ends inner

.subckt top a supply vss wl=1
Xinner a mid supply vss inner
Rload mid vss {1k*rscale}
Cload mid vss {cwire*wl}
.ends top
