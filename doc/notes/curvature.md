# Curvature correction and fine trim

Before the correction, the trimmed VREF(T) was a bow of 0.14 to 0.17 uV/K^2 (the model's fitted
curvature at tt, ss_cold and ff_hot in the tc runs of the 32-draw record), from VBE3's -(eta - x) VT ln(T/T0) term, plus what the coarse
grid left of the slope. One coarse code moves the slope by about 33 uV/K, so the box TC after trim
was 9.7 ppm/C at tt and 11.2 at ff_hot, and up to 16.6 over mismatch draws. Both parts had to
shrink together.

## Correction

Two rhigh units (epigap_hunit, 4 by 5.35 um, about 1.9 kohm each at 27 C) sit at the VSS end of R3,
below its 12 rppd units, so rhigh is 5 % of R3 at 27 C. rhigh falls by 2300 ppm/K while rppd rises
by 157 ppm/K (the kit's models, simulated here: tc2 +2.1 and +0.4 ppm/K^2), so R2/R3 rises with
temperature and the PTAT term R2 IC2 gains a T^2 term that lifts both ends of the bow. RB in the
replica gets the same split, six rppd units above one rhigh unit, so that I0 keeps tracking IC2 and
Q3 keeps its share of I0. Both resistors are 5 % larger than before, so IC2 and I0 are 5 % lower.

The share was sized with the model at the three corners. We scaled R3 and the replica's I0 by an
rhigh share with the kit's R(T) in place, stepped R2 in quarter units, and looked at the lowest box
TC and at VREF(125 C) - VREF(100 C) at that setting. This was a one-off calculation on the block data
of the tc runs of the earlier circuit, not committed:

| rhigh share of R3 | tt, box TC / hot-end rise | ss_cold | ff_hot |
|---|---|---|---|
| 4.3 % (1.6 kohm units) | 4.5 ppm/C / 0.14 mV | 3.8 / 0.40 | 4.4 / 0.16 |
| 5 % (1.9 kohm units) | 2.8 ppm/C / 0.33 mV | 2.9 / 0.36 | 3.4 / 0.13 |

A share sized on the cold side alone (about 10 %) would have pushed the hot end up by almost 1 mV
and broken hot_end_rise. At 5 % the neighbouring quarter step of the best one gives up to 0.57 mV
at ss_cold, so the trim must pick the best setting, which it does from the model (below). The
rhigh units are as large as an rppd unit, so their 5 % sheet mismatch and their 1/f noise (ten
times rppd's coefficient) stay small: the model puts 0.11 mV of VREF's sigma on them, against 2.25 mV on Q1.

The rhigh pair makes R3 5 % larger, which lowers the slope of the PTAT term by about 67 uV/K,
while its temperature coefficient raises it by about 48 uV/K. The net, about -19 uV/K, is close to
what the half unit of the default fine code (below) adds, so with the fixed part of R2 kept at 35
units the default codes are again the zero-TC point at tt: the slope there went from -4.0 uV/K
(39 units, before) to -3.0 uV/K (39.5 units).

## Fine trim

Two more static pins, FINE1 and FINE0, switch a half-unit and a quarter-unit segment of R2, made of
two and four rppd units in parallel. They sit between R2's fixed part and the coarse segments:

    VREF - 35 units - F1 - half unit - F0 - quarter unit - S2 - 4 units - S1 - 2 units - S0 - 1 unit - B

As with the coarse bits, a segment is in circuit when its bit is 1. The default fine code is 2
(FINE1 high, FINE0 low), so the fine range runs from half a step below the default to a quarter
step above. With FINE tied to 10, the coarse ladder on TRIM2 to TRIM0 works as before. A fine
step moves the slope by less than a quarter of a coarse step, because the closed switch and its
wiring sit across the segment, so fine code 3 falls short of the next coarse code.

The fine switches are 9 / 0.45 um, a quarter of the coarse width, because a closed switch couples
supply ripple into R2 through its gate (doc/failures/fine-switch-supply-coupling.md). A closed fine
switch is about 340 ohm at ss, 2.7 V and 125 C (row fine_switch_ron, 375 ohm at most), and the
model carries its Ron(T) from the switch block.

## Trim search

The tc bench and `make trim` take VREF at 27 and 100 C at the default codes. The model picks the
coarse and the fine code together from all 32 settings (doc/notes/model.md). The tc bench sweeps
every coarse code at fine code 2 and every fine code at the coarse code that the search picked,
and prints the best of those beside the search's pick (best_code, best_fine, best_box_tc).

## Results

On the extracted core, with the codes that the search picked, in the CI run of c29874c:

| Corner | Codes, coarse / fine | Box TC | Model's predicted box TC | VREF(125 C) - VREF(100 C) | Box TC before the correction |
|---|---|---|---|---|---|
| tt | 4 / 2 | 4.15 ppm/C | 4.60 ppm/C | +0.33 mV | 9.75 ppm/C |
| ss_cold | 3 / 3 | 3.04 ppm/C | 3.02 ppm/C | +0.34 mV | 6.46 ppm/C |
| ff_hot | 4 / 3 | 3.54 ppm/C | 3.43 ppm/C | +0.06 mV | 11.24 ppm/C |

The search's codes were the best of the swept ones at every corner. The model's fitted bow is now
35, 4 and 64 nV/K^2 at tt, ss_cold and ff_hot, against 140 to 170 before.

## Trim over 16 mismatch draws

`signoff sim signoff/epigap.toml tc --corner tt --samples 16 -j 3` was run once outside CI on
commit 2b84f3e (the circuit of the CI run above; the commits after it touch no cell, bench or
model file). Each draw takes VREF at 27 and 100 C at the default codes and its codes from the
model of tt. `make draws` runs the same with all cores, into build/sim/draws.

| Draw | Codes | Box TC (ppm/C) | Best swept | VREF(125 C) - VREF(100 C) (mV) |
|---|---|---|---|---|
| 1 | 4 / 3 | 3.71 | same | 0.16 |
| 2 | 4 / 1 | 2.50 | same | 0.20 |
| 3 | 4 / 1 | 4.01 | same | 0.16 |
| 4 | 4 / 2 | 3.67 | same | 0.34 |
| 5 | 5 / 1 | 2.25 | same | 0.34 |
| 6 | 5 / 1 | 2.29 | same | 0.37 |
| 7 | 5 / 0 | 2.92 | same | 0.32 |
| 8 | 4 / 0 | 4.30 | same | 0.36 |
| 9 | 4 / 1 | 3.75 | same | 0.21 |
| 10 | 4 / 0 | 3.37 | same | 0.27 |
| 11 | 4 / 0 | 2.74 | same | 0.29 |
| 12 | 4 / 2 | 3.23 | same | 0.28 |
| 13 | 5 / 3 | 2.32 | same | 0.35 |
| 14 | 4 / 3 | 2.33 | same | 0.26 |
| 15 | 4 / 3 | 3.58 | same | 0.28 |
| 16 | 4 / 2 | 3.15 | same | 0.32 |

The trimmed box TC ranges from 2.25 to 4.30 ppm/C over the 16 draws (6.2 to 16.6 ppm/C over 32
draws before the correction, doc/notes/trim.md), and the hot-end rise from 0.16 to 0.37 mV. The
search's codes were the best swept codes in all 16 draws. Only every coarse code at fine code 2 and
every fine code at the chosen coarse code are swept, so a better setting off those two lines would
not be seen. No draw needed the tc bench's fallback starts. The model's predicted box TC was within
1.1 ppm/C of the circuit's in every draw.
