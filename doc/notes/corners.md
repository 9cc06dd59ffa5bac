# Crossings of the corners

The locked corners put every extreme together: ss with 2.7 V and -40 C, ff with 3.6 V and
125 C. We also ran the macro's shortest benches once where the specification's ranges cross the
other way, to see whether a block stops working there. `make crossings` (char/crossings.py) runs
every case below, each as `signoff sim` of op, loop, psrr, noise, trim_ron, tc and wake, then of
startup with the 1 us ramp at 0 and 100 pF and the 1 ms ramp at 0 pF. The five cases run side by
side, two cores each. The first line of each log in build/crossings/ is the exact command.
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
signoff/epigap.toml with those two corners in place of the three and without the rows held at tt
alone. The crossings are run outside CI, as the specification places them.

## Results

From `make crossings` on commit 82ae06a (the circuit with the power-down pin, tied low outside the
wake bench), extracted core, code 4 except in tc, which chooses its own:

| Figure | ss, 2.7 V, 125 C | ff, 3.6 V, -40 C | ff, 2.7 V, 125 C | ss_res_bcs | ff_res_wcs |
|---|---|---|---|---|---|
| VREF (V) | 1.0513 | stalled | 1.0375 | 1.0500 | 1.0304 |
| supply current (uA) | 31.1 | stalled | 38.1 | 22.2 | 31.4 |
| kick enable at the end (V) | 0.026 | stalled | 0.007 | 0.007 | 0.015 |
| Q3 loop phase margin, 0 / 10 / 100 pF (deg) | 125.2 / 80.2 / 96.8 | 120.9 / 73.0 / 91.4 | 121.2 / 73.9 / 92.0 | 121.0 / 75.1 / 93.1 | 124.4 / 75.0 / 91.9 |
| bias loop phase margin, worst (deg) | 87.3 | 87.6 | 87.6 | 87.3 | 87.6 |
| DC supply rejection (dB) | 84.1 | 91.0 | 84.5 | 87.0 | no operating point |
| rejection at 100 kHz, 10 pF (dB) | 32.5 | 33.1 | 33.1 | 34.1 | no operating point |
| noise at 1 kHz (nV/rtHz) | **223.5** | 129.0 | 184.2 | 133.6 | no operating point |
| trim switch Ron, worst (ohm) | 84.9 | 30.6 | 71.8 | 84.9 (125 C) | 53.3 (125 C) |
| tc: code, box TC (ppm/C) | 3, 6.46 | 4, 11.24 | 4, 11.39 | 2, 15.33 | 5, 9.77 |
| tc: VREF(125 C) - VREF(100 C) (mV) | -0.137 | -0.496 | -0.506 | -0.590 | +0.001 |
| power-down current (nA) | no result | 0.086 | 1.49 | 0.002 | 2.08 |
| wake time, 0 / 100 pF (us) | no result | 2.12 / 7.94 | 2.45 / 6.85 | 8.93 / 15.78 | 1.77 / 6.97 |
| recovery after a 1 us pulse, 0 / 100 pF (us) | no result | 2.69 / 7.15 | 3.78 / 7.14 | 10.55 / 14.75 | 2.53 / 6.68 |
| startup 1 us, 0 pF: settling (us), collector peak (V) | 6.14, 1.053 | 4.25, 1.039 | 4.71, 1.038 | 11.90, 1.050 | 2.77, 1.031 |
| startup 1 us, 100 pF: settling (us), collector peak (V) | 11.92, 1.053 | 9.72, 1.039 | 9.01, 1.039 | 18.72, 1.050 | 8.03, 1.031 |
| startup 1 ms, 0 pF: source voltage when VREF first comes within 1 % (V) | 1.427 | 2.153 | 1.339 | 2.383 | 1.304 |

The startup runs exit with 1 because signoff sim judges the row start_supply_1m at the 1 us ramp
too, where the figure is just the corner's supply. At the 1 ms ramp every case holds it. The tc
rows of the first two cases equal those of their locked corners, because tc sweeps the
temperature itself, and trim_ron holds its own temperature of 125 C in the two passives cases.

Four results are not clean. At ss, 2.7 V and 125 C the wake bench did not finish within signoff's
30 minutes for one run, at 0 or at 100 pF, where a run takes about 4 minutes at the locked corners
(the machine was loaded by other runs at the time). Each 1 us startup run there took more than
17 minutes of processor time, where such a run took about 2 minutes on the circuit before the
power-down pin, and both then held their rows. The cause of the slowness was not traced. The op bench at ff, 3.6 V, -40 C stopped at 10.52 us with "Timestep
too small" in Q1, where the circuit before the power-down pin had run (1.0388 V). It is
numerical, because the same deck ran with any other step limit that was tried
(doc/failures/op-crossing-timestep.md). At ff_res_wcs the DC operating point of the psrr and noise
decks failed (gmin and source stepping, then the transient operating point, "Timestep too small"
in QA after 6 minutes), where the circuit before the pin had given 81.1 dB and 199.9 nV/rtHz. The
nodesets of benches/state.inc set neither the pull-up's new node U5 nor the inverter output RUN,
which the tc bench needed (doc/failures/tc-sweep-operating-point.md), but this was not tried
here. These stay on signoff/pending. Every other bench ran at every case and held its rows, and the stretch row noise_1k at ss, 2.7 V and 125 C is still the one miss among
the figures (223.5 nV/rtHz against 200), kept as the project's stretch row noise_1k_ss_hot.
