# Extracted npn13G2 units made every transient several times slower

**Seen.** At the crossing ss, 2.7 V, 125 C the wake and 1 us start-up runs with the extracted
leaves took up to 27 minutes on a loaded machine, against 77 s with the schematics, for the same
number of time points (crossing_ss_125_slow, on signoff/pending until the crossings ran again).

**Cause.** The solver's work per iteration, not the number of iterations. The wake deck at that
crossing (cload 0, one thread each, idle machine, `rusage all` after the transient, scratch runs
of f8aa6c1's leaves):

| Netlist | time | transient iterations | time points (rejected) | LU fill-in | factor time |
|---|---|---|---|---|---|
| schematics (selft=0 on every npn13G2) | 31 s | 20,687 | 9,727 (63) | 3,081 | 4.4 s |
| schematics with selft=0 taken out | 68 s | 21,002 | 9,727 (63) | 20,202 | 25.4 s |
| extracted, with selft=0 added to each npn13G2 | 75 s | 20,634 | 9,733 (68) | 14,405 | 31.0 s |
| extracted as signoff writes it | 208 s | 20,958 | 9,733 (68) | 42,919 | 137.3 s |

The two netlists' npn13G2 instances differ in one parameter: the schematics give selft=0, and
the extracted netlist gives only nx=1, so the kit's default selft=1 switches on each unit's
thermal node (rth about 11 K/mW, cth 0.43 pF). Each thermal node couples to every internal node
of its unit, and the sparse solver's ordering, made at the zero-supply start, fills in three
times as many entries; the factorisation, two thirds of the run, grows with them. The extracted
wiring adds the rest. The iterations and time points are the same within 2 %, so nothing
converges worse: each iteration costs more.

**Tried.**
- KLU (`.option klu`, which this ngspice has) cut that run to 36 s (fill-in 6,927) with VREF
  within 12 uV, but on the sequence deck's power-up with DVDD at 0 V the first 40 us had not
  finished after 5 minutes (43 s with the default solver), and a 1 us start-up run at ss_cold had
  not finished after 4 minutes (3 minutes with the default solver).
- A relative pivot threshold of 1e-6 (`pivrel`, default 1e-3) halved the fill-in of the wake run
  (20,553) and its time (94 s), but left the 1 us start-up run at ss_cold as it was (21,749).
- selft=0 on the extracted units (the schematics' choice, doc/failures/self-heating-stall.md) can
  only come from an extraction of the project's own, which was withdrawn because the planted
  layout faults no longer built (doc/failures/sequence-self-heating-stall.md).

**Fix.** An absolute pivot floor of 1e-20 (`pivtol`, default 1e-13) in every configuration's
[spice] options. At the zero-supply start many of the units' entries lie under the default floor,
so the solver pivoted off the diagonal and filled the matrix in. With the lower floor:

| Run | fill-in | factor time | run time | largest difference |
|---|---|---|---|---|
| wake at ss, 2.7 V, 125 C, extracted | 42,919 to 13,594 | 137 to 17 s | 208 to 56 s | 21 nV on VREF |
| 1 us start-up at ss_cold, 100 pF, DVDD at 0 V | 21,749 to 5,677 | 103 to 12 s | 177 to 54 s | 25 nV |
| sequence at tt, 1 us ramps, every leaf extracted | 9,096 | 22 s | 87 s (186 s under CI load before) | none in the printed figures |

The iterations and time points did not change. The extracted netlists keep the kit's
self-heating, the more physical of the two.
With it, `make crossings` ran every case to the end in 12 minutes (doc/notes/corners.md), where
the case at ss, 2.7 V, 125 C had not finished before.
The codes bench, a DC sweep of 33 operating points, crawled under the lower floor: at tt it had
run for over 8 minutes in the CI run of 7ec4da6 (about a minute before) when that run was
stopped. benches/codes.sp therefore sets ngspice's default floor back, and ran in 76 s or less
at every corner in the CI run of 5d9c784.
