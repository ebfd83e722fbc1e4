# Ring header in triode

The first ring used 64-fin inverters at twice the minimum length with 60 fF on each node. The inverters were too weak for that load, so the ring needed almost the whole supply to draw the header current. The virtual supply sat at 0.56 V, the header had only 0.14 V across it and ran in triode, and the ring set its own current instead of the header. Band 0 ran at 4.5 GHz and moved only 7 % over the tuning window.

We made the inverters 300 fins a device. The virtual supply now sits near 0.5 V for 2 mA, the 816-fin header keeps about 0.2 V across it and stays a current source, and the frequency follows the vtoi current. Band 0 now spans about 20 % of its frequency over the window.
