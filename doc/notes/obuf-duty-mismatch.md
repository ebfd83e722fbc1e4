# Duty above 53 % under mismatch at tt

With each seed tuned to 7.96 GHz, the duty bench at tt gave 47.9 % to 53.8 % over 32 seeds at both window ends (ring and restore first cut, obuf with the 5 to 4 drivers). The row asks for at most 53 %, so the bench misses it at tt. The ss and ff corners have not been run through the duty bench yet.

The worst seeds all read high at clkn. Over the 64 runs the mean was 49.4 % at clkp and 51.5 % at clkn, with a spread of 0.8 and 1.0 points. Three parts add up. The ring's own waveform, read at the middle of its swing, varies by 0.65 points between seeds and sits 0.4 points low on average, and restore passes that on. The buffer adds about 0.5 points of spread of its own. The drivers' crossing level puts 0.45 points on both outputs, which lifts clkn further above 50 % when clkp follows a clock that is already low.

We have not fixed it yet. In the obuf bench a seventh and eighth fin on the PMOS of the second true stage move the difference between the two outputs by about 0.4 points each, and a nineteenth driver fin trades the crossing offset at tt against 1.1 points at ss. Neither alone brings the worst seed below 53 %, so the spread from the ring and from the buffer's mismatch has to come down as well.
