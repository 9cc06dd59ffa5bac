# Crossings of the corners

The locked corners put every extreme together: ss with 2.7 V and -40 C, ff with 3.6 V and
125 C. We also ran the macro's shortest benches once where the specification's ranges cross the
other way, to see whether a block stops working there. `make crossings` (char/crossings.py) runs
every case below, each as `signoff sim` of op, loop, psrr, noise, trim_ron, tc and wake, then of
startup with the 1 us ramp at 0 and 100 pF and the 1 ms ramp at 0 pF. The five cases run side by
side, two cores each. The first line of each log in build/crossings/ is the exact command.
Every leaf is extracted, and the trim code is 4 except in tc, which chooses its own.

| Case | How it is reached |
|---|---|
| ss, 2.7 V, 125 C | ss_cold with `--at temp=125` |
| ff, 3.6 V, -40 C | ff_hot with `--at temp=-40` |
| ff, 2.7 V, 125 C | ff_hot with `--at vdd=2.7` |
| MOS ss, HBT wcs, rppd and MIM bcs, 2.7 V, -40 C | corner ss_res_bcs of a copy of the configuration |
| MOS ff, HBT bcs, rppd and MIM wcs, 3.6 V, 125 C | corner ff_res_wcs of a copy of the configuration |

The locked limits have no corner with the passives and the transistors at opposite extremes, so
the last two cases run from build/crossings/passives.toml, which the script writes from
signoff/epigap.toml with those two corners in place of the three and without the rows held at tt
alone. The crossings are run outside CI, as the specification places them.

## Results

From `make crossings` on commit 179fc9d (every leaf drawn and extracted, the shifters in place,
the pivot floor of 1e-20), 12 min 20 s on 8 cores. Its two passives cases stopped at once on an
undefined DVDD, because the script's own corners lacked the dvdd parameter that the locked
corners gained with the shifters. They were run again with the parameter added (commit d2ebec4,
the same script restricted to those two cases, 8 min 48 s):

| Figure | ss, 2.7 V, 125 C | ff, 3.6 V, -40 C | ff, 2.7 V, 125 C | ss_res_bcs | ff_res_wcs |
|---|---|---|---|---|---|
| VREF (V) | 1.0328 | 1.0267 | 1.0257 | 1.0380 | 1.0121 |
| supply current (uA) | 29.7 | 21.3 | 36.9 | 21.1 | 30.0 |
| kick enable at the end (V) | 0.027 | 0.005 | 0.008 | 0.007 | 0.016 |
| Q3 loop phase margin, 0 / 10 / 100 pF (deg) | 123.2 / 81.2 / 97.5 | 118.9 / 74.1 / 92.2 | 119.2 / 74.6 / 92.4 | 119.3 / 76.3 / 94.0 | 122.0 / 75.9 / 92.4 |
| DC supply rejection (dB) | 74.9 | 81.6 | 75.7 | 78.1 | 78.3 |
| rejection at 100 kHz (dB), 10 pF (0 pF in the passives cases) | 32.0 | 32.6 | 32.7 | 33.6 | 30.8 |
| noise at 1 kHz (nV/rtHz) | **223.3** | 129.7 | 185.9 | 134.3 | 200.9 |
| fine trim switch Ron, worst (ohm) | 343.6 | 126.2 | 291.3 | 343.6 (125 C) | 217.1 (125 C) |
| tc: codes, box TC (ppm/C) | 3/3, 3.05 | 4/3, 3.53 | 4/3, 3.71 | 3/0, 4.98 | 5/2, 2.40 |
| tc: VREF(125 C) - VREF(100 C) (mV) | +0.34 | +0.06 | +0.05 | +0.28 | +0.33 |
| power-down current (nA) | 0.53 | 0.049 | 2.53 | 0.028 | 3.39 |
| wake time, 0 / 100 pF (us) | 3.67 / 9.67 | 2.26 / 8.22 | 2.52 / 7.10 | 9.61 / 16.72 | 1.85 / 7.17 |
| recovery after a 1 us pulse, 0 / 100 pF (us) | 5.73 / 10.10 | 2.91 / 7.48 | 3.92 / 7.52 | 11.26 / 15.57 | 2.65 / 6.95 |
| startup 1 us, 0 pF: settling (us), collector peak (V) | 6.29, 1.034 | 4.55, 1.027 | 4.81, 1.026 | 12.55, 1.038 | 2.79, 1.012 |
| startup 1 us, 100 pF: settling (us), collector peak (V) | 12.24, 1.034 | 10.04, 1.027 | 9.28, 1.026 | 19.61, 1.038 | 8.21, 1.012 |
| the same two with DVDD at 0 V (us) | 6.29 / 12.25 | 4.55 / 10.05 | 4.82 / 9.29 | 12.55 / 19.62 | 2.79 / 8.22 |
| startup 1 ms, 0 pF: source voltage when VREF first comes within 1 % (V) | 1.410 | 2.164 | 1.324 | 2.393 | 1.286 |

The startup runs exit with 1 because signoff sim judges the row start_supply_1m at the 1 us ramp
too, where the figure is just the corner's supply. At the 1 ms ramp every case holds it, with DVDD
up and at 0 V alike. The tc rows of the first two cases equal those of their locked corners,
because tc sweeps the temperature itself. Every row held except the noise stretch rows: noise_1k
and noise_1k_ss_hot read 223.3 nV/rtHz at ss, 2.7 V, 125 C, and noise_1k_ss_hot, which the copy
of the configuration runs at 125 C in the passives cases, reads 207.9 at ss_res_bcs and 200.9 at
ff_res_wcs, against 200. Both are stretch rows and gate nothing.

The case at ss, 2.7 V and 125 C ran to the end for the first time. Before, its 1 us startup runs
were stopped by signoff's 30-minute limit for one run and its wake runs took 27 minutes each with
the extracted core, against 77 s with the schematic core for the same time points. The time went
into the LU factorisation, whose fill-in the extracted npn13G2 units' self-heating nodes tripled
under ngspice's default pivot floor; the floor of 1e-20 in every configuration cut it
(doc/failures/extracted-npn-fill-in.md). The whole crossings run now takes 12 minutes, where the
earlier one on commit 2b84f3e was stopped by our own two-hour limit.

## The shifters' hardest flip

The level shifters flip hardest with the weakest input drive against the strongest cross-coupled
pair: ss, DVDD 1.08 V and -40 C, with AVDD at 3.6 V. `make crossings` reaches it from ss_cold with
`--at vdd=3.6` and runs the codes bench and the 1 us sequence, every leaf extracted. From the
`make crossings` run above (commit 179fc9d):

| Figure | ss, AVDD 3.6 V, DVDD 1.08 V, -40 C |
|---|---|
| codes: outputs right, codes in the running state | 198 of 198, 32 of 32 |
| sequence: outputs right at the end of each phase | 36 of 36 |
| VREF with DVDD at 0 V against the default codes with DVDD up | 0.001 mV |
| VREF excursion through the DVDD ramp, hold and fall | 0.150 % |
| VREF after DVDD comes up with PWRDN high | 0.0001 mV |
| static current of the shifters from AVDD, from DVDD | 4.83 nA, 0.000007 nA |

Every row held.
