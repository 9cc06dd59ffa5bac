# Benches lose their probes once the leaves are extracted

## What we saw

With the drawn replica, leak, start-up, trim and mirror listed in signoff/epigap.toml, the tc and
model benches stopped at their first block deck ("unknown subckt: epigap_runit"), and a fault
planted in the start-up layout renamed EN to a net named by its position (net_1_34_n3_18), which
the op, wake and tc benches probe as xdut.xstartup.en.

## Causes

Three things that the schematic cells gave for free are gone from an extracted netlist:

- The unit cells epigap_npn8, epigap_runit and epigap_hunit were in the netlist only because the
  schematic core and replica instantiated them. The model's block decks instantiate them on their
  own, so they went missing once both cells were extracted.
- An inner net keeps its schematic name only where the layout labels it. The benches probe EN, U1
  to U5 and SM in the start-up cell, XA, XC and EB in the replica, X and Y in the canceller, and
  RUN, VOC and NAC in the mirror, and benches/state.inc sets several of them as nodesets.
- Devices are renumbered, so @n.xdut.xbias.xmirror.xmoc... and @n...xmdown... no longer name
  anything. The psrr bench printed I0 from the first and the wake bench took the pull-down's off
  current from the second.

## Fixes

The tc and model benches list the three unit cells among their cells. Every inner net that a bench
probes is labelled in its leaf's layout script, and the extracted netlists were checked for the
names. The psrr bench no longer prints I0, and the wake bench measures the off current of a copy of
the pull-down (the same device, gate at VSS, drain held at VREF through a 0 V source), which is
the same figure as before: 6.8 pA at ff_hot.
