# Trim search by a centred parabola missed the best code in 3 of 16 seeds

**Seen.** The first trim search by the model took the chord slope of VREF from 27 to 100 C at
code 4, added the model's change of that slope for each code, and chose the code nearest the chord
of a parabola with the model's curvature and its vertex at 42.5 C. `signoff sim
signoff/epigap.toml tc --corner tt --samples 16` on the extracted core chose code 4 in seeds 5, 8
and 11, where code 3 gave the lower box TC (20.0, 20.8 and 21.1 ppm/C against 14.7, 14.4 and
14.3). It agreed with the best code in the other 13 seeds.

**Cause.** VREF(T) is not quite a parabola, so the chord that gives the lowest box TC is not the
chord of a centred parabola. The model itself predicted code 3 as better in all three seeds
(14.9, 13.8 and 14.1 ppm/C against 20.1, 21.6 and 21.4 at code 4), so the fault was in the
criterion, not in the model.

**Fix.** The search now tilts the model's VREF(T) at each code by the difference between the
measured and the model's chord at code 4, and takes the code with the lowest box TC of the tilted
curve. It uses the same two measurements. The same 16 seeds then gave each seed's best code in
all 16, with the prediction within 0.8 ppm/C of the circuit.
