# The first count came before the bias had settled

The sequencer first held `fast` high for 704 REF cycles (2.25 us), about 5.6
time constants of the bias low-pass with its resistor shorted in the model's
plant (0.4 us). The bias outputs were then 0.34 % short of their final value,
and with `fast` released they crept up on the filter's own time constant of
159 us. Every search count read about 0.34 % low, close to two counts at
8 GHz. In the logic bench the first count at 1.015 x f_ref read 517 against
519.7, and the search chose the band on the wrong side of 7.98 GHz (8.25 GHz,
267 MHz off, where the neighbour sits 228 MHz off).

We lengthened bias settle to 1024 cycles (3.3 us, eight time constants), which
leaves 0.03 % and puts the first counts within 0.4 of the ideal at 0.97, 0.985
and 1.015 x f_ref. It costs 1 us of lock time. A bias whose fast settling is
slower than the plant's 0.4 us needs this looked at again.
