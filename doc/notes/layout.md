# Layout

Every leaf is drawn by a short KLayout script of its own in layout/, from the kit's PCells and the
kit's npn13G2 cell, and layout/epigap.py places the leaves into the macro and writes its LEF
abstract. `make gds` runs them all into build/gds and build/lef. Each leaf has an analog sign-off
configuration of its own (signoff/epigap_<leaf>.toml: DRC, LVS, extraction and one row with that
leaf extracted inside the macro, the other cells as schematics), and signoff/epigap.toml simulates
every bench with all leaves extracted. signoff/epigap_macro.toml judges the assembled macro.

## Leaves

Sizes are the drawn cells' bounding boxes, as the scripts print them and as signoff's area
figures of the CI run of 5a06665 give them.

| Cell | Size (um) | Matching and placement | Row of its own configuration |
|---|---|---|---|
| epigap_core | 145.31 by 86.86 | Q1 to Q3 in a 16 by 6 npn array with a common centroid; R1, R2 with its coarse and fine segments, and R3 interdigitated in one rppd row with dummies; R3's two rhigh units side by side at the row's centre between rhigh dummies | core_vref |
| epigap_replica | 149.00 by 46.68 | QA and QB in the core's array pattern, QA at the centre with the two sink units beside it and dummies; RB's six rppd units and its rhigh unit in a row with dummies; the collector cascodes side by side | replica_vref |
| epigap_mirror | 160.76 by 27.56 | the 15 units of 12.8/5.6 um each drawn as two halves, in two rows of 17 slots with a dummy at each end; the lower row is the upper one turned about the array's centre, so the diode, the 1:1 copy and the 13 output units share one centroid | mirror_vref |
| epigap_leak | 58.02 by 32.76 | the 20 leakage dummies at the core's npn pitch inside a substrate ring at the core's distance; the 1:4 PMOS mirror in a column with the diode at the centre and dummies at the ends | leak_vref |
| epigap_startup | 61.50 by 29.50 | the five 50 um pull-up devices in one well, snaking with short links; the MIM holds above them | startup_release |
| epigap_trim | 59.20 by 12.20 | the five switches in one row with R2's taps as shared Metal2 buses between them, each inverter under its switch's gate; wire resistance extracted | trim_switch_ron, fine_switch_ron |
| epigap_shift | 52.70 by 14.75 | one column a shifter at a 7 um pitch (the DVDD inverter in a DVDD well at the bottom, the input and force devices with the FORCE line under them, the footer over the force device with the DETB line over it, a substrate-tie row, the cross-coupled pair in the AVDD well); the 50 um detector pull-up along the top of the AVDD well, the detector's NMOS, the four DET buffers and the MIM right of the columns; inputs to the bottom edge, outputs to the top | shift_read (`signoff run signoff/epigap_shift.toml` on commit 2c2a6f2) |

Each script checks its unit counts against the schematic, and the array scripts check that the
centroids of their matched groups agree. Every port is labelled on metal, and so is every inner
net that a bench probes or sets a nodeset on (doc/failures/extracted-leaf-probes.md). The estimated
wire loads of the schematics were removed once the leaves were drawn, because the extraction now
gives them. Some are larger than the estimates: in the extraction of the replica's own sign-off
run (`signoff run signoff/epigap_replica.toml` on commit d76b53c), SENSE sees about 56 fF to VSS
and 71 fF to EB against the 20 fF estimated, mostly from the replica array's Metal4 lines.

## Macro

The macro is 223.5 by 184.6 um, 41,258 um2 in `signoff run signoff/epigap_macro.toml` on commit
7ad9ebb, where LVS matched 387 devices and 10 ports. The core sits at the lower left, turned left
to right so that its trunks and its trim taps face the routing channels. A column right of the
core holds, from the bottom edge up, the level shifter, the trim cell and the leakage canceller,
which is turned so its ports face up and sits beside the core's npn array. The mirror sits above
the core, and the replica and the start-up cell share the top band. Two horizontal channels on
Metal2 and vertical runs on Metal3 carry the top-level nets, each route written out in the script
from the leaves' port labels, with vias where the layers meet. A substrate-tie ring runs round the
macro's edge. The PMOS leaves have their own n-well ties.

| Pin | Use | Side | Metal | Centre (um) |
|---|---|---|---|---|
| AVDD | power, 2.7 to 3.6 V | strap; tab on the top edge | TopMetal1; Metal3 | x = 207.31; 159.5, 183.6 |
| DVDD | power, 1.08 to 1.32 V | strap; tab on the bottom edge | TopMetal1; Metal3 | x = 213.72; 205.2, 1.0 |
| VSS | ground | strap; tab on the left edge | TopMetal1; Metal2 | x = 219.86; 1.0, 92.6 |
| VREF | output | right | Metal2 | 222.5, 94.6 |
| TRIM0, TRIM1, TRIM2 | input | bottom | Metal3 | x = 159.2, 166.2, 173.2 |
| FINE0, FINE1 | input | bottom | Metal3 | x = 180.2, 187.2 |
| PWRDN | input | bottom | Metal3 | x = 194.2 |

The analog supply is named AVDD because the digital flow's power grid joins every pin named VDD to
the 1.2 V core net. The six control pins come from the chip's 1.2 V logic and reach only the
level shifter, whose inputs face the bottom edge. Its AVDD-level outputs face up into a channel of
Metal2 tracks under the trim cell, where TRIM0H to FINE1H are stacked so that none of them crosses
another on the way to the trim's inputs. PWRDNH leaves that channel to the right and rises at the
macro's right edge to the upper channel's PWRDNH track, which feeds the mirror's PWRDN port, and
on to the start-up's PWRDN port. The shifter's AVDD strap rises straight into the trim's VDD rail,
and its VSS strap drops into the substrate ring below it.

The three supplies also run on TopMetal1 straps over the whole height of the macro, at its right
side, where no matched array lies (the core, the mirror and the replica all end left of x = 166 um).
A chip's grid runs TopMetal1 and TopMetal2 stripes 2.2 um wide at a 75.6 um pitch. Its TopMetal2
stripes cross the macro, which has no TopMetal2 and no TopMetal2 obstruction, and drop TopVia2 onto
the DVDD and VSS straps wherever they cross them. One TopVia2 needs 1.9 um of strap (a 0.9 um cut
with 0.5 um of enclosure), and the 4.5 um straps take two side by side. AVDD is reached by the
chip's own analog route.

| Strap | x (um) | Width (um) | Joined to |
|---|---|---|---|
| AVDD | 204.79 to 209.83 | 5.04 | the shifter's MIM plate and the start-up's plate bar, and the upper channel's VDD track |
| DVDD | 211.47 to 215.97 | 4.5 | the DVDD pin's Metal3, by Metal4 between the ring and the shifter |
| VSS | 217.61 to 222.11 | 4.5 | the trim cell's and the start-up's VSS straps, between the PG and PWRDNH risers |

The AVDD strap is the shifter's MIM plate (TopMetal1, on AVDD) drawn out to the full height, so it
also takes in the start-up's plate bar, which is on AVDD as well. Both already drop to AVDD through
their leaves' own TopVia1, and the upper channel's VDD track runs on east to a via stack under the
strap. Each join is a stack of single vias from Metal2 or Metal4 up to TopVia1, with pads of 0.6 um
or more where a pad stands alone, because a via pad alone is under the minimum metal area. The
AVDD and DVDD straps pass over the shifter, the trim cell, the leakage canceller and the start-up
cell, and the VSS strap only over the start-up's right end. In the leakage canceller they cover the
same part of every device in the PMOS mirror's column, because the straps run along the column.

PG, the mirror's gate line, also feeds the shifter's DVDD detector. It is a high-impedance node, so
its route of about 200 um keeps to itself. It rises at the right edge 3 um from the PWRDNH riser,
turns west below the upper channel and joins the channel's PG track just right of the mirror,
where the PC track still lies between PG and PWRDNH. It crosses other wires only at right angles
(PWRDNH, AVDD, the trim's VSS strap, VREF and A). In the extraction of the run above, PG has
250 fF of wiring capacitance, 157 fF of it to AVDD, 16 fF to VSS and 2.3 fF to PWRDNH. The macro
as it was before the shifter gives 223 fF (`signoff extract signoff/epigap_macro.toml epigap` on
commit 943259f).

The LEF abstract (build/lef/epigap.lef, CLASS BLOCK) gives the size, each pin's rectangles and an
obstruction over the rest of every metal layer used. The supply pins have two ports each, the strap
and the edge tab, and the TopMetal1 obstruction leaves the straps out. The LEF also carries the
antenna figures a chip's router needs. layout/epigap.py traces each pin's net through the flattened
macro with KLayout's own connectivity and prints the figures (below as `make gds` printed them
on commit d8338f8). The gate area is GatPoly over Activ,
and the diffusion area counts source and drain diffusion only.

| Pin | LEF figure | Area (um2) | Devices (cells/epigap_shift.spice, cells/epigap_mirror.spice) |
|---|---|---|---|
| TRIM0, TRIM1, TRIM2, FINE0, FINE1, PWRDN | ANTENNAGATEAREA | 0.875 each | the DVDD inverter (0.5/0.4 and 0.5/0.45 um) and the input NMOS (1/0.45 um) of the pin's shifter |
| VREF | ANTENNADIFFAREA | 3.97 | the output cascode's shared drain (two 10 um fingers, 3.80) and the VREF pull-down's drain (0.17) |

The cascode's drawn drain is 0.38 um long, so it is larger than the 3.4 pm2 of ad in the
schematic. signoff/epigap_macro.toml runs DRC, LVS of
the flattened macro against cells/epigap.spice and the leaves, extraction with wire resistance,
the LEF check, VREF after power-up at every corner (macro_vref) and the 100 kHz supply rejection
with 10 pF as a stretch row (macro_rejection_100k, a transient with a 10 mV sine on AVDD, because
a DC solution of the flat macro can land in the replica's zero-current state). Its planted fault,
tests/faults/macro_missing_via.patch, leaves out the Via2 from the core's Q3B riser to the B
track, and LVS refuses it.

The kit's density and antenna rules, which the sign-off's DRC leaves out, run in `make test`:
the antenna deck on every leaf and on the macro (doc/notes/antenna.md), and the density deck on a
test tile with the macro inside a filled seal ring (doc/notes/tapeout.md). The macro carries the
kit's no-fill marker on every fill layer over its outline, with holes in the Activ marker over the
devices (doc/failures/activ-nofill-extraction.md).
