# LMS settled 2 % low at a = 1/64 with a plain error-feedback code

The first DTC code carried the fraction dropped by each floor into the next
code and nothing more. In the logic bench with the model's typical plant, a
250 ps DTC span and no noise, LMS from g = 112 settled at 127.65 codes against
an ideal 130.48 at a = 1/64 (-2.17 %), and at -0.20 % at a = 0.536, with the
sign arriving 0.02 or 0.95 ns after REF alike. With the plant's noise on, the
same code gave +0.10 % at a = 1/64.

At a = 1/64 the residue repeats every 64 cycles, and so did the carried
fraction. With no noise, each sign near balance is set by that repeating
quantization error, which is correlated with sgn(r - 1/2), so sign-sign LMS
balanced a few codes away from the ideal gain. Noise breaks the correlation.

We added a uniform random offset from a 16-bit LFSR to the sum before the
floor and carry the error without it, so the code's error stays the first
difference of a bounded carried error (first-order shaped) but no longer
follows the residue's pattern. With g averaged over 8192 cycles after 4096
cycles of tracking, a = 1/64 now settles at -1.16 % with no noise and -0.37 %
with noise, and a = 0.536 at -0.08 % and +0.03 % (logic bench at commit
3f61902). The noiseless figure at
a = 1/64 is still about the spur budget's 1.2 %, so the spur row should be
judged with the plant's noise on.
