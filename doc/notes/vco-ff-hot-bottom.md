# Lowest band too fast at ff, 125 C

The first band plan reached down to 6.7 GHz at ff -40 C but only to 7.35 GHz at ff 125 C, so the lowest-frequency row failed at the hot end. The hot corner is the faster one at the bottom of the window, because the input transistor of vtoi loses threshold with temperature and the fixed current from the bias resistor rises. At the other end, ss 125 C still reached 9.3 GHz, which left 16 % of margin above 8.0 GHz against 5 % below 7.0 GHz.

We raised the band unit from 12 fF to 14.75 fF and the fixed node capacitor from 50 fF to 52 fF, with the switches scaled to 10 fins a unit. This widens the band range by about 10 % at the bottom and moves it down by about 3 % at the top. ff 125 C now reaches 6.37 GHz and ss 125 C reaches 9.10 GHz.
