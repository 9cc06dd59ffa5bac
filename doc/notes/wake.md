# Power-down and wake-up

PWRDN is a CMOS input in the VDD domain, active high, that may be tied or driven. Tied low, the
macro runs as it did without the pin, and every bench but wake ties it low through 1 kohm. Four
devices and one inverter do the work:

| Device | Cell | Size | In power-down |
|---|---|---|---|
| inverter (RUN = not PWRDN) | epigap_mirror | 0.5/0.4 and 0.5/0.45 um | drives the PG switch |
| PG switch, hv PMOS from VDD to PG | epigap_mirror | 1/0.4 um | holds the mirror gates at VDD, so I0 and the replica's feed stop |
| VREF pull-down, hv NMOS | epigap_mirror | 0.5/2 um | holds VREF at VSS |
| EN clamp, hv NMOS | epigap_startup | 0.5/1 um | holds the kick follower off |
| pull-up series device, hv PMOS at EN | epigap_startup | 0.3/1 um | opens the weak pull-up, so only its own off current reaches the clamp |

The leakage canceller needs nothing, because its cascode takes its gate from VREF. The trim
inputs are static and keep their code.

The series device sits between the pull-up chain and EN, not at VDD, so in power-down the chain's
inner nodes charge to VDD and stay there. When PWRDN falls, the chain's charge goes onto EN at once
and the kick comes on as it does in a ramp, where EN follows VDD through its MIM capacitor. PG is
at VDD and the replica carries no current, which is the state from which the kick starts the
macro after a supply ramp. The sense devices then release the kick once A and SENSE conduct.

The VREF pull-down is long and narrow because in run mode its off current is a DC load on VREF.
The wake bench prints that current (the device's total drain current) at the end of the running
phase, and the project row pulldown_leakage holds it to 1 nA at ff_hot.

## Wake bench

benches/wake.sp runs the sequence in one transient of 190 us. The supply ramps from zero in 1 us
through 10 ohm with PWRDN tied high, and the macro stays in power-down until 50 us. PWRDN then
falls through 1 kohm with a 10 ns edge, VREF settles, and a 1 us PWRDN pulse at 120 us stops the
running macro once more. The post script benches/wake.py reads the transient:

| Figure | How it is taken |
|---|---|
| pd_current | mean supply current over the last 5 us before the wake |
| pd_vref | highest \|VREF\| over the same 5 us |
| pd_vref_peak | highest \|VREF\| from the start of the ramp to the wake, printed only |
| wake_time | from the falling edge at 50 us to the last exit of VREF from the 1 % band around its mean over the last 5 us before the pulse |
| wake_enable | highest EN over the same 5 us |
| wake_collector_peak | highest voltage at A, B and VREF (the collectors of Q1 to Q3) from the wake to the end |
| pulse_recovery | from the end of the pulse to the last exit from the 1 % band around VREF's mean over the last 5 us of the run |

The run fails unless the macro is in its running state (VREF in the vref_corners window, kick
off, supply above 5 uA) before the pulse and at the end, and unless the PWRDN source shows exactly
the three edges that the figures assume. The time step is 20 ns at most (the deck's parameter step),
and every corner of the source waveforms is a breakpoint, so the 10 ns edges still get fine steps.
The first limit was 5 ns, at about 4.5 minutes a run with every leaf extracted. We compared 20 ns
with it on commit 8d4a313: the 5 ns runs are those of its CI run, and the 20 ns runs are `signoff
sim signoff/epigap.toml wake --at cload=0,1e-10 --at step=2e-8` on the same commit, about 1 minute
each.

| Corner | Load | Wake time, 5 / 20 ns | Pulse recovery | Collector peak | Power-down current |
|---|---|---|---|---|---|
| tt | 0 pF | 2.6564 / 2.6565 us | 3.7024 / 3.7030 us | 1.0280 / 1.0279 V | 0.0602 / 0.0604 nA |
| tt | 100 pF | 8.7081 / 8.7082 us | 8.0831 / 8.0835 us | 1.0270 / 1.0270 V | 0.0602 / 0.0603 nA |
| ss_cold | 0 pF | 10.3552 / 10.3562 us | 12.0299 / 12.0318 us | 1.0294 / 1.0295 V | 0.0262 / 0.0259 nA |
| ss_cold | 100 pF | 19.1410 / 19.1426 us | 17.3065 / 17.3069 us | 1.0286 / 1.0286 V | 0.0262 / 0.0259 nA |
| ff_hot | 0 pF | 1.6902 / 1.6901 us | 2.3620 / 2.3624 us | 1.0266 / 1.0266 V | 1.8713 / 1.8714 nA |
| ff_hot | 100 pF | 6.0613 / 6.0615 us | 5.8834 / 5.8843 us | 1.0257 / 1.0257 V | 1.8714 / 1.8715 nA |

The times agree within 2 ns, the peaks within 0.1 mV, and the power-down current, a leakage far
below its limits, within 1.3 %. VREF with PWRDN high, EN after the wake and the pull-down's off
current agree to the digits printed. A 2 ns limit has not been tried.

## Results

From `signoff sim signoff/epigap.toml wake --corner tt,ss_cold,ff_hot -j 4` on commit 1fd865c,
extracted core, code 4:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| supply current with PWRDN high (nA) | 50 at tt, 1000 | 0.098 | 0.002 | 2.08 |
| VREF with PWRDN high (mV) | 10 | 0.0009 | 0.00001 | 0.012 |
| VREF peak during the ramp with PWRDN high, 0 / 100 pF (mV) | | 30.6 / 3.4 | 27.4 / 2.4 | 33.2 / 4.4 |
| wake time, 0 / 100 pF (us) | 30 | 2.53 / 8.39 | 9.80 / 18.18 | 1.65 / 5.87 |
| pulse recovery, 0 / 100 pF (us) | 30 | 3.54 / 7.79 | 11.41 / 16.54 | 2.36 / 5.66 |
| collector peak from the wake on (V) | 1.5 | 1.043 | 1.046 | 1.039 |
| EN before the pulse (V) | 0.5 | 0.011 | 0.008 | 0.014 |
| pull-down off current while running (pA) | 1000 at ff_hot | 0.004 | 0.00002 | 6.8 |

The power-down current is the same at 0 and 100 pF. It falls for about 25 us after the ramp as
the junctions settle, so the figure is taken at 45 to 50 us. During the first part of the ramp,
before PWRDN is high enough to turn the pull-down on, VREF rises by about 30 mV with no load, and
the macro does not start. The wake at ss_cold is the slowest case, because the kick there has
about 1 V of gate drive before the replica conducts.

The planted fault en_clamp_open leaves the clamp's drain on a net of its own. EN then follows the
ramp through its capacitor and the kick feeds QA all through power-down. On a patched copy,
`signoff sim signoff/epigap.toml wake --corner tt --at cload=0` gave 302 nA against the 50 nA row,
and the wake itself was unchanged.
