# DC operating point of the whole macro did not converge

**Seen.** A plain `op` of the macro at tt ran 76 s and returned NaN on every node. A temperature
sweep starting at -40 C failed with "Transient op failed, timestep too small" at QA.

**Cause.** The macro has about 200 bipolar units, a self-biased replica with a zero-current
solution, and high-impedance nodes between long-channel devices. From an all-zero guess, gmin and
source stepping both fail, and at -40 C the bipolar currents are too small for the first steps.

**Fix.** Benches that need an operating point give `.nodeset` values near the running state. The
tc command takes those values from a power-up transient at 25 C of the same corner, and sweeps
temperature outward from 25 C, up to 125 C and down to -40 C, so each point starts from its
neighbour. Every bench then checks that the solution is the running state (VREF inside the
vref_corners window, kick off, supply current above 5 uA) and fails otherwise, since a nodeset is
only a hint.
