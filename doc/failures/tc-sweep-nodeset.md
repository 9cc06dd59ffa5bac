# A tc sweep that did not find its operating point under mismatch

**Seen.** `signoff sim signoff/epigap.toml tc --corner tt --samples 16` on the extracted core, with
the pull-up capacitors of doc/failures/mismatch-powerup-stall.md in place, ran 15 of 16 samples.
Sample 6 powered up, but its DC sweep from 25 to 125 C at code 1 failed at its first point:
gmin stepping, source stepping and the transient operating point all gave up ("Timestep too
small" in QA's first npn13G2) after about 5 minutes. The 27 to 100 C sweep of the same code had
converged, so the failure is numerical.

**Cause.** The tc command takes the nodesets of its DC sweeps from one power-up transient at code
4, and set only nine nets: VREF, A, B, KICK, SENSE, PG, PC, EN and QA's node. The inner nodes of
the start-up pull-up (U1 to U4 and the node between the sense devices) and the nodes of the leakage
canceller's mirror (X and Y) were left to the solver. They carry only nA to pA, so from 0 V
Newton takes them through large steps, and the replica, which has a zero-current state of its own,
can then fail to recover in some draws. Which of these nets misled the solver in
sample 6 was not isolated.

**Fix.** epigap/spice.py now sets eleven more nets from the same power-up: U1 to U4, SM, the
mirror's VOC and NAC, the replica's XC and EB, and the canceller's X and Y. The failing deck of
sample 6, with only that change, converged at once and ran the 25 to 125 C sweep in 3.5 s.
