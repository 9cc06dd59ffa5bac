# Model solver stopped at its rounding floor

**Seen.** The model bench at ff_hot stopped in the spread step: solving the core with I0 raised by
0.1 % at 25 C, scipy's hybr returned "The iteration is not making good progress", and the bench
raised an error. At tt and ss_cold the same step passed.

**Cause.** The step started from the unperturbed solution, and hybr reached a residual of 2e-15
(in V and uA). The tolerance asked of it, xtol = 1e-13 on the unknowns,
lay below what rounding allows there, so hybr reported poor progress although it had solved the
equations.

**Fix.** The solver's own flag no longer decides. A solution is accepted when every residual is
under 1e-9 V or 1e-9 uA, and refused otherwise, whatever hybr reports.
