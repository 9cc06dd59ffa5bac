# Output noise over 200 nV/rtHz at ff_hot

**Seen.** The first full `signoff run` gave 211.9 nV/rtHz at 1 kHz at ff_hot (165.1 at tt),
missing the specification's stretch row of 200.

**Cause.** The noise bench lists every device's share. At ff_hot the PMOS mirror devices gave
159 nV/rtHz, mostly flicker noise, against 118 from the core's rppd resistors and 50 from RB. The
mirror's current noise reaches VREF as VT times its relative size divided by Q3's share of I0, and
the replica's positive loop adds to it.

**Fix.** The mirror unit went from 9.1/4 um to 12.8/5.6 um, twice the area at the same W/L, so
the bias point and headroom hardly move. The next run gave 183.1 nV/rtHz at ff_hot and 145.9 at
ss_cold, and the mirror's matching improved to 0.71 % sigma on 1:1.
