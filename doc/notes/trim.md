# Trim switches (epigap_trim)

The fine switches on FINE1 and FINE0 and their sizes are described in doc/notes/curvature.md; this
note covers the coarse ladder.

R2 is split into R2f and three segments of 4, 2 and 1 LSB (one rppd unit of about 6 kohm each),
and epigap_trim shorts the segments that are not wanted. A segment is in circuit when its bit is 1,
so each switch is closed when its bit is 0. Every TRIM pin drives its own small hv inverter, and the
inverter output is the gate of one hv NMOS switch. The switches sit between 0.5 and 0.8 V with
their bulk at VSS, so an NMOS with its gate at VDD has at least 1.9 V of drive and no PMOS is
needed beside it. With the gate at VSS the switch is held at VGS = -0.5 V or lower, which keeps
the off current far below anything the core can see.

| Port | Use |
|---|---|
| VDD, VSS | 2.7 to 3.6 V supply, NMOS bulk at VSS and PMOS bulk at VDD |
| TRIM0, TRIM1, TRIM2 | static CMOS inputs in the VDD domain, tied or driven, never open |
| S0, S1, S2, B | R2's taps. Bit 0 switches S0 to B, bit 1 S1 to S0, bit 2 S2 to S1 |

## Sizes

| Device | W / L (um) | Fingers | Reason |
|---|---|---|---|
| switch (XSW0..2) | 36 / 0.45 | 4 of 9 um | Ron under 100 ohm at ss, 2.7 V, 125 C with some room for wiring |
| inverter NMOS | 0.5 / 0.45 | 1 | static input, smallest pin load |
| inverter PMOS | 0.5 / 0.4 | 1 | static input, smallest pin load |

The worst case for Ron is ss, 2.7 V and 125 C, where the gate overdrive is lowest and the mobility
is down. A one-off width sweep there (not committed) gave Ron times W of about 3.05 kohm um at the minimum length of
0.45 um, so 31 um would just meet 100 ohm. We took 36 um, which gives 85 ohm and leaves about
15 ohm for contacts and metal once the cell is drawn. Fingers are 9 um because the model is fitted
up to 10 um a finger. With four fingers the drain is the two inner strips and has the smaller
junction, so it is placed on the side toward B. Junction areas and perimeters are written out
from the kit's own formula for an even finger count (as = 9.54 um2, ad = 6.84 um2,
ps = 56.12 um, pd = 37.52 um).

The inverters only hold a gate, so they are near the smallest sizes in the model's range. A one-off AC
check at tt, 27 C (not committed) put the load on each TRIM pin at about 1.8 fF.

## Measured on-resistance and leakage

The testbench benches/trim_ron.sp holds two groups of cells. In the first (code 000) a 2 uA source
drives the chain from S2 down to B, whose low side is held at 0.5 V, and each Ron is the drop
across its switch divided by the current returned at B. In the second (code 111) each instance
puts one segment's drop at the hot IC2 (2.2 uA times 1, 2 or 4 LSB, that is 13, 26 and 53 mV)
across one open switch. A fourth instance with every node at 0.5 V gives the junction current of
each node alone, which is taken off the low-side current to leave the channel current. The bench
prints ron_s0..2 in ohm, leak_s0..2 in A and leak_junction (all four nodes together, in A). It
prints an error line and no figures if the chain does not return the forced current within 0.1 %
or the supply draws more than 1 uA.

The table comes from `signoff sim` of this bench on the schematic, one run a row, with the
corner's process and `--at` for temperature and supply where they differ from the corner. The
ss, 2.7 V, 125 C row is also the project row trim_switch_ron of `signoff run` (84.878 ohm).

| Corner | Ron S0 (ohm) | Ron S1 (ohm) | Ron S2 (ohm) | leak_s2 (A) | leak_junction (A) |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 44.66 | 44.66 | 44.66 | 5.3e-17 | 5.0e-14 |
| ss, 2.7 V, -40 C | 45.54 | 45.54 | 45.54 | 5.3e-17 | 5.1e-15 |
| ss, 2.7 V, 125 C | 84.86 | 84.87 | 84.88 | 1.1e-16 | 3.4e-12 |
| ss, 3.6 V, 125 C | 61.53 | 61.54 | 61.54 | 1.1e-16 | 3.4e-12 |
| ff, 2.7 V, 125 C | 71.82 | 71.82 | 71.83 | 1.0e-15 | 3.4e-12 |
| ff, 3.6 V, 125 C | 53.30 | 53.30 | 53.30 | 1.0e-15 | 3.4e-12 |

The three switches differ only because the low side of S1 and S2 sits a few hundred uV above
0.5 V. The drop is under 0.2 mV, so Ron is ohmic and the same from 1.6 to 2.2 uA (84.858 and
84.859 ohm at ss, 125 C). At ss and 2.7 V, Ron(125 C)/Ron(-40 C) is 84.86/45.54 = 1.86.

As a rough example of what this means for VREF, take code 000 at ss. Three closed switches carry
1.2 uA at -40 C and 2.2 uA at 125 C, so their drop moves from 164 to 560 uV, about 2.3 ppm/C at
1.04 V. That is inside the 3 ppm/C that the TC budget gives the switches.

At ff and 125 C the open channel current is 0.41, 0.69 and 1.03 fA for S0, S1 and S2, and the
junctions of all four nodes draw 3.4 pA together. We allow 0.1 % of IC2 (about 2 nA at 2.2 uA),
and the channel current is six decades under that and the junction current nearly three. Note
that the kit's hv models have GIDL switched off (swgidl = 0), so these figures cover subthreshold,
gate and junction current only. GIDL needs a large gate-to-drain voltage, and here it stays under
0.9 V, so we do not expect it to change the conclusion.

## Capacitance on R2's nodes

The gate oxide (7.4 nm, about 4.65 fF/um2) gives 36 x 0.45 x 4.65 = 75 fF a switch. An open
switch shows each end its overlap (about 11 fF) and its junction (7 to 10 fF at zero bias). A
closed switch adds the channel as well and joins its two nodes. A one-off AC check (not committed) at tt, 27 C, with
the nodes at 0.5 V, agreed with these hand figures.

| Node | Switch ends on it | Open (fF) | Closed |
|---|---|---|---|
| B | drain of XSW0 | 16 | about 55 fF from XSW0 |
| S0 | source of XSW0, drain of XSW1 | 34 | about 55 fF from each closed switch |
| S1 | source of XSW1, drain of XSW2 | 34 | about 55 fF from each closed switch |
| S2 | source of XSW2 | 18 | about 55 fF from XSW2 |

A closed switch adds about 109 fF in all (327 fF for code 000), split roughly evenly between its
ends.

## Failures met

An op forced to fail on purpose (iteration limits cut, gmin and source stepping off) was finished
by ngspice's transient fallback after 2 ns, with the gates still charging. The bench then printed
Ron of 42, 26 and 9 ohm and negative leakage, with no error. The cause is that the fallback keeps
whatever state the short transient reached. The bench now checks that the chain returns the forced
current and that the supply draws only leakage, and otherwise prints an error line and no
figures. The same forced case now stops with that error.

Not yet run: mismatch samples, and any layout. Contact and metal resistance will come out of the
extracted cell and must fit in the 15 ohm left at ss, 2.7 V and 125 C.

## Trim search

Since the curvature correction and the fine trim, the search picks the coarse and the fine code
together from VREF at 27 and 100 C at the default codes (doc/notes/curvature.md). What follows is
the record of the coarse search before them, on the circuit of its time.

The code is chosen the way a production trim would choose it, from VREF at 27 and 100 C at code 4
alone. The tc bench and `make trim` run the model's block benches at the same corner, solve the
model's VREF(T) at every code, tilt each curve by the difference between the measured chord and
the model's chord at code 4, and take the code whose tilted curve has the lowest box TC. The
predicted box TC is printed beside the circuit's own (doc/notes/model.md).

A first search matched the measured chord plus the model's code step to the chord of a parabola
with the model's curvature, centred at 42.5 C. Over 16 fixed mismatch seeds at tt it chose
code 4 where code 3 was better in 3 seeds (about 20 ppm/C against 14.5), because VREF(T) is not
quite a parabola. The search by predicted box TC picked each seed's best code in all 16 (code 3
in 4 seeds, code 4 in 12), and its prediction was within 0.8 ppm/C of the circuit's box TC in
every seed (doc/design_review.rst, case 21). Both runs were `signoff sim signoff/epigap.toml tc
--corner tt --samples 16` on the extracted core.

The first circuit turned up by 1.3 mV from 105 to 125 C, which the chord cannot see. That was Q2's
collector leakage (doc/failures/q2-collector-leakage.md), and the leakage canceller has removed
it. VREF(125 C) - VREF(100 C) at the chosen code is now a project row, hot_end_rise.

| Corner | Code chosen | Box TC at that code | Box TC at code 4 | VREF(125 C) - VREF(100 C) |
|---|---|---|---|---|
| tt | 4 | 9.75 ppm/C | 9.75 ppm/C | -0.02 mV |
| ss_cold | 3 | 6.46 ppm/C | 31.0 ppm/C | -0.14 mV |
| ff_hot | 4 | 11.16 ppm/C | 11.16 ppm/C | -0.49 mV |

These figures are from the tc bench of `signoff run signoff/epigap.toml` in the CI run of commit
6cab193, on the extracted core. The search by the model chose the same codes there, and its
predicted box TC was 9.71, 6.51 and 10.69 ppm/C at tt, ss_cold and ff_hot.

## Trim over 32 mismatch draws

`signoff sim signoff/epigap.toml tc --corner tt,ss_cold,ff_hot --samples 32` was run once outside
CI on commit e447052, on the extracted core with the power-down pin tied low. The search takes
VREF at 27 and 100 C at code 4 of each draw and picks its code from the model of that corner. The
best code is the one with the lowest box TC of the full sweep of the same draw.

| Corner | Draws that ran | Search's code = best code | Trimmed box TC | Search against best, worst | Model's box TC against circuit, worst |
|---|---|---|---|---|---|
| tt | 32 of 32 | 31 of 32 | 6.22 to 16.57 ppm/C | 0.76 ppm/C (sample 17, code 4 against 5) | 0.87 ppm/C |
| ss_cold | 32 of 32 | 32 of 32 | 6.08 to 15.00 ppm/C | 0 | 1.33 ppm/C |
| ff_hot | 22 of 32 | 22 of 22 | 7.55 to 15.96 ppm/C | 0 | 1.69 ppm/C |

VREF(125 C) - VREF(100 C) at the chosen code stayed between -0.69 and +0.28 mV in every draw that
ran, under the 0.5 mV of hot_end_rise. Codes 2 to 5 were chosen. In that run ten draws needed
the bench's fallback starts (doc/failures/tc-sweep-operating-point.md) and all ten completed.
signoff counted four of them as failed (one at each of tt and ff_hot, two at ss_cold) only because
the bench then printed the simulator's error text, which it no longer prints. Ten more draws at
ff_hot stopped: in eight
the code-4 power-up stalled with "Timestep too small" just after the ramp, and two were still in
gmin stepping at signoff's 30-minute limit for one run. The bench now repeats a stalled power-up
with a 50 ns and then a 20 ns step limit (commit 084efb9). The ten draws were then run again by
hand with that bench in copies of their run folders, same header, netlist and draw:

| Sample | In the 32-draw run | Rerun with the final bench |
|---|---|---|
| 3 | power-up stalled at 100 ns | ran (50 ns power-up), code 5 (best 5), box TC 16.16 ppm/C, hot rise +0.18 mV |
| 7 | power-up stalled at 100 ns | ran (50 ns power-up), code 5 (best 5), box TC 8.16 ppm/C, hot rise -0.34 mV |
| 9 | still in gmin stepping at the 30-minute limit | ran (every code swept alone, six from their own power-up, two from every node of the code-4 power-up), code 4 (best 4), box TC 7.62 ppm/C, hot rise -0.33 mV |
| 10 | power-up stalled at 100 ns | ran (50 ns power-up), code 5 (best 5), box TC 15.76 ppm/C, hot rise +0.04 mV |
| 11 | power-up stalled at 100 ns | ran (50 ns power-up), code 4 (best 4), box TC 13.85 ppm/C, hot rise -0.62 mV |
| 12 | still in gmin stepping at the 30-minute limit | ran (its first deck failed after about 25 minutes of processor time, then every code swept alone from its own power-up), code 3 (best 3), box TC 15.12 ppm/C, hot rise -0.64 mV |
| 24 | power-up stalled at 100 ns | ran (50 ns power-up), code 4 (best 4), box TC 10.96 ppm/C, hot rise -0.54 mV |
| 28 | power-up stalled at 100 ns | ran (50 ns power-up), code 5 (best 5), box TC 14.21 ppm/C, hot rise +0.07 mV |
| 30 | power-up stalled at 100 ns | ran (50 ns power-up), code 4 (best 4), box TC 8.92 ppm/C, hot rise -0.39 mV |
| 31 | power-up stalled at 100 ns | ran (50 ns power-up), code 4 (best 4), box TC 14.95 ppm/C, hot rise -0.70 mV |

So every one of the 96 draws is shown to run, 86 in the run itself and ten by hand with the
final bench, and every one picked the best code but tt sample 17 (0.76 ppm/C worse). With the
reruns, the trimmed box TC at ff_hot spans 7.55 to 16.16 ppm/C over 32 draws.
