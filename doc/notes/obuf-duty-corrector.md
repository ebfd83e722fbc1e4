# Output buffer with a duty corrector

The duty bench at tt gave 47.2 % to 53.8 % over 32 seeds with the earlier
buffer, and the spread came from three places: the ring's own waveform,
restore, and the buffer's mismatch (see obuf-duty-mismatch). The first two lie
ahead of the buffer, so no sizing inside it could take them out. The buffer now
corrects the duty continuously. This is part of the design, always on, and not a
trim.

## Design

- One input stage is all that restore drives. A 1.5 kOhm resistor and 4 fF
  round clk's edge, 8 fF couples it to the input inverter, and 5 kOhm sets that
  inverter's bias from the corrector. The rounded edge lets a 10 mV move of the
  bias shift the duty by about 1 %. The load on restore is fixed whatever the
  outputs do.
- The true path and the complement path are each three stages deep after the
  input inverter. The complement uses an always-on pass gate in place of the
  true path's first inversion. Each driver is four parallel PMOS units of 6,
  5, 6 and 5 fins and four NMOS units of 4 fins, so its threshold mismatch
  averages over four devices.
- The corrector averages clkp and clkn through 20 kOhm each, with 100 fF
  between the two averages. Their difference settles with 4 ns, while their
  common level follows within a few cycles. A five-transistor amplifier drives
  the input bias from that difference. Its input pair and load are eight
  parallel units a side, because the kit's threshold mismatch is drawn per
  device and not scaled by area.
- Cross-coupled pairs hold true1 against the pass gate's output, true2 against
  comp2 and clkp against clkn.

In the first build the amplifier sat 6 to 10 mV off balance at tt and ss, about
0.4 to 0.8 % of duty, because its output at balance was 50 to 60 mV below the
input inverter's switching point. Turning the input inverter from 4 to 3 fins
(PMOS to NMOS) into 3 to 4 lowered the switching point to meet it. The
amplifier still rests 4 to 8 mV off balance at tt and ff, which leaves clkp
0.5 to 1.2 points above clkn there.

## Operating point

The pair between true1 and the pass gate's output first had 2 and 1 fins like
the others, and it stopped the operating point of restore and obuf at tt and ff
(gmin and source stepping failed). At DC the corrector holds the input inverter
at its switching point, so every stage after it sits there too. That pair's
nodes are driven weakly, by true1 and through the pass gate from the small input
inverter, so it latched there. With one fin a device it no longer does, and the
operating point converges at tt, ss and ff, by `op` and by a transient's start
with clk held at 0 V as the loop bench starts it, with trap and with gear.

## Rise against fall at ss

The corrector takes out the difference between the two outputs' duty, but not
an error both share. Both outputs read low when their rising edges are slower
than their falling edges. With the drivers at 20 to 16 fins and the weakened
pair, the nominal duty at ss was 48.9 % at clkp and 48.7 % at clkn, and a duty
run with the pair removed altogether gave 46.9 % at ss, below the 47 % limit.
At 24 to 16 fins every corner read about 1.1 points high instead. At 22 to 16
fins the obuf deck (`signoff sim signoff/dtcpll.toml obuf --corner C`) gives:

| Corner | clkp, nominal | clkn, nominal | Four draws | Skew | Power |
|---|---|---|---|---|---|
| tt | 50.83 % | 50.29 % | 49.36 % to 51.15 % | 1.62 ps | 0.31 mW |
| ss | 50.00 % | 50.12 % | 48.88 % to 51.31 % | 1.50 ps | 0.26 mW |
| ff | 51.27 % | 50.09 % | 49.34 % to 51.48 % | 1.42 ps | 0.37 mW |

The duty bench (32 seeds, both window ends, `DUTY_WORKERS=2 signoff sim
signoff/dtcpll.toml duty --corner C`) gives 48.89 % to 51.99 % at tt,
48.51 % to 51.22 % at ss and 48.94 % to 52.27 % at ff, with at most 2.0 ps of
skew. It took 385 s, 430 s and 570 s a corner.
