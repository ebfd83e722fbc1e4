# The SSC centre wrapped for a small frequency word

The search aims at the SSC centre, the frequency word less half the depth. The
subtraction was not clamped, so with SSC on and the default depth (2147484) a
word below 0x10624E wrapped to nearly 2^24, and the search aimed at about
8.12 GHz. The SSC profile itself already cut its depth to the word, so the
triangle and the search's target disagreed.

## Fix

The register block now gives one spread in use, the depth cut to the frequency
word, to both the SSC profile and the centre, and sets `clamped` when SSC on
first meets a pair whose depth exceeds the word. With SSC off the centre is the
word itself.

## Run

Logic bench case `ssc_centre_clamp` (commit 65192fb): the word
0x10614E with the default depth reads a spread equal to the word, `clamped`
set and a target of 7.8225 GHz (the centre of the triangle with the spread cut to the word); with SSC off
the flag stays clear and the target is the word; the default pair sets nothing.
