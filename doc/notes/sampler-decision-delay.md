# Sampler offset from the sense amplifier's own delay

The divd path of the sampler is a copy of the REF delay line held at the middle trim code, so the two paths match at code 32. In the first cut the flip point at code 32 still sat at +9 ps at tt. The sense amplifier decides some picoseconds after its clock crosses mid-supply, because the tail must turn on and the internal nodes must fall before the input pair's difference counts. Divd therefore had to arrive that much later to balance, and the offset used a third of the trim range before any loop offset was added.

We added two inverters after the divd copy, a one-fin stage into a two-fin stage, which delay divd by about the same time. Being transistor delays they follow the sense amplifier over the corners better than a capacitor on the trim node, which would move with the capacitor spread. The flip point at code 32 is now within 1.2 ps of zero at tt, ss and ff in the sampler bench.
