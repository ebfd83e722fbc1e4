# VDD/R reference out of regulation

The reference forces VDD/7 across a 10 kOhm resistor with a PMOS-input
amplifier driving an NMOS pass device. Two faults showed at the operating point.

At first the pass device was a 4-fin lvt. It needed more gate drive than the
amplifier's output can reach below its tail, so the sense node sat at 48 mV
against the 100 mV tap and the reference gave 4.8 uA. A 16-fin slvt pass device
needs about 0.22 V of gate drive and regulates.

With that fixed, the reference still rose by 27 % at 125 C. The amplifier's
load diodes were long lvt devices needing 0.35 V, which left the input pair
35 mV across its drain and source when hot, so the pair went into triode and
the loop gain collapsed. With slvt loads of 4 x L_min the pair keeps over
80 mV, and the sense node sits 4 to 6 % below the tap at every corner and both
temperature ends (0.090 to 0.101 V against 0.095 to 0.105 V).
