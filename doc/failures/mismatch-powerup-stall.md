# Mismatch samples stalled in the power-up at QA

**Seen.** `make mc SEEDS=100` (spread at tt, 100 samples) gave 97 values. Samples 33, 36 and 83
stopped with "Timestep too small" between 5.97 and 6.00 us into the 10 us ramp, naming the first
unit of QA (xqa.xq1). Sample 33 ran to the end with a 10 ns step limit, or with gear integration,
and gave VREF = 1.0497 V, so the circuit itself starts. The spread deck run by hand with ngspice
over seeds 1 to 300 stopped 7 times, every time within those 30 ns and at QA. Of the first 40
seeds, 9 more were cut back at the same instant but recovered, 8 of them to a 12.5 ns step and
seed 14 to 50 fs.

**Cause.** The instant is set by the weak pull-up of the start-up cell, not by the replica. The
pull-up is five 0.3/50 um hv PMOS in series with their gates at VSS, and its inner nodes U1 to U4
have nothing but a 0.1 um2 junction of their own. As VDD rises, the devices turn on one after
another from the VDD end. When one of them inverts, the quasi-static PSP model takes about half of
its channel charge (73 fF of gate capacitance) from its drain, which is the next inner node, and
that node falls to about -5 V. It snaps back about a microsecond later, once the device above it
conducts enough to recharge it. The spread deck of sample 33 with a 10 ns step limit shows the
four snap-backs:

| Node | Lowest | Back above 0 V at | VDD then |
|---|---|---|---|
| U1 | -4.67 V | 2.99 us | 0.99 V |
| U2 | -5.32 V | 4.04 us | 1.33 V |
| U3 | -5.41 V | 5.06 us | 1.67 V |
| U4 | -4.59 V | 5.96 us | 1.97 V |

Each snap-back is the fastest event of the ramp, and the 100 ns steps of the op and spread benches
run into it unprepared. The last one, of U4, bends EN and through the kick follower the kick node,
just as the kick starts to lift the replica (KICK at 0.46 V, QA's node at 13 mV). QA's currents
are then still at the femtoampere level, and in about 2 % of the draws Newton never converges at
QA again, so the step falls below its limit. QA's area draws in the three samples are
unremarkable, and a step limit of 90 or 110 ns in place of 100 ns also lets sample 33 through.
Which draws fail depends on the step sequence, so a step limit or gear only moves the failure.

The -5 V swings are not silicon. A real 50 um channel fills from its source over the order of a
microsecond, and the kit's NQS model of the same stack alone on the 10 us ramp dips the inner
nodes to -0.39 V only. That model does not help the macro, though. With rfmode=1 on the five
devices, 44 of seeds 1 to 100 stalled at QA, at the NQS stack's own snap-backs near 3.2 and 4.55
us.

The stall of doc/failures/self-heating-stall.md (4 us, VDD 1.33 V) falls on the snap-back of U2.
With selft=1 on every npn13G2, seeds 1 to 60 stalled 8 times at 4.02 us and near 6.0 us with the
old pull-up, and not once with the fix below.

**Fix.** Each inner node of the pull-up is held to VDD by a 5 by 5 um MIM capacitor (xcu1 to xcu4,
about 38 fF, the size of xcen on EN), so the node follows the ramp the way EN does and the
turning-on device draws its charge from the capacitor. In the stack alone on the 10 us ramp the
inner nodes then stay above 0 V and track VDD. The DC current of the pull-up (0.12 uA at tt), the
release and the supply current do not change, and the capacitors can be placed over the stack. The
hand runs of the spread deck gave:

| Pull-up | Seeds | Stalls |
|---|---|---|
| as before | 1 to 300 | 7 |
| inner nodes held by the MIM capacitors | 1 to 300 | 0 |
| an ideal 27.2 Mohm resistor in its place (diagnostic only) | 1 to 200 | 0 |
| as before, selft=1 | 1 to 60 | 8 |
| inner nodes held, selft=1 | 1 to 60 | 0 |

With the capacitors, seeds 1 to 40 show no step cut in the ramp except at its end. In the hand
runs VREF moved by 4 uV at most against the old pull-up, over the 97 of seeds 1 to 100 that ran
both ways. The benches keep their 100 ns step limit. The same
`signoff sim signoff/epigap.toml spread --corner tt --samples 100` then gave 100 values, with
VREF = 1.04254 V on average and sigma/mean = 0.00310.
