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
- The sequence bench runs with trtol=1 (ngspice's default is 7), which keeps the steps short
  through the flips. Before, it ran in the shifters' own configuration with the other leaves as
  schematics; the stalls there came with the planted fault too: the faulty layout's run stopped at
  ff_hot at 81.6 us (DVDD rising with coarse 3 and fine 1, five latches flipping as DETB rose),
  each time naming QA of the replica, which carries selft=0 in the schematic, so self-heating was
  not the whole cause. On that faulty run gear, gmin=1e-11 and cshunt=1e-17 moved the stall to
  117 us (the force devices pulling the latches back after the fall), xmu=0.3 to 41 us and itl4=50
  left it in place; trtol=1 ran it to the end at ff_hot and tt, but the faulty run at ss_cold still
  stopped at 120.5 us. With trtol=1 and every leaf extracted, the sequence ran at every corner and
  both ramps (scratch runs of 1f9805f's deck, figures in doc/notes/shift.md), so it moved to
  signoff/epigap.toml.
- The planted fault is judged by the shifters' own sequence bench (benches/shift_seq.sp, row
  shift_sequence_read in signoff/epigap_shift.toml): the same supply and pin sequence with the
  extracted shifters driving the trim cell and the PWRDN gates, with no bipolar core, which runs in
  under a minute and caught the fault at every corner (35 of 36 outputs right).
- Signing off the npn13G2 leaves on signoff's extraction with selft=0 added (`extracted` in
  signoff/epigap.toml) made the sequence run with every leaf extracted, but it was withdrawn:
  `signoff extract` refuses a layout that does not match its schematic, so the planted faults in
  the core and the canceller no longer built.
