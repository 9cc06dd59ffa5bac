# The op bench's power-up stalled at ff, 3.6 V, -40 C

**Seen.** In `make crossings` on commit 82ae06a, the op bench at ff_hot with `--at temp=-40`
stopped at 10.52 us, half a microsecond after the end of the 10 us supply ramp, with "Timestep too
small" (1.25e-19 s) in one npn13G2 of Q1 in the extracted core. Every other bench of that case ran
and met its rows, the wake bench's own power-up included. The same bench at this crossing had run
on the circuit before the power-down pin.

**Cause.** Numerical, not a circuit fault. The deck of that run, run again by hand with ngspice in
a copy of its folder, stopped at the same time. With nothing but the step limit changed (20, 50 or
200 ns in place of 100 ns), or with `method=gear`, the same deck ran to the end with VREF
1.038775 V and EN at 5.19 mV, the kick released. Just before the stall EN was falling through
1.6 V as the sense devices released the kick, and Q1's thermal node had risen 1.8 mK, so the
stall falls on the release with self-heating on at the cold end, much as in
doc/failures/self-heating-stall.md. Which term of the device's equations stalled was not isolated.

**Fix.** None in the bench yet. The step limit that avoids it here was found by trying, so changing
it would only move the stall, and the three locked corners run as they are. The case stays on
signoff/pending (crossing_ff_cold_op) with these figures.
