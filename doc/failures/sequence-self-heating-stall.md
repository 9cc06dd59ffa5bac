# Shifter flips stalled the sequencing bench on the extracted leaves

**Seen.** The sequence bench ran to the end with the leaves as schematics, but with the extracted
leaves it stopped with "Timestep too small", each time naming a QA unit of the replica. It stopped
where a shifter latch flips slowly. In the first shifter the force devices were gated by DET
directly, so during a DVDD ramp carrying coarse 3 and fine 1 the input devices fought the force
devices while DET was still falling (0.73 us into the ramp at tt, 0.59 us at ff_hot). A stall
also came about 7 us after a DVDD fall, when DET rose and the force devices pulled the latches
back to the default code. The codes bench, whose flips are driven at full DVDD, ran through every
trim code but stopped when the codes changed in power-down. Which variant stalled changed with
small changes of the stimulus.

**Cause.** Two things together. The extracted npn13G2 units carry the kit's self-heating node
(selft=1), which the schematics leave off (doc/failures/self-heating-stall.md), and the core's
units are the ones that matter: with selft=0 on the core's units alone the deck that had stalled
at tt ran to the end, and with it on the leakage dummies or the replica alone it did not. At
ff_hot, selft=0 everywhere was not enough while the input and force devices fought over a latch
at low DVDD. Gear integration, rshunt of 1e12 ohm, itl4 of 100, 10 ns and 5 ns step limits and a
stronger detector with weaker force devices each failed in at least one case.

**Fix.** The shifter's input devices sit on a footer gated by DETB, and the force devices are
gated by FORCE, both buffered from DET, so the two never act together. The leaves with npn13G2
units (core, replica, leak) are signed off in signoff/epigap.toml on signoff's own extraction with
selft=0 added to each unit, which `make gds` writes into build/own. The thermal rise that this
leaves out is under 0.03 mV of VBE (doc/failures/self-heating-stall.md). With both, the sequence
ran at every corner with 20 ns steps (59 to 108 s a run), and the codes bench too. The codes bench
still changes the codes only while the macro runs and enters power-down once, at its end. The
1 ms DVDD ramp, whose phases flip no latch, runs only to the end of phase C at 200 ns; at tt it
gave the same excursion as at 20 ns to the digits printed (0.0013632 %).
