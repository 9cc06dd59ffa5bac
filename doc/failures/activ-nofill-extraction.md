# The Activ no-fill marker hid devices from the extraction

**Seen.** With the kit's no-fill marker drawn over the whole macro on every fill layer, LVS of
the macro failed: Magic found no npn13G2, rppd or rhigh in the layout (0 against 6, 9 and 2 in
the schematic, parallel ones as one), and the macro's benches lost their probed nets.

**Cause.** Magic's technology for the kit reads Activ.nofill (1/23) as obstructed active wherever
no Activ (1/0) is drawn. That type replaces the poly wires, the resistor bodies (drawn on PolyRes)
and the npn emitters (on the Activ mask layer 1/20) in the extraction. The other fill layers'
markers (datatype 23 of GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) did no harm.

**Fix.** The Activ marker covers the outline less GatPoly, PolyRes, the Activ mask, TRANS and
EmWind (layout/epigap.py). The kit's Activ filler keeps its spacing to GatPoly and Activ, so no
fill can land in those holes, and the density step's check of the macro's outline on the test tile
finds no fill inside (doc/notes/tapeout.md). LVS matched again and `signoff run
signoff/epigap_macro.toml` ended SIGNOFF PASS on commit d8338f8.
