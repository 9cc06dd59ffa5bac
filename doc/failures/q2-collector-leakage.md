# Q2's collector leakage lifted VREF at the hot end

**Seen.** At every corner VREF turned up above about 105 C at the trimmed code. At tt, code 4, it
rose 1.3 mV from 100 to 125 C, and the box TC was 16.0 ppm/C where the rest of the curve alone
would give about 10. The 27/100 C trim search cannot see this rise.

**Cause.** Each npn13G2 unit leaks from collector to substrate (the model's ibcip and ibcnp terms,
with a 1.12 eV activation energy), about 85 pA a unit at 125 C. Q2's 80 collectors sit on B, so
about 6.8 nA is drawn from B at 125 C and flows through R2 (about 250 kohm), which lifts VREF by
R2 times that current. Holding Q2's collector-substrate junction at zero bias in a one-off sweep
removed the whole rise. Fewer units on B would raise the Q1/Q2 mismatch term, R2 can fall only
about 1.5 times within the supply current, and a p+ / n-well junction that sources the same
current would need about 0.5 mm2.

**Fix.** A new cell, epigap_leak, copies the leakage and feeds it back into B. Twenty npn13G2
units with collector, base and emitter joined have only their collector-substrate junctions, so
they draw a quarter of Q2's leakage. An hv PMOS mirror of 1:4 puts four times that into B. An hv
NMOS cascode gated from VREF holds the dummies about one subthreshold VGS below VREF, so they
never see more than about 1.1 V, and keeps the mirror off while VREF is low during a ramp. A unit
deck at tt with B held at 0.63 V gave 6.87 nA into B against 7.12 nA drawn by Q2 at 125 C.

With the cell, the tc bench at tt (`signoff sim signoff/epigap.toml tc --corner tt`) chose code 4
with a box TC of 9.81 ppm/C, and VREF(125 C) - VREF(100 C) was -0.05 mV. The project row
hot_end_rise holds that difference to 0.5 mV at every corner, and the planted fault
tests/faults/leak_to_vref.patch (mirror outputs on VREF) moves it to +1.36 mV at tt.
