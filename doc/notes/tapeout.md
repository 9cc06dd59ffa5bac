# Density test tile

The kit's density rules are a chip's rules. They set a global minimum and maximum per layer over
the whole chip and a minimum and maximum in every 800 by 800 um window. The macro is smaller than
one window and keeps chip fill out of its own outline, because the kit's no-fill marker (datatype
23 of every fill layer) covers it. That keeps the matched arrays and the extracted netlist as they
were simulated. The Activ marker leaves holes over GatPoly, the resistor bodies
(PolyRes), the npn emitters (Activ mask 1/20, TRANS, EmWind), because Magic reads the marker as
obstructed active wherever no Activ is drawn and then loses those devices in the extraction
(doc/failures/activ-nofill-extraction.md). The filler's own spacing to GatPoly and Activ keeps
fill out of the holes, which the step's outline check confirms. So instead of judging the macro alone, we build a test tile that stands for the
smallest chip around it and check that the tile meets every density rule with no fill inside the
macro.

## Tile

layout/epigap_tile.py draws the tile under `make gds`, after the macro, and writes
build/gds/epigap_tile.gds (not committed). The script places three things.

| Part | Placement | Source |
|---|---|---|
| Seal ring | EdgeSeal boundary (39/4) from 0 to 800 um in x and y | the kit's sealring PCell in SG13_dev, 750 um inside plus its 25 um edgeBox on each side |
| Macro | lower left corner at (288.25, 307.70) um, so it sits in the middle | build/gds/epigap.gds |
| Fill | inside the seal ring and outside every no-fill marker | the kit's filler.py in KLayout batch mode (Activ and GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) |

The kit's fill scripts fill only inside a seal ring, which is why the tile needs one. filler.py
finds its fill macros through the PDK variable, so the script runs it with PDK=ihp-sg13g2 whatever
the shell has. The density deck takes the EdgeSeal boundary as the chip area (640,000 um2) when
no prBoundary (189/0) is drawn. The macro's own outline is on 189/4, so it does not compete. The
tile takes about 4 s to build.

## Density step

`make density` runs tapeout/density.py. It runs the kit's density deck alone
(`run_drc.py --density_only --mp=1 --density_thr=1`) on the tile, reads the deck's log and result
database from build/density/tile, and prints every rule with its figure, its limit and the
margin. The step fails on any of these:

- a marker of any rule in the result database, or a figure outside its limit,
- a fill shape (datatype 22 of any fill layer) overlapping the macro's outline in the tile,
- a missing deck, kit, klayout or tile, a log or report that is missing or cannot be read, a rule
  that the step does not know or that the deck did not run,
- a deck run longer than 300 s, after which the run is stopped.

The deck's window rules (AFil.g2, AFil.g3, M1Fil.h to M5Fil.k) need care on this tile. The deck
asks KLayout for the windows outside the range, and KLayout (0.30.8) returns none at all when a
single window covers the layout. On the unfilled frame, for example, Activ is 3.1 % and the deck
reports no window. The tile is exactly one window, and the deck derives the window layers and the
global layers the same way over the same chip area, so the step judges each window rule against
the deck's global figure for that layer. The step fails if the tile is ever not exactly one
window.

The same deck then runs on the macro alone (build/density/macro), and the step prints the
macro's own density per layer for the datasheet. The deck uses the macro's extent as its chip
area there. The macro misses every chip minimum on its own, so these figures are printed and not
judged.

## Figures

From `make density` on commit d8338f8, with the TopMetal1 straps in the macro. The tile passes
every rule, with no fill inside the macro.

| Layer | Tile (%) | Chip limits (%) | Macro alone (um2) | Macro alone (%) |
|---|---|---|---|---|
| Activ | 37.465 | 35 to 55, windows 25 to 65 | 7527.18 | 18.24 |
| GatPoly | 21.129 | at least 15 | 2027.76 | 4.91 |
| Metal1 | 39.005 | 35 to 60, windows 25 to 75 | 3577.76 | 8.67 |
| Metal2 | 38.924 | 35 to 60, windows 25 to 75 | 3061.92 | 7.42 |
| Metal3 | 35.402 | 35 to 60, windows 25 to 75 | 3006.42 | 7.29 |
| Metal4 | 35.303 | 35 to 60, windows 25 to 75 | 2372.44 | 5.75 |
| Metal5 | 35.004 | 35 to 60, windows 25 to 75 | 453.60 | 1.10 |
| TopMetal1 | 36.474 | 25 to 70 | 2993.92 | 7.26 |
| TopMetal2 | 36.006 | 25 to 70 | 0.00 | 0.00 |
| LBE | 0.000 | at most 20 | 0.00 | 0.00 |

The slit rules (Slt.i) flag nothing on the tile.

Note that Metal3 to Metal5 sit just above the 35 % global minimum, and Metal5 by only 26 um2.
Inside the seal ring the kit's filler covers about 43 % of the open area on these layers, while
the band between the EdgeSeal boundary and the ring's inside (about 112,000 um2) holds only the
ring, and the macro adds little metal (almost none on Metal5). Every um2 by which the no-fill
outline grows therefore costs the tile about 0.43 um2 of metal, and the filler gives it up in
whole squares of 3 by 3 um. Growing the Metal4 and Metal5 no-fill markers by 0.5 um on every side
of the macro (on a scratch copy, not committed) took Metal5 to 34.933 % and failed M5.j. Any
change that grows the macro or takes Metal5 out of it should be expected to fail this tile. A
real chip is larger than one window, so the macro's share of it is smaller and the global
minimums are easier to reach there.

The tile's deck run takes about 3.3 s and the macro's about 2.9 s, most of it KLayout's start
before the deck's first line (the deck itself, reading the layout included, takes 0.6 and 0.3 s). The whole step takes
about 7 s on one core, and `make density`, which rebuilds every layout first, about 15 s.

## Planted fault

tests/faults/macro_metal3_fill.patch leaves the Metal3 no-fill marker out of the macro.
tests/test_density.py applies it to a copy of the project, runs `make gds` and the density step
there, and expects the step to fail on Metal3 fill alone. The filler then places 1079 Metal3 fill
shapes inside the macro's outline. The deck itself still passes (Metal3 at 36.970 %), so only the
step's own check of the outline catches the fault. The test takes about 20 s.
