# Shifter flips stalled the sequencing bench on the extracted leaves

**Seen.** The sequence bench ran to the end with the leaves as schematics, but with the extracted
leaves it stopped with "Timestep too small" at tt, naming a QA unit of the replica. It stopped
where a shifter latch flips slowly: at 0.73 us into the DVDD ramp that carries coarse 3 and fine 1
(the input devices flipping the latches against the force devices while DET was still falling),
and in another variant about 7 us after DVDD fell, when DET rose and the force devices pulled the
latches back to the default code. The codes bench, whose flips are driven at full DVDD, ran through
every trim code, but it stopped too when the codes changed in power-down.

**Cause.** The extracted npn13G2 units carry the kit's self-heating node (selft=1), which the
schematics leave off (doc/failures/self-heating-stall.md). With selft=0 on the extracted units of
the core and the replica the same deck ran to the end, and with it on the leakage dummies alone it
did not. Gear integration, rshunt of 1e12 ohm and a stronger detector with weaker force devices
did not help. Which variant stalled changed with small changes of the stimulus, so the stall is
the solver's, at 20 ns steps, and not a fault of the circuit.

**Fix.** The sequence runs with 5 ns steps at most, at which every variant that had stalled ran to
the end with the same figures (dvdd_off_vref 0.05 to 0.07 mV, 36 of 36 outputs read right). The
1 ms DVDD ramp, whose phases flip no latch, runs only to the end of phase C at 20 ns. The codes
bench changes the codes only while the macro runs and enters power-down once, at its end.
