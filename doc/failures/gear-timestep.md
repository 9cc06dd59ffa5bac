# Gear integration stopped the ff_hot power-up

**Seen.** The op bench at ff_hot stopped at 4.89 us into the 10 us ramp with "Timestep too small",
naming QA, with `.option method=gear`.

**Cause.** With gear integration the step collapsed while VDD was near 1.76 V and the replica
was barely conducting (QA's node at 0.1 V). Switching self-heating off alone did not help, and
neither did a lower gmin or abstol. The default trapezoidal method ran the same deck to the end.

**Fix.** Every deck and command bench uses the default trapezoidal integration with
reltol = 1e-4.
