# vtoi input out of headroom at the window top

With a 4-fin diode PMOS the diode needed 0.49 V of gate drive for 55 uA, which put ihdr at 0.21 V. The degenerated input transistor's source sits near vctrl minus 0.2 V, so above vctrl 0.4 V its drain-source voltage fell to about 10 mV. The current stopped rising and K_vco collapsed over the top of the window.

We widened the diode to 24 fins so it sits within 0.3 V of vdd. ihdr is now 0.39 V at the window top and the input keeps about 80 mV across it, so the current stays linear to 0.5 V (3.6 to 4.2 uA for each 50 mV step at tt). The ring header was scaled with it to keep the mirror ratio of 34.
