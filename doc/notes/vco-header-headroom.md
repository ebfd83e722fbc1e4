# Headers in triode in the 5 mA ring

The first 5 mA ring scaled the 2 mA ring's lvt inverters to 900 fins. They need
most of the supply to pass the current, so the virtual supply sat at 0.56 V and
the fixed header had 0.13 V across it against a saturation voltage of 0.25 V.
In triode the header no longer sets the current: a rise in the tuning current
lifts the virtual supply and takes current out of the fixed header. K_vco fell
to 0.9 GHz/V and the band moved by under 3 % over the window.

The inverters are now 1200-fin slvt devices at twice the minimum length, and
the header's unit runs at about 6 uA a fin. The virtual supply sits at 0.36 to
0.46 V while the ring runs, leaving the headers 0.2 to 0.35 V, and at range 0
band 0 the frequency follows the tuning current over the whole window.
