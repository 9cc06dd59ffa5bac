# Shifter flips and code changes stalled the extracted macro's transients

**Seen.** The sequence bench ran to the end with every leaf as a schematic, but with the extracted
leaves it stopped with "Timestep too small", each time naming a QA unit of the replica. It stopped
where a shifter latch flips: in the first shifter, whose force devices were gated by DET directly,
0.73 us into the DVDD ramp that carries coarse 3 and fine 1 at tt (0.59 us at ff_hot), while the
input devices fought the force devices and DET was still falling. A stall also came about 7 to
12 us after a DVDD fall, when DET rose and the force devices pulled the latches back to the
default code. The first codes bench, a transient that stepped the pins through every code, stopped
at tt and ff_hot at a code change. Which variant stalled changed with small changes of the
stimulus, and the stalls came and went with the step limit.

**Cause.** We did not trace it to one device. Two things make it likely, each shown by runs of the
same deck. The extracted npn13G2 units carry the kit's self-heating node (selft=1), which the
schematics leave off (doc/failures/self-heating-stall.md): with selft=0 on the core's extracted
units alone a deck that had stalled at tt ran to the end, and with it on the leakage dummies or
the replica alone it did not. And a code change inside a transient disturbs the core, which no
earlier bench did: tc changes its codes between DC sweeps. Gear integration, rshunt of 1e12 ohm,
itl4 of 100, a 5 ns step limit and a stronger detector with weaker force devices each failed in at
least one case.

**Fix.**
- The shifter's input devices sit on a footer gated by DETB, and the force devices are gated by
  FORCE, both buffered from DET, so the two never act together on a latch.
- The codes bench is a DC sweep of the pin states, one operating point a code, with a row that
  every code is solved in the running state.
- The sequence bench runs in the shifters' own configuration (signoff/epigap_shift.toml), with the
  extracted shifters and the other leaves as schematics, at 10 ns steps. There it ran at every
  corner, at 5 and 10 ns, while at 20 ns it stalled at ff_hot. Its 1 ms DVDD ramp follows a 10 us
  AVDD ramp at 100 ns steps, as in the op bench; at 200 ns after a 1 us AVDD ramp it stalled at
  ff_hot in the start-up.
- Signing off the npn13G2 leaves on signoff's extraction with selft=0 added (`extracted` in
  signoff/epigap.toml) made the sequence run with every leaf extracted, but it was withdrawn:
  `signoff extract` refuses a layout that does not match its schematic, so the planted faults in
  the core and the canceller no longer built.

The sequencing rows are therefore judged with the shifters alone extracted. Every other bench,
the start-up with DVDD at 0 V and the codes bench among them, runs with every leaf extracted.
