# First-stage sweep failed a working stage at ss

The first sweep gave the first stage 8 periods with p low and 12 with p high at each frequency, and asked for the third measured output edge of the divide-by-2 part to come before p rose. At ss the 17 GHz segment failed, so the deck reported 16 GHz, while a separate bench had the same stage dividing right by 2 and by 3 up to 36 GHz at ss. The signoff log of that run was overwritten before we read its edge times.

The limit could be missed by a working stage. The first edge after the window's start may come up to two periods later, and the stage's delay adds a sizeable part of a period at 17 GHz, so the third edge can fall just after p rises although the stage has not yet seen it. We removed the limit and lengthened each segment to 10 periods with p low and 14 with p high, so that a working stage always gives its three edges inside each window. A stage that divides wrong still shows as a period of the wrong length.
