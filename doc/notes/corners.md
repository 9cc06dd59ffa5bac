# Crossings of the corners

The locked corners put every extreme together: ss with 2.7 V and -40 C, ff with 3.6 V and
125 C. We also ran the macro's shortest benches once where the specification's ranges cross the
other way, to see whether a block stops working there. `python3 char/crossings.py` ran every case
below, each as `signoff sim` of op, loop, psrr, noise, trim_ron and tc, then of startup with the
1 us ramp at 0 and 100 pF. The first line of each log in build/crossings/ is the exact command.
The core is the extracted one, the other cells are schematics, and the trim code is 4 except in
tc, which chooses its own.

| Case | How it is reached |
|---|---|
| ss, 2.7 V, 125 C | ss_cold with `--at temp=125` |
| ff, 3.6 V, -40 C | ff_hot with `--at temp=-40` |
| ff, 2.7 V, 125 C | ff_hot with `--at vdd=2.7` |
| MOS ss, HBT wcs, rppd and MIM bcs, 2.7 V, -40 C | corner ss_res_bcs of a copy of the configuration |
| MOS ff, HBT bcs, rppd and MIM wcs, 3.6 V, 125 C | corner ff_res_wcs of a copy of the configuration |

The locked limits have no corner with the passives and the transistors at opposite extremes, so
the last two cases run from build/crossings/passives.toml, which the script writes from
signoff/epigap.toml with those two corners in place of the three. They stay on signoff/pending
until such corners are added.

## Results

| Figure | ss, 2.7 V, 125 C | ff, 3.6 V, -40 C | ff, 2.7 V, 125 C | ss_res_bcs | ff_res_wcs |
|---|---|---|---|---|---|
| VREF (V) | 1.0513 | 1.0388 | 1.0375 | 1.0500 | 1.0304 |
| supply current (uA) | 31.1 | 22.4 | 38.1 | 22.2 | 31.4 |
| kick enable at the end (V) | 0.026 | 0.005 | 0.007 | 0.007 | 0.015 |
| highest npn13G2 VCE, hold (V) | 1.051 | 1.039 | 1.038 | 1.050 | 1.030 |
| Q3 loop phase margin, 0 / 10 / 100 pF (deg) | 125.2 / 80.2 / 96.8 | 120.9 / 73.0 / 91.4 | 121.2 / 73.9 / 92.0 | 121.0 / 75.1 / 93.1 | 124.4 / 75.0 / 91.9 |
| bias loop phase margin, worst (deg) | 87.3 | 87.6 | 87.6 | 87.3 | 87.6 |
| DC supply rejection (dB) | 84.1 | 91.0 | 84.5 | 87.0 | 81.1 |
| rejection at 100 kHz, 10 pF (dB) | 32.5 | 33.1 | 33.1 | 34.1 | 31.3 |
| noise at 1 kHz (nV/rtHz) | **223.5** | 129.1 | 184.2 | 133.6 | 199.9 |
| trim switch Ron, worst (ohm) | 84.9 | 30.6 | 71.8 | 84.9 (125 C) | 53.3 (125 C) |
| tc: code, box TC (ppm/C) | 3, 6.46 | 4, 11.16 | 4, 11.31 | 3, 16.92 | 5, 9.77 |
| tc: VREF(125 C) - VREF(100 C) (mV) | -0.136 | -0.487 | -0.496 | +0.235 | +0.013 |
| startup 1 us, 0 pF: settling (us), collector peak (V) | 6.09, 1.053 | 4.23, 1.039 | 4.67, 1.038 | 11.85, 1.050 | 2.75, 1.032 |
| startup 1 us, 100 pF: settling (us), collector peak (V) | 11.87, 1.053 | 9.70, 1.039 | 8.96, 1.039 | 18.67, 1.050 | 8.01, 1.031 |
| startup 1 ms, 0 pF: source voltage when VREF first comes within 1 % (V) | 1.427 | 2.153 | 1.339 | 2.383 | 1.304 |

The start-up rows are from a second pass, `python3 char/crossings.py startup` and
`python3 char/crossings.py slow`, run after the pull-up capacitors of
doc/failures/mismatch-powerup-stall.md went in. Against the first pass only the 1 us ramp at ss,
2.7 V and 125 C moved (from 6.85 and 12.63 us). Those runs exit with 1 because signoff sim judges
the row start_supply_1m at the 1 us ramp too, where the figure is just the corner's supply; at
the 1 ms ramp every case holds it. The other benches were not run again. The capacitors carry no DC
current, and in the hand runs of that note they moved VREF by 4 uV at most.

The tc rows of the first two cases equal those of their locked corners, because tc sweeps the
temperature itself. The trim_ron bench holds its own temperature of 125 C in the two passives
cases.

Every block works at every crossing, and every binding row holds. The one miss is the stretch
row noise_1k at ss, 2.7 V and 125 C: 223.5 nV/rtHz against 200. The rppd resistors give 39 % of
the noise power there against 51 % at tt. The rest was not split further by device. We keep that case as the project's stretch row noise_1k_ss_hot (ss_cold at
125 C), which prints it in every run and gates nothing, as the specification's stretch rows do.
