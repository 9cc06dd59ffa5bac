# epigap

epigap is an op-amp-free bandgap voltage reference macro for IHP SG13G2. It gives VREF near
1.03 V from a 2.7 to 3.6 V supply (AVDD), for loads of 0 to 100 pF and no DC load. Its six
control pins (TRIM0 to TRIM2, FINE0, FINE1 and PWRDN) are CMOS inputs in the domain of the
chip's 1.2 V logic (DVDD, 1.08 to 1.32 V), tied or driven by standard cells, and level shifters
inside the macro take them to AVDD. With DVDD at 0 V the shifters hold the default codes with
PWRDN low, so the reference starts and runs untrimmed on AVDD alone.

The core is the three-transistor bipolar cell (Q1, Q2, Q3 in npn13G2 with rppd resistors), so no
amplifier offset enters VREF. A cascoded hv PMOS source, self-biased from a PTAT replica of the
core, feeds VREF. A start-up cell kicks the replica out of its zero-current state, a 3-bit coarse
and a 2-bit fine trim on R2 set the temperature coefficient, and a leakage canceller returns Q2's
collector-substrate current into B. Part of R3 and of the replica's RB is rhigh, whose negative
temperature coefficient flattens the bow of VREF(T).
With PWRDN high the macro is off, VREF is held at VSS and only leakage flows.
Every leaf is drawn (layout/), the macro is assembled from them with its pins on metal, a LEF
abstract and a substrate ring (layout/epigap.py), and every bench simulates the extracted leaves.
For a chip's tape-out the macro carries the kit's no-fill marker over its outline, its supplies
are TopMetal1 straps that a chip's TopMetal2 grid can cross (TopMetal2 is left empty), its LEF
gives the antenna areas behind the pins, and `make test` runs the kit's antenna deck on every
drawn cell and its density deck on a filled test tile around the macro (doc/notes/tapeout.md).
A Python model of the core (epigap/model.py), fitted at every corner to block simulations of the
same run, predicts VREF(T) and picks both trim codes. The macro's xschem symbol is
cells/epigap.sym. The trim pins are static and decoded by transistor-level shifters and
inverters, so the macro has no logic block and no OpenROAD flow. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

The core is the circuit of the lecture notes "Voltage reference sources: basic ideas", third
figure (voltage reference source with bipolar transistors).

    VREF = VBE3 + R2 IC2,    R3 IC2 = VBE1 - VBE2 = VT ln(IC1 A2 / IC2 A1),    A2/A1 = 10

## Block diagram

```
  TRIM2..0, FINE1..0, PWRDN (DVDD domain)
         │
   epigap_shift: six level shifters DVDD to AVDD, DVDD detector (default codes without DVDD)
         │ TRIM2..0H, FINE1..0H                         │ PWRDNH: mirror (PG to AVDD, VREF to VSS)
         │                                              │ and start-up (EN clamped)
    AVDD ──┬───────────────────────────────┬─────────────────┬──────────────┬──────────────┐
           │                               │                 │              │              │
   ┌───────┴───────── epigap_bias ───────┐ │          epigap_startup   epigap_trim    epigap_leak
   │ epigap_mirror  hv PMOS 1:1 and 13:1 │ │          kick into NA     five inverters 20 dummy npn13G2,
   │                cascoded output ─ I0 ┼─┼─┐        until A and      and five hv    hv PMOS 1:4 mirror
   │                PD ── PG (tied)      │ │ │        SENSE conduct    NMOS switches  returns Q2's
   │ epigap_replica QA (8), QB (80),     │ │ │             │           on R2          collector leakage
   │                RB (rppd and rhigh), │ │ │             │           S0..S2, F0, F1       │
   │                hv NMOS cascodes     │ │ │             │              │              │
   └─────────────────────────────────────┘ │ ▼             ▼              ▼              ▼ B
  VREF ◄───────────────────────────────────┴─ epigap_core: Q1 (8), Q2 (80), Q3 (8), R1, R2,
   │ 0 to 100 pF                                 R3 (rppd and rhigh), Cc;  B ── Q3B (tied)
```

| Cell | Contents | Ports |
|---|---|---|
| epigap | top level | AVDD DVDD VSS VREF TRIM0 TRIM1 TRIM2 PWRDN FINE0 FINE1 |
| epigap_bias | mirror and replica, PD tied to PG | VDD VSS VREF KICK SENSE PWRDN PG |
| epigap_shift | six level shifters from DVDD to AVDD with their force devices, DVDD detector | VDD DVDD VSS PG TRIM0 TRIM1 TRIM2 FINE0 FINE1 PWRDN TRIM0H TRIM1H TRIM2H FINE0H FINE1H PWRDNH |
| epigap_core | Q1, Q2, Q3, R1, R2 with coarse and fine trim taps, R3 with its rhigh pair, Cc | VREF VSS A B Q3B S0 S1 S2 F0 F1 |
| epigap_replica | QA, QB, RB (rppd and one rhigh), collector cascodes, cascode-bias sink | VSS NA NB PC SENSE |
| epigap_mirror | PMOS diode, 1:1 copy, 13:1 cascoded output, wide-swing bias, PG hold capacitor, power-down inverter, PG switch and VREF pull-down | VDD VSS NA PD PG PC VREF PWRDN |
| epigap_startup | weak pull-up with its inner nodes held to VDD, two series sense devices, kick follower, power-down clamp | VDD VSS KICK A SENSE PWRDN |
| epigap_trim | five inverters, three coarse and two fine switches | VDD VSS TRIM0 TRIM1 TRIM2 FINE0 FINE1 S0 S1 S2 F0 F1 B |
| epigap_leak | 20 leakage dummies behind an hv NMOS cascode, hv PMOS 1:4 mirror into B | VDD VSS VREF B |
| epigap_npn8, epigap_runit, epigap_hunit | matched units: eight npn13G2, one rppd of 1 um by 23 um, one rhigh of 4 um by 5.35 um | |

| Pin | Direction | Side of the drawn macro | Use |
|---|---|---|---|
| AVDD | supply | TopMetal1 strap, bottom to top (x 204.79 to 209.83 um), and a Metal3 tab at the top | 2.7 to 3.6 V |
| DVDD | supply | TopMetal1 strap, bottom to top (x 211.47 to 215.97 um), and a Metal3 tab at the bottom | the chip's core supply, 1.08 to 1.32 V, or 0 V |
| VSS | supply | TopMetal1 strap, bottom to top (x 217.61 to 222.11 um), and a Metal2 tab at the left | ground and substrate |
| VREF | output | right, Metal2 | near 1.03 V, 0 to 100 pF and no DC load |
| TRIM2..0 | input | bottom, Metal3 | coarse trim code, static CMOS levels in the DVDD domain, tied or driven |
| FINE1..0 | input | bottom, Metal3 | fine trim code, static CMOS levels in the DVDD domain, tied or driven |
| PWRDN | input | bottom, Metal3 | power-down when high, CMOS level in the DVDD domain, tied or driven |

Coarse code 4 (TRIM2..0 = 100) with fine code 2 (FINE1..0 = 10) is the untrimmed default and the
zero-TC setting at tt. Each coarse step moves the TC by about 31 ppm/C and each fine step by less
than a quarter of that, because the closed fine switch and its wiring sit across the fine segment. FINE tied to 10 leaves the coarse ladder alone (doc/notes/curvature.md). With PWRDN high the mirror's gate line is held at AVDD, the start-up kick is
clamped off and VREF is pulled to VSS. When PWRDN falls, the start-up cell starts the macro as
after a supply ramp (doc/notes/wake.md). PWRDN tied low gives the macro as it was without the pin.
AVDD and DVDD may come up in either order. While DVDD is at 0 V the shifters hold coarse 4, fine 2
and PWRDN low, and when DVDD comes up they read the pins (doc/notes/shift.md). If DVDD is lost
while PWRDN is high, the macro stays powered down until DVDD returns.

## Results

Every figure below is from one `.ci/run` in a fresh clone of commit 5d9c784 (29 min 30 s on 8
cores, the machine otherwise idle), that is pytest, the antenna and density steps and `signoff
run` of every configuration in signoff/, at tt (AVDD 3.3 V, DVDD 1.2 V, 27 C), ss_cold (ss,
2.7 V, 1.08 V, -40 C) and ff_hot (ff, 3.6 V, 1.32 V, 125 C), at the default codes (coarse 4,
fine 2) unless the trim chose others, the control pins driven from DVDD-level sources through
1 kohm and PWRDN low except in the wake, codes and sequence benches. In every bench of
signoff/epigap.toml all seven leaves (core, mirror, replica, leak, start-up, trim, shift) are the
netlists that signoff extracts from their drawn cells, with their wiring capacitance (878 fF in
the core) and, in the trim cell, the wiring resistance. Only the unit cells that the model's block
benches use alone (one npn13G2 cluster, one rppd and one rhigh unit) are schematics, which is why
signoff's table says "met on the schematic" for the tc and model rows. Model figures come from
the Python model. Every configuration ended SIGNOFF PASS. The CI run of d66e8f9, after the
crossings script's fix and the notes, took 26 min 8 s and gave the same values (the macro's
rejection differed in the sixth digit).

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| VREF, typical | 0.98 to 1.2 V | 1.0270 V | tt | met |
| VREF, every corner | 0.95 to 1.25 V | 1.0256 to 1.0286 V | ff_hot, ss_cold | met |
| Supply current | 40 uA at most | 24.6 uA | tt | met |
| Box TC after trim, -40 to 125 C | 50 ppm/C at most | 4.15 ppm/C (codes 4/2) | tt | met |
| Box TC after both trims, the search's codes (own row) | 8 ppm/C at most | 4.15 ppm/C | tt | met |
| VREF sigma/mean, 30 samples | 0.005 at most | 0.0035 | tt | met |
| DC supply rejection | 45 dB at least | 75.7 dB | ff_hot | met |
| Rejection at 100 kHz, 10 pF (stretch) | 30 dB at least | 31.9 dB | ss_cold | met |
| Q3 loop phase margin, 0 to 100 pF | 45 deg at least | 74.5 deg | ff_hot, 10 pF | met |
| Bias loop phase margin, 0 to 100 pF | 45 deg at least | 84.8 deg | ss_cold, 0 pF | met |
| Start-up settling, 1 us and 1 ms ramps | 50 us at most | 21.8 us | ss_cold, 100 pF, 1 us | met |
| Collector peak of Q1 to Q3 | 1.5 V at most | 1.029 V | ss_cold | met |
| Model against the macro, every swept setting and 5 C step | 1 mV at most | 0.32 mV | ff_hot | met |
| Output noise at 1 kHz (stretch) | 200 nV/rtHz at most | 185.6 nV/rtHz | ff_hot | met |
| Highest npn13G2 VCE, hold and ramps (own row) | 1.5 V at most | 1.029 V | ss_cold | met |
| Kick off and VREF in window at the op, psrr, loop and noise operating points (own rows) | 0.5 V, 0.95 to 1.25 V | 0.014 V, 1.0256 to 1.0286 V | ff_hot, ss_cold | met |
| VREF(125 C) - VREF(100 C) at the trimmed codes (own row) | 0.5 mV at most | 0.34 mV | ss_cold | met |
| Supply at which VREF first comes within 1 %, 1 ms ramp (own row) | 2.5 V at most | 2.418 V | ss_cold, 100 pF | met |
| Coarse trim switch Ron at ss, 2.7 V, 125 C, drawn (own row) | 100 ohm at most | 86.6 ohm | ss_cold at 125 C | met |
| Fine trim switch Ron at ss, 2.7 V, 125 C, drawn (own row) | 375 ohm at most | 343.6 ohm | ss_cold at 125 C | met |
| Noise at 1 kHz at ss, 2.7 V, 125 C (own stretch row) | 200 nV/rtHz at most | 223.3 nV/rtHz | ss_cold at 125 C | missed, gates nothing |
| Supply current with PWRDN high, PWRDN from a DVDD-level source (own row) | 50 nA at tt, 1 uA | 0.058 nA at tt, 3.38 nA | tt, ff_hot | met |
| VREF with PWRDN high (own row) | 10 mV at most | 0.0074 mV | ff_hot | met |
| Wake time, PWRDN falling to VREF within 1 %, 0 and 100 pF (own row) | 30 us at most | 19.2 us | ss_cold, 100 pF | met |
| VREF back within 1 % after a 1 us PWRDN pulse (own row) | 30 us at most | 17.4 us | ss_cold, 100 pF | met |
| Collector peak of Q1 to Q3 from the wake on (own row) | 1.5 V at most | 1.031 V | ss_cold | met |
| Kick off after the wake (own row) | 0.5 V at most | 0.014 V | ff_hot | met |
| VREF pull-down off current while running, a copy of the device (own row) | 1 nA at most | 6.8 pA | ff_hot | met |
| Start-up settling with DVDD and the pins at 0 V, 1 us and 1 ms ramps (own row) | 50 us at most | 21.9 us | ss_cold, 100 pF, 1 us | met |
| Collector peak of Q1 to Q3 with DVDD at 0 V (own row) | 1.5 V at most | 1.029 V | ss_cold | met |
| Shifter outputs right at every trim code and PWRDN, DVDD-level pins through 1 kohm (own row) | 198 of 198 | 198 | every corner | met |
| Trim codes solved in the running state in that sweep (own row) | 32 of 32 | 32 | every corner | met |

The sequencing rows, from the sequence bench of signoff/epigap.toml with every leaf extracted,
and the shifters' own rows from signoff/epigap_shift.toml, in the same run:

| Row (own rows) | Limit | Worst | At | Status |
|---|---|---|---|---|
| Shifter outputs right at the end of each phase of the sequence | 36 of 36 | 36 | every corner | met |
| VREF with DVDD at 0 V against the default codes with DVDD up | 1 mV at most | 0.082 mV | ff_hot | met |
| VREF excursion through a DVDD ramp, hold and fall with the default code, 1 us and 1 ms | 1 % at most | 0.190 % | ff_hot, 1 us | met |
| VREF after DVDD comes up with PWRDN high | 10 mV at most | 0.031 mV | ff_hot | met |
| Static current of the shifters from AVDD, from DVDD | 10 nA at tt each | 5.74 nA, 0.0002 nA | tt | met |
| Shifter outputs at coarse 3 and fine 1 after power-up, shifters extracted | 6 of 6 | 6 | every corner | met |
| Shifter outputs through the same sequence, the extracted shifters alone | 36 of 36 | 36 | every corner | met |

At ff_hot and ss_cold the shifters draw 9.31 and 4.82 nA from AVDD and 0.57 and 0.00001 nA from
DVDD, printed and not judged. Without DVDD the macro starts and runs at the default codes, and
VREF with DVDD at 0 V equals that with DVDD up within 0.082 mV.
A code change while the macro runs disturbs VREF hard (at tt it dipped to 0.18 V when the
shifters returned to the default code after DVDD fell) and VREF settles within about 15 us, so
the trim pins should be set before VREF is used (doc/notes/shift.md).

Each drawn cell has a configuration of its own, with the kit's DRC, LVS against its schematic,
extraction, and a row simulated with that cell extracted inside the macro:

| Configuration | Size (um), area | DRC, LVS | Row | Worst |
|---|---|---|---|---|
| epigap_core | 145.31 by 86.86, 12622 um2 | 0, match | core_vref, 0.95 to 1.25 V | 1.0255 V (ff_hot) |
| epigap_mirror | 160.76 by 27.56, 4431 um2 | 0, match | mirror_vref | 1.0256 V (ff_hot) |
| epigap_replica | 149.00 by 46.68, 6955 um2 | 0, match | replica_vref | 1.0256 V (ff_hot) |
| epigap_leak | 58.02 by 32.76, 1901 um2 | 0, match | leak_vref | 1.0256 V (ff_hot) |
| epigap_startup | 61.50 by 29.50, 1814 um2 | 0, match | startup_release, EN at most 0.5 V | 0.014 V (ff_hot) |
| epigap_trim | 59.20 by 12.20, 722 um2 | 0, match | trim_switch_ron, fine_switch_ron | 86.6 ohm, 343.6 ohm |
| epigap_shift | 52.70 by 14.75, 777 um2 | 0, match | shift_read (coarse 3, fine 1 read after power-up), of 6 | 6 |
| epigap (macro) | 223.5 by 184.6, 41258 um2 (limit 50000) | 0, 397 devices and 10 ports match; LEF checked | macro_vref; macro_rejection_100k (stretch, 30 dB) | 1.0254 V (ff_hot); 32.05 dB (ss_cold) |

The model's predictions in the same run, beside the circuit's figures:

| Figure | tt, model / circuit | ss_cold | ff_hot |
|---|---|---|---|
| Coarse and fine codes, search / best swept | 4, 2 / 4, 2 | 3, 3 / 3, 3 | 4, 3 / 4, 3 |
| Box TC after both trims (ppm/C) | 4.60 / 4.15 | 3.03 / 3.05 | 3.43 / 3.53 |
| VREF sigma/mean before trim | 0.00315 / 0.00353 | 0.00316 / | 0.00315 / |
| Noise at 1 kHz (nV/rtHz) | 160.9 / 163.1 | 144.6 / 145.9 | 182.3 / 185.6 |

The model's spread now counts the mirror's threshold and current-factor draws and RB's sheet
draws, which it left out before (0.00306). Against 200 mismatch samples at tt the circuit gives
0.00315, the model's figure; the project's 30 seeds give 0.00353, a draw within the scatter of a
30-sample sigma (doc/notes/model.md).

The curvature correction (two rhigh units in R3, one in RB) and the fine trim (FINE1, FINE0)
took the trimmed box TC from 9.75, 6.46 and 11.24 ppm/C to 4.15, 3.05 and 3.53 ppm/C at tt,
ss_cold and ff_hot (doc/notes/curvature.md). Three figures are weaker than before the correction
and the drawn leaves, each still inside its limit: the DC supply rejection at ff_hot fell from 84.5
to 75.7 dB, because the closed fine switch's Ron follows VDD; the hot-end rise at ss_cold went from
-0.14 to +0.34 mV, the price of the correction; and the bias loop's phase margin went from 87.3 to
84.8 deg with the drawn mirror and replica. VREF moved from 1.043 to 1.027 V at tt. The planted
faults of epigap.toml were all caught: kick_stuck (the second sense device's gate drawn onto VSS)
by op_kick_released (3.60 V at ff_hot), leak_to_vref (the canceller's outputs drawn onto VREF) by
hot_end_rise (+1.69 mV at ss_cold), en_clamp_open (the clamp's drain via left out) by
pd_current_typical (307 nA at tt, with PWRDN from a DVDD-level source), fine_switch_wrong_tap (the
FINE1 switch drawn across the wrong tap) by model_agreement (3.36 mV at ff_hot), r3_short_tap (R3's
tap to its rhigh pair drawn two units early) by model_agreement (69.9 mV at ff_hot), each built by
`make gds`, and layout_missing_via and macro_missing_via by LVS. The shifters' fault
shift_default_open (the drain of TRIM2's force device left unconnected) is caught by
shift_sequence_read (35 of 36 at every corner, the extracted shifters alone through the supply
sequence). Only SIGNOFF PASS means signed off. [signoff/pending](signoff/pending), which CI
prints, lists the specification's own rule script (see below), the density window rules on the
test tile, which the project's step judges because the kit's deck returns no window on a layout of
one window (see Tape-out), and the plan's section on noise and supply-rejection margins, which is
not built yet.

With every leaf extracted, the macro's transients stalled ngspice ("Timestep too small") where a
shifter latch flips or a trim code changes, at some corners and not others
(doc/failures/sequence-self-heating-stall.md). The shifters were redrawn so that their input and
force devices never act together, the codes bench became a DC sweep, and the sequence bench runs
with a tighter truncation-error tolerance (trtol=1), with which it runs at every corner on the
whole extracted macro. The extracted npn13G2 units also made every transient several times slower
than the schematics: they carry the kit's self-heating node, which the schematics switch off, and
under ngspice's default pivot floor that tripled the LU fill-in. A pivot floor of 1e-20 in every
configuration cut it, with the same results to tens of nV (doc/failures/extracted-npn-fill-in.md);
the codes sweep keeps the default, under which it runs in seconds.

### Tape-out

The macro carries the kit's no-fill marker on every fill layer over its outline, so a chip's fill
stays out and the extracted netlist stays the one simulated. The Activ marker leaves holes over
the devices themselves, because Magic's extraction loses them under it, and the filler's own
spacing keeps fill out of the holes (doc/failures/activ-nofill-extraction.md). In the same CI run
the kit's density deck passes every rule on the test tile, with no fill inside the macro, and the
kit's antenna deck finds no violation on any of the seven leaves or the macro. The LEF gives
0.875 um2 of gate area behind each control pin and 3.97 um2 of diffusion on VREF.

| Layer | Tile (%) | Chip limits (%) | Macro alone (um2) | Macro alone (%) |
|---|---|---|---|---|
| Activ | 37.465 | 35 to 55 | 7527.2 | 18.24 |
| GatPoly | 21.129 | at least 15 | 2027.8 | 4.91 |
| Metal1 | 39.005 | 35 to 60 | 3577.8 | 8.67 |
| Metal2 | 38.924 | 35 to 60 | 3061.9 | 7.42 |
| Metal3 | 35.402 | 35 to 60 | 3006.4 | 7.29 |
| Metal4 | 35.303 | 35 to 60 | 2372.4 | 5.75 |
| Metal5 | 35.004 | 35 to 60 | 453.6 | 1.10 |
| TopMetal1 | 36.474 | 25 to 70 | 2993.9 | 7.26 |
| TopMetal2 | 36.006 | 25 to 70 | 0.0 | 0.00 |

The macro alone misses the chip's minimums, as expected of a block smaller than one 800 um window.
Metal5 on the tile is only 26 um2 above its minimum, so a larger macro or one with less Metal5
should be checked against the tile again. The kit's window check returns no window on a layout of
exactly one window, so the density step judges the window rules from the deck's figure for the
whole tile (doc/notes/tapeout.md).

![The macro in the filled test tile](doc/img/epigap_fill.png)

![Drawn macro](doc/img/epigap.png)

![VREF against temperature after both trims](doc/img/vref_temperature.png)

![Box TC over 16 mismatch draws](doc/img/tc_draws.png)

![Sequencing of AVDD and DVDD](doc/img/sequence.png)

VREF(T) at each corner after both trims and the sequencing transient at tt are from the CI run
above, and the box TC over 16 mismatch
draws at tt from the run recorded in doc/notes/curvature.md, on the circuit before the leaves
were drawn (the same circuit, with only the core extracted). The layout and the pins are described
in doc/notes/layout.md.

Runs outside CI, recorded once: the trim over 16 mismatch draws (doc/notes/curvature.md), the trim
over 32 mismatch draws on the circuit before the correction (doc/notes/trim.md), the 1 ms ramps at
2, 20 and 50 ns and the 1 us ramp at 2 and 10 ns in doc/notes/startup.md, the wake at 5 and 20 ns
and the power-down sequence in doc/notes/wake.md, the crossings of the corners (`make crossings`
on commit 179fc9d, every case run to the end in 12 minutes now that the pivot floor mends the
slowness at ss, 2.7 V, 125 C), with the shifters' hardest flip, in doc/notes/corners.md, and the model's spread against one-block
mismatch runs in doc/notes/model.md. The control pins, the shifters and their benches are
described in doc/notes/shift.md.

![Drawn core](doc/img/epigap_core.png)

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the sign-off
command `signoff`. signoff judges every row. Only its last line SIGNOFF PASS means signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim          # transistor benches at one corner (CORNER=tt by default)
make test         # pytest, the antenna and density steps, signoff run on each configuration, then signoff/pending
```

`make sim CORNER=ss TEMP=-40 VDD=2.7` runs one corner with its conditions. `make corners` runs
every corner, `make mc SEEDS=30` the fixed-seed mismatch set, and `make startup RAMP=1m` the
ramp from zero together with the 1 us ramp. `make gmid` regenerates the gm/ID table in char/.
`make gds` draws every leaf and the macro into build/gds (checking each array's centroids) and
writes the macro's LEF into build/lef, and `make layout` also runs every analog configuration
(signoff/epigap_<leaf>.toml and signoff/epigap_macro.toml: DRC, LVS, extraction, and rows on the
extracted cell inside the macro; doc/notes/layout.md) and the two tape-out steps. `make gds` also
builds the density test tile (build/gds/epigap_tile.gds: the macro in an 800 by 800 um seal ring,
filled by the kit's filler). `make antenna` runs the kit's antenna deck on every drawn cell and the
macro (doc/notes/antenna.md), and `make density` the kit's density deck on the tile, failing on any
violation or on fill inside the macro, and prints the macro's own density (doc/notes/tapeout.md). `make model` simulates the block benches and the
macro at every corner and prints the fitted parameters and the model's VREF beside the circuit's.
`make trim CORNER=ss` prints the coarse and fine codes that the model picks from VREF at 27 and
100 C at the default codes, with the predicted and the simulated box TC, and the best swept codes.
`make draws` runs that trim at tt over 16 mismatch draws, for the datasheet's plot. `make datasheet` writes doc/datasheet.md and its
plots from the last `make test` or `signoff run signoff/epigap.toml`. The kit's DRC deck that signoff runs on the drawn core executes
LU.b and the wide-line spacing rules of Metal1 to Metal5 (M1.e to M5.f), with no violation. The
core has no TopMetal2, and the deck's log of that run shows no execution of TM2.bR. The
specification asks for a script of the project's own that measures these rules as well; it is not
written, because it would repeat a check of the sign-off (signoff/pending, rule_script).
On first use, make puts the Python packages of requirements.txt (numpy, scipy, pytest, matplotlib) into a virtual
environment in build/venv. CI (`.ci/run`) installs make and Python's venv where they are missing,
checks that ngspice, signoff, xschem, Python with the klayout module and the kit are there, and
runs `make test`, whose sign-off step runs the drawn cells' configurations beside the models
configuration, two cores each, and prints their logs after it. A test netlists a small schematic that places cells/epigap.sym with xschem in
batch mode and checks the pin order against `.subckt epigap`.

## Benches

| Bench | What it does | Runs | Longest run |
|---|---|---|---|
| op | power-up from 0 V in 10 us, VREF and supply current averaged over 180 to 200 us | 3 | 59 s |
| tc | -40 to 125 C in 5 C steps for every coarse code at fine code 2 and every fine code at the chosen coarse code, the model's block benches, and the trim search from 27 and 100 C at the default codes | 3 | 387 s |
| spread | VREF at 27 C after power-up, one sample a run | 30 | 41 s |
| psrr | DC sweep of the supply and AC transfer to VREF | 6 | 30 s |
| loop | Tian probes in the Q3 loop (B to Q3B) and the bias loop (PD to PG) | 12 | 89 s |
| startup | supply ramp from zero in 1 us (10 ns steps) or 1 ms (50 ns steps) through 10 ohm, with DVDD at the corner's level and at 0 V | 24 | 197 s |
| wake | supply ramp with PWRDN high, wake at 50 us, a 1 us PWRDN pulse at 120 us, 190 us in all, 20 ns steps at most | 6 | 82 s |
| noise | .noise from 10 Hz to 10 MHz, density at 1 kHz, with every resistor counted by model | 4 | 20 s |
| trim_ron | on-resistance and leakage of the coarse and fine trim switches | 1 | 1 s |
| codes | DC sweep of the trim pins through their 32 codes from DVDD-level sources, then PWRDN high, each shifter output against its pin | 3 | 76 s |
| sequence | AVDD up with DVDD at 0 V, then DVDD up with the default code, down, up with coarse 3 and fine 1, down, and up with PWRDN high (10 ns steps, trtol=1); the 1 ms DVDD ramp through the first fall alone (100 ns steps) | 6 | 121 s |
| shift_seq | the same supply and pin sequence with the extracted shifters alone, loaded by the trim cell and the PWRDN gates (signoff/epigap_shift.toml) | 3 | 41 s |
| model | block benches of the model (npn13G2, rppd, rhigh, switches, bias, canceller, the mirror's gm/ID), the macro at every coarse code and every fine code from -40 to 125 C, then the model against it | 3 | 197 s |
| core_op, mirror_op, replica_op, leak_op, startup_op, shift_op | the macro with one drawn leaf extracted and the others as schematics (signoff/epigap_<leaf>.toml) | 3 each | |
| macro_op, macro_psrr | the extracted macro: VREF after power-up, and a 10 mV, 100 kHz sine on AVDD after it (signoff/epigap_macro.toml) | 3 each | |

The times are from the CI run of commit 5d9c784 on an otherwise idle machine, with the drawn
cells' configurations running beside signoff/epigap.toml, read from the run folders' file times,
which leave out each run's start. In it the spec check of epigap took 964 s and its five faults
672 s, most of the CI run's 29 min 30 s. The tc and model runs are the longest.
The small-signal benches and tc refuse a solution that is not the running state (VREF outside
0.95 to 1.25 V, kick still on, or supply current under 5 uA), because the replica also has a
zero-current solution.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a cell, epigap.spice with the two parents, and the macro's xschem symbol |
| benches/ | ngspice decks, their post scripts and the tc command |
| epigap/ | the core model, its block benches, measurement code (box TC, settling, phase margin, rejection) and the ngspice runner |
| char/ | gm/ID sweep of the hv devices, the mirror-matching run and the crossings of the corners |
| signoff/ | the sign-off configurations (the macro's benches, each drawn leaf, the assembled macro), the locked limits and the pending list |
| layout/ | one KLayout script a drawn leaf, layout/epigap.py for the macro and its LEF, and layout/epigap_tile.py for the density test tile |
| tapeout/ | the steps that run the kit's antenna deck on the drawn cells and its density deck on the test tile |
| doc/ | datasheet with its generator and plots, design review, design notes, one note for each design failure, and the layout picture with its script |
| tests/ | pytest tests of the measurement code, the model, the benches' post scripts, the datasheet and the symbol; inputs in tests/cases/, planted faults in tests/faults/ |
