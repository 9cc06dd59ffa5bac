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
ramp runs with 50 ns (the deck's parameter slowstep), because 2 ns there takes about 40 minutes a
run on the extracted core, beyond signoff's 30-minute limit for one run, and the 1 ms cases would
then hold CI for far longer than its budget. We compared the two limits on the 1 ms ramp at every
corner with 0 and 100 pF, on the circuit with the power-down pin (commit c1e3f27). The 20 ns runs
are `signoff sim signoff/epigap.toml startup --corner tt,ss_cold,ff_hot --at ramp=1e-3 --at
cload=0,1e-10`. The 2 ns runs are the same command with `--at slowstep=2e-9`, whose decks signoff
stopped at its 30-minute limit. They were then run by hand with ngspice in the same run folders,
with the project's .spiceinit (one thread and the kit's OSDI models), and the startup post script
was run on their output.

| Corner | Load | Step | Settling | Collector peak | Highest npn13G2 VCE | start_supply | Final VREF |
|---|---|---|---|---|---|---|---|
| tt | 0 pF | 2 ns | 0 | 1.0432 V | 1.043226 V | 1.8863 V | 1.04305 V |
| tt | 0 pF | 20 ns | 0 | 1.0432 V | 1.043226 V | 1.8863 V | 1.04305 V |
| tt | 100 pF | 2 ns | 0 | 1.0432 V | 1.043217 V | 1.9066 V | 1.04305 V |
| tt | 100 pF | 20 ns | 0 | 1.0432 V | 1.043217 V | 1.9066 V | 1.04305 V |
| ss_cold | 0 pF | 2 ns | 0 | 1.0459 V | 1.045925 V | 2.3851 V | 1.04593 V |
| ss_cold | 0 pF | 20 ns | 0 | 1.0459 V | 1.045925 V | 2.3851 V | 1.04593 V |
| ss_cold | 100 pF | 2 ns | 0 | 1.0459 V | 1.045925 V | 2.4076 V | 1.04593 V |
| ss_cold | 100 pF | 20 ns | 0 | 1.0459 V | 1.045925 V | 2.4076 V | 1.04593 V |
| ff_hot | 0 pF | 2 ns | 0 | 1.0376 V | 1.037583 V | 1.3396 V | 1.03749 V |
| ff_hot | 0 pF | 20 ns | 0 | 1.0376 V | 1.037583 V | 1.3396 V | 1.03749 V |
| ff_hot | 100 pF | 2 ns | 0 | 1.0376 V | 1.037583 V | 1.3417 V | 1.03749 V |
| ff_hot | 100 pF | 20 ns | 0 | 1.0376 V | 1.037583 V | 1.3417 V | 1.03749 V |

Every printed figure agrees to the digits printed. On the 1 ms ramp VREF is already inside the
1 % band when the source reaches 2.7 V, so the settling time is zero at every corner. An earlier
comparison of the 1 us ramp at 2 and 20 ns, at ss_cold with 0 pF on the first design, gave
8.8453 and 8.8487 us, and that ramp keeps its 2 ns limit.

Once every leaf was drawn and extracted, a 1 ms run at 20 ns took about 7 minutes, and the 1 ms
runs alone were a quarter of CI's simulation time. We compared 50 ns with 20 ns on the circuit of
commit 8d4a313 (all leaves extracted): the 20 ns runs are those of its CI run, and the 50 ns runs
are `signoff sim signoff/epigap.toml startup --at ramp=1e-3 --at cload=0,1e-10 --at
slowstep=5e-8` on the same commit, about 2.5 minutes each.

| Corner | Load | start_supply, 20 / 50 ns | Collector peak | Highest npn13G2 VCE | Final VREF |
|---|---|---|---|---|---|
| tt | 0 pF | 1.8998 / 1.8998 V | 1.0276 / 1.0276 V | 1.027589 / 1.027589 V | 1.02699 / 1.02699 V |
| tt | 100 pF | 1.9208 / 1.9208 V | 1.0276 / 1.0276 V | 1.027566 / 1.027566 V | 1.02699 / 1.02699 V |
| ss_cold | 0 pF | 2.3942 / 2.3942 V | 1.0286 / 1.0286 V | 1.028592 / 1.028592 V | 1.02859 / 1.02859 V |
| ss_cold | 100 pF | 2.4176 / 2.4177 V | 1.0286 / 1.0286 V | 1.028592 / 1.028592 V | 1.02859 / 1.02859 V |
| ff_hot | 0 pF | 1.3237 / 1.3237 V | 1.0267 / 1.0267 V | 1.026696 / 1.026696 V | 1.02556 / 1.02556 V |
| ff_hot | 100 pF | 1.3259 / 1.3259 V | 1.0267 / 1.0267 V | 1.026696 / 1.026696 V | 1.02556 / 1.02556 V |

The settling time is zero in every run. The only difference is 0.1 mV of start_supply at ss_cold
with 100 pF, so the 1 ms ramp now runs at 50 ns.

## The 1 us ramp at 10 ns

With the start-up runs doubled by the rows with DVDD at 0 V, the 1 us ramps at 2 ns were more
than half of CI's simulation time, so they now run at 10 ns (the deck's parameter faststep). We
compared the two on commit fd25c67 with the shifters as schematics (the other leaves extracted,
with the npn13G2 self-heating off, as that commit had it). The 2 ns runs are those of a whole
`signoff run signoff/epigap.toml` of that circuit, and the 10 ns runs are `signoff sim
signoff/epigap.toml startup --corner tt,ss_cold,ff_hot --at ramp=1e-6 --at cload=0,1e-10 --at
dvdd=0 --at faststep=1e-8`, with DVDD at 0 V, where the shifters also move during the ramp.

| Corner | Load | Settling, 2 / 10 ns | Collector peak | Final VREF | Run time, 2 / 10 ns |
|---|---|---|---|---|---|
| tt | 0 pF | 4.9304 / 4.9314 us | 1.0271 / 1.0271 V | 1.02705 / 1.02705 V | 328 / 73 s |
| tt | 100 pF | 10.9196 / 10.9205 us | 1.0271 / 1.0271 V | 1.02705 / 1.02705 V | 326 / 69 s |
| ss_cold | 0 pF | 13.1326 / 13.1329 us | 1.0286 / 1.0286 V | 1.02864 / 1.02864 V | 602 / 131 s |
| ss_cold | 100 pF | 21.8592 / 21.8586 us | 1.0286 / 1.0286 V | 1.02864 / 1.02864 V | 583 / 132 s |
| ff_hot | 0 pF | 2.8830 / 2.8843 us | 1.0257 / 1.0257 V | 1.02563 / 1.02563 V | 437 / 89 s |
| ff_hot | 100 pF | 7.2850 / 7.2854 us | 1.0257 / 1.0257 V | 1.02563 / 1.02563 V | 424 / 95 s |

The settling times agree within 1.3 ns and the other figures to the digits printed. The run times
are from the run folders' file times on a machine running other benches alongside. The same
comparison with DVDD at the corner's level was started and stopped before it finished, so it is
not recorded.
