# Start-up bench

The supply ramps from 0 V to its corner value in 1 us or 1 ms through 10 ohm, with 0 or 100 pF on
VREF. The clock starts when the source's own ramp reaches 2.7 V. At ss_cold the source stops at
exactly 2.7 V, so the clock starts at the end of the ramp, while the pin behind 10 ohm never quite
gets there. The settling time is the last exit of VREF from the 1 % band around its final value,
and the final value is the mean of the last 5 us of the run, 100 us after the end of the ramp.
The run fails unless that final VREF is inside the vref_corners window with the kick off and the
supply current above 5 uA. The collector peak is the highest collector voltage of Q1, Q2 and Q3
over the whole run, taken on the simulator's own time steps, and the bench also prints the highest
VCE of every npn13G2 cluster of the macro.

The bench also prints start_supply, the source voltage v(sup) at the moment VREF first comes
within the same 1 % band around the same final value. On the 1 ms ramp it tells how far the supply
must rise before the macro works, and it must be 2.5 V or less at every corner. On the 1 us ramp
VREF enters the band only after the ramp has ended, so start_supply is simply the corner's supply
there. A run in which VREF never enters the band, or starts inside it, fails. The figures below
are from `signoff sim signoff/epigap.toml startup --corner tt,ss_cold,ff_hot --at ramp=1e-3
--at cload=0`.

| Corner | start_supply | Final VREF |
|---|---|---|
| tt | 1.886 V | 1.0431 V |
| ss_cold | 2.385 V | 1.0459 V |
| ff_hot | 1.340 V | 1.0375 V |

Over 10 mismatch samples of the 1 us ramp at ss_cold with 0 pF (`--samples 10`), every sample
started. The settling time was 12.04 to 12.71 us and the final VREF 1.0459 to 1.0511 V.

## Time step

The 1 us ramp runs with a 2 ns maximum step from start to end (about 2 minutes a run). The 1 ms
ramp runs with 20 ns, because 2 ns there took 19.6 minutes for one run, and the 1 ms cases would
then hold CI for about an hour. We compared the two step limits at ss_cold with 0 pF, the case
with the highest collector peak, on one design (the mirror units were 9.1/4 um then). Both runs
were the startup bench's deck, run by hand with ngspice outside signoff, with only the step limit
changed.

| Ramp | Step limit | Settling time | Collector peak | Final VREF |
|---|---|---|---|---|
| 1 us | 2 ns | 8.8453 us | 1.0560 V | 1.04591 V |
| 1 us | 20 ns | 8.8487 us | 1.0560 V | 1.04591 V |
| 1 ms | 2 ns | 0 | 1.0556 V | 1.04591 V |
| 1 ms | 20 ns | 0 | 1.0556 V | 1.04591 V |

On the 1 ms ramp VREF is already inside the 1 % band when the source reaches 2.7 V, so the
settling time is zero at every corner. The deviation from a 2 ns limit on the 1 ms ramp stays in
signoff/pending (startup_step) until CI time allows it or the comparison is repeated at every
corner.
