# epigap

epigap is an op-amp-free bandgap voltage reference macro for IHP SG13G2. It gives VREF near
1.04 V from a 2.7 to 3.6 V supply, for loads of 0 to 100 pF and no DC load. The core is the
three-transistor bipolar cell (Q1, Q2, Q3 in npn13G2 with rppd resistors), so no amplifier offset
enters VREF. A cascoded hv PMOS source, self-biased from a PTAT replica of the core, feeds VREF.
A start-up cell kicks the replica out of its zero-current state, and a 3-bit trim on R2 sets the
temperature coefficient.

The core is the circuit of the lecture notes "Voltage reference sources: basic ideas", third
figure (voltage reference source with bipolar transistors).

    VREF = VBE3 + R2 IC2,    R3 IC2 = VBE1 - VBE2 = VT ln(IC1 A2 / IC2 A1),    A2/A1 = 10

## Block diagram

```
     VDD ──┬───────────────────────────────┬─────────────────┬─────────────┐
           │                               │                 │             │
   ┌───────┴───────── epigap_bias ───────┐ │          epigap_startup   epigap_trim
   │ epigap_mirror  hv PMOS 1:1 and 13:1 │ │          kick into NA     TRIM2..0,
   │                cascoded output ─ I0 ┼─┼─┐        until A and      three hv NMOS
   │                PD ── PG (tied)      │ │ │        SENSE conduct    switches on R2
   │ epigap_replica QA (8), QB (80), RB, │ │ │             │              │ S0 S1 S2
   │                hv NMOS cascodes     │ │ │             │              │
   └─────────────────────────────────────┘ │ ▼             ▼              ▼
  VREF ◄───────────────────────────────────┴─ epigap_core: Q1 (8), Q2 (80), Q3 (8), R1, R2, R3, Cc
   │ 0 to 100 pF                                 B ── Q3B (tied)
```

| Cell | Contents | Ports |
|---|---|---|
| epigap | top level | VDD VSS VREF TRIM0 TRIM1 TRIM2 |
| epigap_bias | mirror and replica, PD tied to PG | VDD VSS VREF KICK SENSE |
| epigap_core | Q1, Q2, Q3, R1, R2 with trim taps, R3, Cc | VREF VSS A B Q3B S0 S1 S2 |
| epigap_replica | QA, QB, RB, collector cascodes, cascode-bias sink | VSS NA NB PC SENSE |
| epigap_mirror | PMOS diode, 1:1 copy, 13:1 cascoded output, wide-swing bias, PG hold capacitor | VDD NA PD PG PC VREF |
| epigap_startup | weak pull-up, two series sense devices, kick follower | VDD VSS KICK A SENSE |
| epigap_trim | three inverters, three switches | VDD VSS TRIM0 TRIM1 TRIM2 S0 S1 S2 B |
| epigap_npn8, epigap_runit | matched units: eight npn13G2, one rppd of 1 um by 23 um | |

TRIM2..0 are static inputs in the VDD domain, tied or driven. Code 4 (100) is the untrimmed
default and the zero-TC code at tt. Each code step moves the TC by about 33 ppm/C.

## Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet), from
one `signoff run signoff/epigap.toml` (through `.ci/run` in a fresh clone) at tt (3.3 V, 27 C),
ss_cold (ss, 2.7 V, -40 C) and ff_hot (ff, 3.6 V, 125 C), code 4 unless the trim chose another.
The rows that the specification judges on the extracted core are met on the schematic only.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| VREF, typical | 0.98 to 1.2 V | 1.0431 V | tt | met |
| VREF, every corner | 0.95 to 1.25 V | 1.0390 to 1.0460 V | ff_hot, ss_cold | met |
| Supply current | 40 uA at most | 25.9 uA | tt | met |
| Box TC after trim, -40 to 125 C | 50 ppm/C at most | 16.0 ppm/C (code 4) | tt | met on the schematic, extracted core pending |
| VREF sigma/mean, 30 samples | 0.005 at most | 0.0029 | tt | met |
| DC supply rejection | 45 dB at least | 83.5 dB | ff_hot | met on the schematic, extracted core pending |
| Rejection at 100 kHz, 10 pF (stretch) | 30 dB at least | 32.4 dB | ss_cold | met on the schematic, extracted core pending |
| Q3 loop phase margin, 0 to 100 pF | 45 deg at least | 73.2 deg | ff_hot, 10 pF | met |
| Bias loop phase margin, 0 to 100 pF | 45 deg at least | 87.3 deg | ss_cold, 0 pF | met |
| Start-up settling, 1 us and 1 ms ramps | 50 us at most | 20.2 us | ss_cold, 100 pF, 1 us | met |
| Collector peak of Q1 to Q3 | 1.5 V at most | 1.046 V | ss_cold, 0 pF, 1 us | met |
| Model against extracted core | 1 mV at most | | | model not built yet |
| Output noise at 1 kHz (stretch) | 200 nV/rtHz at most | 183.1 nV/rtHz | ff_hot | met on the schematic, extracted core pending |
| Highest npn13G2 VCE, hold and ramps (own row) | 1.5 V at most | 1.046 V | ss_cold | met |
| Kick off and VREF in window at the op, psrr, loop and noise operating points (own rows) | 0.5 V, 0.95 to 1.25 V | 0.014 V, 1.039 to 1.046 V | ff_hot, ss_cold | met |
| Trim switch Ron at ss, 2.7 V, 125 C (own row) | 100 ohm at most | 84.9 ohm | ss_cold at 125 C | met |

The trim search chose code 4 at tt and ff_hot (16.0 and 8.0 ppm/C) and code 3 at ss_cold
(8.8 ppm/C, against 40.3 at code 4). Everything not yet met or not yet built is in
[signoff/pending](signoff/pending), which CI prints.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the sign-off
command `signoff`. signoff judges every row. Only its last line SIGNOFF PASS means signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim          # transistor benches at one corner (CORNER=tt by default)
make test         # pytest, then signoff run on each configuration, then signoff/pending
```

`make sim CORNER=ss TEMP=-40 VDD=2.7` runs one corner with its conditions. `make corners` runs
every corner, `make mc SEEDS=30` the fixed-seed mismatch set, and `make startup RAMP=1m` the
ramp from zero together with the 1 us ramp. `make gmid` regenerates the gm/ID table in char/.
`make layout`, `make model`, `make trim` and `make datasheet` are not built yet and say so.
On first use, make puts the Python packages of requirements.txt (numpy, scipy, pytest) into a virtual
environment in build/venv. CI (`.ci/run`) installs make and Python's venv where they are missing,
checks that ngspice, signoff and the kit are there, and runs `make test`.

## Benches

| Bench | What it does | Runs | Longest run |
|---|---|---|---|
| op | power-up from 0 V in 10 us, VREF and supply current averaged over 180 to 200 us | 3 | 6 s |
| tc | trim search from 27 and 100 C, then -40 to 125 C in 5 C steps for every code | 3 | 39 s |
| spread | VREF at 27 C after power-up, one sample a run | 30 | 5 s |
| psrr | DC sweep of the supply and AC transfer to VREF | 6 | 3 s |
| loop | Tian probes in the Q3 loop (B to Q3B) and the bias loop (PD to PG) | 12 | 6 s |
| startup | supply ramp from zero in 1 us or 1 ms through 10 ohm | 12 | 129 s |
| noise | .noise at 1 kHz, with the rppd share listed | 3 | 2 s |
| trim_ron | on-resistance and leakage of the trim switches | 1 | under 1 s |

Times are from the run above on 8 cores, read from the run folders' file times. That run was
`.ci/run` in a fresh clone: 4 min 58 s in all, of which the spec check took 284 s.
The small-signal benches and tc refuse a solution that is not the running state (VREF outside
0.95 to 1.25 V, kick still on, or supply current under 5 uA), because the replica also has a
zero-current solution.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a cell, and epigap.spice with the two parents |
| benches/ | ngspice decks, their post scripts and the tc command |
| epigap/ | measurement code (box TC, settling, phase margin, rejection) and the ngspice runner |
| char/ | gm/ID sweep of the hv devices and the mirror-matching run, with their generated tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and one note for each design failure |
| tests/ | pytest tests of the measurement code, inputs in tests/cases/ |
