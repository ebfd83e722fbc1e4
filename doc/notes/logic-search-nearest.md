# The band search is nearest within one range, not over all ranges

The search picks the range whose middle band counts nearest the SSC centre,
then binary-searches the band code in that range and keeps the nearer of the
two bands that bracket the target. It costs 9 or 10 count windows. When the
ranges overlap widely, as in the model's typical stand-in plant (25 % a range
step against a 2.7 : 1 band span), the band nearest over all 64 range and band
pairs can lie in another range. With the bands scaled so that the first count
reads 1.015 x f_ref, the logic chose range 1 band 8 at 7.752 GHz, 228 MHz below
7.98 GHz, while range 2 band 12 sits 165 MHz off. Both reach 7.96 and 8.00 GHz
inside the tuning window, which is what the search must give.

Searching every range for its nearest band would take about 16 windows, 10 us
more than the lock-time budget can spare. The model's ideal search
(`sampled.search_band`) takes the nearest over all pairs, so a comparison of
the logic's band with it must use the same rule, or the search must change.
This is left open.
