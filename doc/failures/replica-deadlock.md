# Replica stayed off with the kick on

**Seen.** The first power-up at tt ended with VREF at 22 mV and the start-up kick still on.
The kick held QA's diode node at 0.66 V, but QB's collector sat at 16 mV and the mirror never
conducted.

**Cause.** The kick went into QA's collector and base, below the hv NMOS collector cascodes.
The cascodes take their gate from NA, which is MNA's diode above QA. With the mirror off, nothing
lifts NA (it stayed at 0.31 V, below QA's node), so MNB was off and QB could not pull current
through the PMOS diode. Lifting QA alone opens neither cascode.

**Fix.** The kick now enters at NA, above MNA. Lifting NA turns on MNA into QA and MNB into QB at
once, so QB draws from the PMOS diode and the mirror starts. The kick is still on the npn side of
the mirror, so the mirror does not multiply it, and SENSE (QB's collector) only rises once the
mirror feeds QB. The replica lost its KICK port, and epigap_bias ties the start-up cell's KICK to
NA.
