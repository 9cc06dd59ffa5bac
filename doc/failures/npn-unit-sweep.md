# npn13G2 unit sweep lost at the self-heated end

**Seen.** The model's npn13G2 unit bench, a nested sweep of VBE from 0.3 to 1.0 V inside a
temperature sweep, failed at tt: the first point of each new temperature did not converge. With
the loops swapped it ran at tt, but at ff_hot one temperature step failed again, and one run at
110 C gave collector currents that jumped by 1e-8 A from point to point without any ngspice
error.

**Cause.** The unit is instantiated as the extracted core has it, with the kit's self-heating
on. At VBE = 1.0 V it carries milliamps and heats by up to 94 K at ff_hot, and a sweep that
restarts from that point at a new temperature, or steps temperature from it, starts Newton far
from the answer. The jumping currents came from a point that converged loosely.

**Fix.** Temperature is the inner sweep, so each step changes temperature by 5 C at fixed VBE,
and that deck alone allows 1000 iterations a point (itl2). The bench refuses terminal currents
that do not balance to 1e-4 and any collector current above 1 nA that falls as VBE rises. The
model fits only 1 nA to 10 uA a unit, far below the heated end.
