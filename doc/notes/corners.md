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

From `CROSSING_JOBS=1 make crossings` on commit 2b84f3e (the circuit with the curvature correction
and the fine trim, the same cells, benches and model as the CI run of c29874c), extracted core,
default codes except in tc, which chooses its own:

| Figure | ss, 2.7 V, 125 C | ff, 3.6 V, -40 C | ff, 2.7 V, 125 C | ss_res_bcs | ff_res_wcs |
|---|---|---|---|---|---|
| VREF (V) | 1.0328 | 1.0267 | 1.0257 | 1.0380 | 1.0121 |
| supply current (uA) | 29.7 | 21.3 | 36.9 | 21.1 | 30.0 |
| kick enable at the end (V) | 0.027 | 0.005 | 0.008 | 0.007 | 0.016 |
| Q3 loop phase margin, 0 / 10 / 100 pF (deg) | 123.4 / 81.2 / 97.6 | 119.0 / 74.1 / 92.2 | 119.3 / 74.6 / 92.4 | 119.4 / 76.3 / 94.0 | 122.0 / 75.9 / 92.5 |
| DC supply rejection (dB) | 74.9 | 81.5 | 75.6 | 78.1 | 78.1 |
| rejection at 100 kHz, 10 pF (dB) | 31.5 | 32.1 | 32.1 | 33.1 | 30.3 |
| noise at 1 kHz (nV/rtHz) | **223.2** | 129.6 | 185.8 | 134.1 | 200.8 |
| fine trim switch Ron, worst (ohm) | 339.8 | 122.3 | 287.5 | 339.8 (125 C) | 213.3 (125 C) |
| tc: codes, box TC (ppm/C) | 3/3, 3.04 | 4/3, 3.54 | 4/3, 3.70 | 3/0, 4.98 | 5/2, 2.41 |
| tc: VREF(125 C) - VREF(100 C) (mV) | +0.34 | +0.06 | +0.05 | +0.28 | +0.33 |
| power-down current (nA) | 0.53 | 0.087 | 1.77 | 0.002 | 2.45 |
| wake time, 0 / 100 pF (us) | 3.53 / 9.54 | 2.15 / 8.18 | 2.41 / 7.00 | 9.00 / 16.13 | 1.78 / 7.14 |
| recovery after a 1 us pulse, 0 / 100 pF (us) | 5.49 / 9.86 | 2.72 / 7.35 | 3.68 / 7.25 | 10.61 / 14.93 | 2.54 / 6.83 |
| startup 1 us, 0 pF: settling (us), collector peak (V) | not finished in 30 min | 4.54, 1.027 | 4.68, 1.027 | 11.98, 1.038 | 2.80, 1.013 |
| startup 1 us, 100 pF: settling (us), collector peak (V) | not finished in 30 min | 9.96, 1.027 | 9.15, 1.027 | 19.06, 1.038 | 8.21, 1.013 |
| startup 1 ms, 0 pF: source voltage when VREF first comes within 1 % (V) | not run | 2.153 | 1.325 | 2.383 | 1.286 |

The startup runs exit with 1 because signoff sim judges the row start_supply_1m at the 1 us ramp
too, where the figure is just the corner's supply. At the 1 ms ramp every case holds it. The tc
rows of the first two cases equal those of their locked corners, because tc sweeps the temperature
itself.

With the curvature correction and the fine trim the trimmed box TC is under 5 ppm/C at every
crossing (it was 15.33 ppm/C at ss_res_bcs before), and the hot-end rise stays under 0.5 mV. The
stretch row noise_1k_ss_hot, which the copy of the configuration runs at 125 C in the two passives
cases, reads 207.8 nV/rtHz at ss_res_bcs (2.7 V, 125 C) and 200.8 at ff_res_wcs against 200, and
so does the stretch row noise_1k at ff_res_wcs itself (200.8). Both are stretch rows and gate
nothing.

Two results of the earlier run on commit 82ae06a (the power-down pin, before the correction) are
cleared. The op bench at ff, 3.6 V, -40 C now runs to the end (it had stopped at 10.52 us with
"Timestep too small", doc/failures/op-crossing-timestep.md). The psrr and noise decks at
ff_res_wcs now find the running state, since benches/state.inc also sets the start-up pull-up's
inner nodes U1 to U5 and the power-down inverter's output RUN.

One case is not clean. At ss, 2.7 V and 125 C both 1 us startup runs were stopped by signoff's
30-minute limit for one run, and the 1 ms run of that case was not reached, because the whole
crossings run was stopped by our own two-hour limit. The wake runs there finished, in 27 minutes
each on a loaded machine, and held every row. This is the third look at that slowness. The wake
deck at ss, 2.7 V and 125 C took 77 s with the schematic core, 2.5 minutes with the schematic
core and the npn13G2 self-heating on (as the extraction gives it), and 27 minutes with the
extracted core, each run accepting the same 38,092 time points. So the time goes into Newton
iterations or rejected steps of the extracted core at that corner, not into more steps, and we
have not traced it further. It stays on signoff/pending as crossing_ss_125_slow. The stretch row
noise_1k_ss_hot is there, as at its own corner, 223.2 nV/rtHz against 200.

## The shifters' hardest flip

The level shifters flip hardest with the weakest input drive against the strongest cross-coupled
pair: ss, DVDD 1.08 V and -40 C, with AVDD at 3.6 V. `make crossings` reaches it from ss_cold with
`--at vdd=3.6` and runs the codes bench (every leaf extracted) and the 1 us sequence (the shifters
extracted, in signoff/epigap_shift.toml). From `CROSSING_JOBS=1 python3 char/crossings.py shift`
on commit c8e50be:

| Figure | ss, AVDD 3.6 V, DVDD 1.08 V, -40 C |
|---|---|
| codes: outputs right, codes in the running state | 198 of 198, 32 of 32 |
| sequence: outputs right at the end of each phase | 36 of 36 |
| VREF with DVDD at 0 V against the default codes with DVDD up | 0.001 mV |
| VREF excursion through the DVDD ramp, hold and fall | 0.142 % |
| VREF after DVDD comes up with PWRDN high | 0.0001 mV |
| static current of the shifters from AVDD, from DVDD | 4.86 nA, 0.000007 nA |

Every row held. The other cases of `make crossings` were not run again with the shifters in place.
