# Antenna check

The sign-off's DRC leaves out the antenna rules, so `make antenna` runs the kit's own antenna deck
(rule_decks/antenna.drc, section 7.1 of the kit's layout rules) on every drawn leaf and on the
macro. tapeout/antenna.py calls the kit's run_drc.py with `--antenna_only` for one cell at a time,
reads the result database and fails on any violation. It also fails when a GDS, the deck or
klayout is missing, when a report cannot be read or lacks one of the deck's 31 rules, and when a
cell does not finish within 120 s.

## What the deck checks

The deck follows every gate (GatPoly over Activ) through Cont and the metal stack and divides the
connected area by the gate area. GatPoly over field may reach 200 times the gate area (Ant.a) and
Cont 20 times (Ant.c). The metal from Metal1 up to each level may reach 200 times on a net without
a diode and 20000 times with one (Ant.b, Ant.e), and the vias from Via1 up 20 and 500 times
(Ant.d, Ant.f). Source, drain or tap diffusion of more than 0.16 um2 in all on the net counts as
its diode, not only a drawn antenna diode. Ant.g to Ant.i check the size and well of drawn diodes.

Because the metal ratio is cumulative, a net that goes over the limit at Metal3 is also flagged at
Metal4, Metal5, TopMetal1 and TopMetal2, and once for every gate shape on it. The step prints each
marker with its rule, its place in um in the cell where the deck put it, the net named from the
layout's labels and the ratio.

## Results

From `make antenna` on commit d8338f8, the macro with its TopMetal1 straps:

| Cell | Violations | Run time (s) |
|---|---|---|
| epigap_core | 0 | 4.5 |
| epigap_mirror | 0 | 3.7 |
| epigap_replica | 0 | 4.6 |
| epigap_leak | 0 | 4.4 |
| epigap_startup | 0 | 3.8 |
| epigap_trim | 0 | 4.1 |
| epigap_shift | 0 | 3.3 |
| epigap (macro) | 0 | 5.9 |

The whole step takes about 34 s one cell at a time and 14 s with `--jobs 2`.

The planted fault tests/faults/antenna_long_wire.patch adds a Metal3 wire of about 300 by 0.5 um
to the TRIM0 input of epigap_trim, whose inverter gates have no diode. The step then fails with 10
markers, Ant.b from Metal3 to TopMetal2 on the NMOS and the PMOS gate of net TRIM0, at a ratio of
356.0. tests/test_antenna.py builds the patched and the unpatched cell in a temporary folder and
expects the first to fail on TRIM0 and the second to pass.

## Notes on the kit's runner

The deck takes its thread count from `--density_thr`, which defaults to every core even with
`--mp=1`. We pass `--density_thr=1` to keep the run on one thread.

The limits cannot be changed with `--drc_json`. The deck merges the given file under the kit's
default rule file, so the default values win for every rule that both files hold.
