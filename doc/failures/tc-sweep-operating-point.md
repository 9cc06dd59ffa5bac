# A tc sweep that still missed its operating point under mismatch

**Seen.** With the nodesets of doc/failures/tc-sweep-nodeset.md in place, mismatch draws outside
the project's seeds still stopped the tc command:

| Command | Sample | Where | What |
|---|---|---|---|
| `signoff sim signoff/epigap.toml tc --corner tt --samples 16 --seed 2` | 20014 | code 6, first point (25 C) of the 25 to 125 C and 25 to -40 C sweeps | gmin and source stepping failed, then the transient op stopped with "Timestep too small" in xqa.xq1 |
| `signoff sim signoff/epigap.toml tc --corner ss_cold --samples 16 --seed 2` | 20009 | code 5, 25 to 125 C | gmin and source stepping failed, and the 10 us transient op ended with the kick still on, which the state check refused |

The other 30 samples ran. In every log of both runs, Newton from the nodesets failed at the first
point of each of the 24 sweeps, and dynamic gmin stepping took over.

**Cause.** Newton from the nodesets cannot converge in this netlist, so the nodesets only steer gmin
stepping, and where the stepping lands is close to chance. We ran the decks by hand with ngspice to
show this:

- At tt, code 4 and 27 C, with the DC solution itself given as nodeset on every node and gmin
  stepping, source stepping and the transient op switched off, `op` stopped after its iteration
  limit although no node moved between the last two iterations. With the 20 leakage dummies of
  epigap_leak deleted (a diagnostic only) it converged at once.
- A lone npn13G2 (selft=0) that is off fails the same way: collector, base and emitter joined on a
  source at 0, 0.56 or 1 V, or the collector at 0.3 V with base and emitter at 0 V. A diode-connected
  unit converges. Dynamic gmin stepping solves the off unit, while gshunt up to 1e-4 S and spice3
  gmin stepping do not. Why ngspice's VBIC does this was not isolated.
- Dynamic gmin stepping sets every node to 0 V and starts with 1e-3 S from every node to ground
  (ngspice's source and its debug trace). The nodesets act only in its first steps, and its later
  step sizes depend on iteration counts, so a small change of the start changes the path.

One sweep of each failing sample, rerun alone with a single change of the nodesets:

| Sample and sweep | Nodesets | Result |
|---|---|---|
| 20014, code 6, 25 to 125 C | the 20 nets of the bench, code-4 power-up (as before) | failed as in the run, after 5 minutes |
| | the 20 nets, code-6 power-up | ran |
| | every node, code-4 power-up | ran |
| | every node, code-6 power-up | ran |
| | every node above 1 mV, code-6 power-up, noopiter | failed |
| | every node above 1 mV, code-4 power-up, noopiter | ran |
| 20009, code 5, 25 to 125 C | the 20 nets, code-4 power-up (as before) | failed as in the run |
| | the 20 nets, code-5 power-up | failed |
| | every node, code-4 power-up | ran |
| | every node, code-5 power-up | ran |
| | the 20 nets and every npn13G2 substrate node (code 4) | ran |
| | the 20 nets and every npn13G2 thermal node (code 4) | ran |
| | the 20 nets and every rppd thermal node (code 4) | failed |

No set of nodes explains both samples, and the history of the deck matters as well: with the change
tried below, the cold sweep of code 5 in sample 20009, run after the trim and hot sweeps of the same deck,
ended with VREF at 1.29 V and the kick on.

Sample 20009 shows a second problem at code 5. In the run and by hand, the 25 to 125 C sweep went on
from its first point with VREF alternating between about 1.06 and 1.08 V from one point to the
next, and (by hand) the leakage mirror's Y node between 2.13 and 2.08 V, while EN stayed low. The state check
passes such a sweep. The cause was not isolated.

**Tried.** We had the tc command power up every code on its own (40 us from 0 V at 25 C, after
which only the leakage canceller's X and Y still move, by tens of mV), write every node with
`wrnodev`, and run the three sweeps of each code in a deck of its own with every node as nodeset.
The sweeps skipped the plain Newton attempt (`.option noopiter`), which cannot converge here. With
every node set, one code-4 trim sweep then took 9.4 s in place of 13.0 s and gave the same VREF.

| Run | 20 nets, code-4 power-up | Every node, power-up of each code |
|---|---|---|
| `signoff sim signoff/epigap.toml tc --corner tt`, figures | code 4, box_tc 9.748, tc_code7 97.477 | the same, except tc_code7 97.478 |
| the same, time | 99 s | 239 s |
| `signoff sim signoff/epigap.toml tc --corner tt --samples 16 --seed 2` | 15 of 16 ran, 20014 failed | 15 of 16 ran, 20006 failed |
| sample 20014 at tt | failed | ran: code 4, box_tc 12.691, model_box_tc 13.488, hot_rise 0.0904 |
| sample 20006 at tt | ran: code 4, box_tc 9.181 | failed, code 0, 25 to 125 C, VREF 0.948 to 1.026 V |
| sample 20009 at ss_cold, by hand | failed | failed, code 5, 25 to -40 C, VREF 1.29 to 1.37 V with the kick on |

In sample 20006, gmin and source stepping failed at the first point of code 0, the transient op
gave the start, and the sweep went on alternating as in sample 20009. Every nodeset also slows the
start of each sweep, because ngspice clears the matrix row of each set node in every load of the
nodeset phase. In the code-4 trim sweep the matrix load time grew from 0.8 s with the 20 nets to
12.2 s with every node.

**Fix.** The bench no longer trusts a single start. The first attempt is unchanged: every code in
one deck from the 20 nets of the code-4 power-up, which is what ran on the project's seeds. A code
is then accepted only if each of its three sweeps is the running state at every point, VREF bends
by at most 2 mV between neighbouring 5 C steps (the bow and the hot-end rise give tens of uV), and
the sweeps agree within 0.2 mV where they meet (25 C for the hot and cold sweeps, 27 and 100 C for
the trim sweep against the curve). A code that misses any of this, or every code after an error in
that deck, is swept again in a deck of its own, from each of five starts in turn until one is
accepted: the state nets from a power-up at that code, the same with sweeps from the far ends,
every node (written by ngspice's `wrnodev`) from the code-4 power-up, every node from a power-up
at that code, and the same with sweeps from the far ends. The bench fails only when
all five are refused, and it prints how many codes it swept alone (codes_swept_alone). The same
draw is kept throughout, only the numerical start changes.

The failing draws were rerun by hand with the bench's new command in copies of their run folders
(their own header and netlist, so the same circuit and draw as when they failed):

| Sample | Before | With the fix |
|---|---|---|
| 20014, tt | failed at code 6 | the first deck failed, every code swept alone from its own power-up, code 4, box TC 12.691 ppm/C, hot rise +0.09 mV |
| 20009, ss_cold | failed at code 5 | code 5 refused (kick on in its hot sweep) and swept alone, first start refused, every node from the code-4 power-up accepted, code 3, box TC 11.632 ppm/C |
| 20006, tt | ran | ran without a second start, code 4, box TC 9.181 ppm/C as before |

The power-down pin then added two nets that the nodesets did not set: U5, the pull-up's node
above its series device, and the inverter output RUN in the mirror. A first run of 32 draws at
each corner (`signoff sim signoff/epigap.toml tc --corner tt,ss_cold,ff_hot --samples 32` on
commit c1e3f27) was stopped after 71 of 96 draws. Five of them had needed the fallback, and two
(tt sample 24 and ss_cold sample 4) were refused from every start at code 4. U5 is an inner node
of the pull-up like the four of doc/failures/tc-sweep-nodeset.md, so both nets joined the
nodesets. With that change alone the two refused draws, rerun by hand in copies of their run
folders, ran on the first attempt (code 4 and 11.025 ppm/C at tt, code 3 and 6.785 ppm/C at
ss_cold). The fallback also gained starts whose sweeps begin at the far ends (100, 125 and
-40 C), so that gmin stepping starts from another temperature.

The final 32-draw run at each corner (doc/notes/trim.md) then showed a third way to stop: at
ff_hot eight draws stalled in the code-4 power-up itself, with "Timestep too small" in QA or Q1
just after the 10 us ramp, as the kick was released. The same power-up decks ran with a 50 ns
step limit in place of 100 ns, so the bench now repeats a stalled power-up at 50 and then 20 ns.
Which device term stalls was not isolated; doc/failures/op-crossing-timestep.md is the same
stall in the op bench at ff, 3.6 V, -40 C.

On the project's own seeds at the three corners (`signoff sim signoff/epigap.toml tc --corner
tt,ss_cold,ff_hot`) no code needed a second start and the figures did not change. A draw that
needs the fallback takes a few minutes longer (20014 took about 8 minutes in place of 2).

A lone npn13G2 shows the same trouble. With every terminal at 0 V and gmin and source stepping
off, its operating point came from the transient op, with 0.42 mA through a device that has no
bias (selft=0), or failed with "Timestep too small" (selft=1). With the default stepping it gave
0 A. The leakage dummies of epigap_leak are such devices. Since Newton converged at once with them
deleted, a canceller without off npn13G2 units may let every sweep start from its own power-up.
That changes a matched cell and its model, and it was not tried. The model bench's macro sweep (epigap/units.py) still starts every code from one
deck and was not given the fallback, because it runs on the project's seeds only.

The model bench's power-up before that macro sweep then met the same stall. In the CI run of
8d4a313, with every leaf extracted, the planted fault r3_short_tap stopped it at ff_hot
("Timestep too small" at 10.7 us in Q1), so model_agreement had no value there and the fault was
not counted as caught. The retry at 50 and 20 ns now lives in epigap/spice.py
(powerup_state_retried) and serves both benches; with it the fault reads 69.9 mV at ff_hot.
