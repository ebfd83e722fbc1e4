# Restore duty cycle at ss, 125 C

The first restore used equal PMOS and NMOS fins in both inverters. The ring node and the coupled input both had 50 % duty about their means at every corner, but at ss 125 C the clock came out at 46.6 % at 8.0 GHz (measured at vdd/2). The PMOS is the weaker device at that corner, so the first inverter's output rose more slowly than it fell and the second inverter, tripping just below vdd/2, saw a longer high.

We made both inverters 3 to 2 (PMOS to NMOS), first stage 3/2 fins and second 6/4. The clock duty at the band nearest 8 GHz and vmid is now 49.8 to 50.2 % at tt, ss and ff at both temperature ends, for 22 to 24 uW. Widening the equal-ratio stages alone (up to 6/6 and 8/8) only reached 47.3 %.
