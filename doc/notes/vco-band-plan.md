# Band plan across the corners

With a VDD/R current the ring's frequency goes roughly as VDD/(R C), so R and C
moving together (x1.2 at ss, x0.8 at ff) and the devices' own speed spread the
frequency of one setting about 2.4 : 1 between ss at -40 C (slowest) and ff at
125 C (fastest). Sixteen binary capacitor bands can't cover that with steps
small enough for 30 % overlap, so a 2-bit range switches header segments of 1,
4/3, 5/3 and 2 times the base, on the fixed and the tuning header alike so that
K_vco stays the same share of the frequency. The ring's frequency follows only
about the 0.6th power of its current, so the four ranges step the frequency by
about 1.5 : 1 in all.

The first full sizing had every capacitor 25 % smaller. Its lowest setting at
ff -40 C and ff 125 C sat at 7.60 and 8.75 GHz, above the 7.0 GHz edge, while ss
reached 11.3 GHz at its top. We raised every explicit capacitor by 25 %, which
moved the plan down by about 14 %: ff now reaches 6.39 to 6.56 GHz and ss 125 C
still reaches 8.85 GHz.

That step left the least overlap at ss 125 C at 26.6 %, between bands 0 and 1
of range 0, where the window is only 0.265 V wide and a band spans 7.9 % of its
frequency against a 6.2 % step. We raised the tuning transconductance by about
20 % (Rdegenerate 380 to 300 Ohm), which brought that overlap to 36.9 %.
