Design review
=============

The plan was reviewed before design work by reviewers with no part in it, working concrete cases
through it by hand analysis. A second reading of the plan added the last two cases. Each row
names the bench or run of this project that covers it. Runs are ``signoff run
signoff/epigap.toml`` unless stated otherwise, and every figure there is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - QB's collector at VDD - \|VGS\| (2.1 to 2.4 V) is above npn13G2's vce_max of 1.6 V, and
       its avalanche current makes I0 follow VDD (41 dB at tt, 33 dB at ff_hot against 45)
     - high
     - hv NMOS cascodes on both replica collectors, MNB gated from MNA's diode so QB's collector
       sits at QA's. Project rows npn_vce_op and npn_vce_ramp hold every npn13G2's VCE to 1.5 V
     - psrr prints V(NB) and I0 at 2.7 and 3.6 V. op and startup print the highest VCE of every
       npn13G2 cluster
   * - 2
     - A kick on the gate line is multiplied 13 times into VREF, and SENSE on that line reads
       kick current as replica current
     - high
     - The kick enters the replica's QA branch at NA, below the mirror. SENSE is QB's collector,
       which only the mirror can feed. Cc from VREF to B lets Q3 follow fast rises of VREF
     - startup at every corner, 1 us and 1 ms, 0 and 100 pF, 2 ns steps on the 1 us ramp,
       collector_peak over the whole run
   * - 3
     - At ss_cold the supply pin never reaches 2.7 V through the source resistance, so the
       settling clock never starts and a stale value is reported
     - medium
     - The clock starts when the source's own ramp reaches 2.7 V. The settling time is the last
       exit from the 1 % band, and the run fails unless the final VREF is inside the
       vref_corners window with the kick off
     - startup at ss_cold. The planted fault kick_stuck (a sense device with its gate on VSS, so
       the kick never releases) is caught by op_kick_released: 3.30 V against 0.5 V at tt in
       ``signoff sim signoff/epigap.toml op --corner tt`` on a patched copy
   * - 4
     - QA and QB as 1 and 10 devices put 5.3 mV of spread on VREF through I0, 0.57 % in all
       against 0.5 %
     - high
     - QA 8 and QB 80 units, mirror units of 12.8/5.6 um (0.71 % sigma on 1:1 and 0.51 % on
       13:1 in char/mirror_match.py)
     - spread, 30 samples. A one-off ``signoff sim signoff/epigap.toml spread --samples 30`` on a
       copy with mm_ok=0 on every device of epigap_core gave sigma 1.88 mV (0.18 %) for the bias
       path alone
   * - 5
     - Q2's 80 collectors leak about 6.5 nA to substrate at 125 C and lift VREF by about 2 mV,
       which a model without it misses by more than 1 mV
     - medium
     - The model takes the substrate current from a unit bench, and the TC budget carries it
     - The model's npn13G2 block bench prints the substrate current, and its canceller block
       gives the current returned into B (case 19). model_agreement holds the model within 1 mV
       of the extracted core at every 5 C step up to 125 C at every corner, and hot_end_rise
       holds the rise from 100 to 125 C to 0.5 mV. Case 11 has the measured leakage
   * - 6
     - A 500 ohm trim switch drifts 6 ppm/C and moves the code step away from the model's
     - medium
     - Switches of 36/0.45 um, 85 ohm at ss, 2.7 V and 125 C
     - project row trim_switch_ron (trim_ron bench, ss_cold at 125 C). tc at ss_cold against
       the model's step waits for the model
   * - 7
     - NF(T) adds about +150 ppm/C to every VBE and delta VBE, so at R2/R3 = 3.6 only code 0
       reaches a low TC
     - high
     - R2 set so that code 4 is the zero-TC code at tt (R2f of 35 units, R3 of 12)
     - tc prints the box TC and chord slope of every code at each corner
   * - 8
     - IC1/IC2 is 9.4, not R2/R1, because Q1 and Q3 run at different densities, so the short
       VREF formula misses by 1.6 to 3.4 mV
     - medium
     - The model solves the node equations
     - tests/test_model.py solves a core by hand with unequal densities and checks the
       model's solver against it. model_agreement compares the model with the extracted core
       at every code and 5 C step at every corner
   * - 9
     - The loop, psrr and noise benches solve a DC point that may be the replica's zero-current
       state, where Q3 has no gain, the loop never crosses 0 dB and the figures look good
     - high
     - Each of these benches checks that VREF is inside the vref_corners window, the kick is
       off and the supply current is above 5 uA at its operating point, and fails otherwise. A
       loop gain that never reaches 0 dB is a failure, never 180 degrees
     - loop, psrr and noise at every corner
   * - 10
     - Q1 and Q3 in the two centre places of the 3 by 4 array put Q1's centroid half a pitch
       away from Q2's, so a linear gradient gives a Q1 to Q2 error
     - medium
     - Q1's and Q3's eight units are split over both centre places point-symmetrically, so that
       Q1, Q2 and Q3 share one centroid, and the layout script checks the centroids
     - ``make gds``: layout/epigap_core.py prints the three centroids and stops if any two differ
       by more than 0.05 of the unit pitch; all three are at (53.600, 21.330) um. DRC and LVS in
       signoff/epigap_core.toml

Review of the first circuit
---------------------------

The circuit that met every transistor row on the schematic was read and run again before the
core was drawn: its netlists, the tc curves, the start-up waveforms, the loop gains, a 100-seed
spread and a 16-seed trim run. The table keeps what that reading found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Q2's collectors leak 6.8 nA to the substrate at 125 C (tt). The current flows through R2
       and lifts VREF 1.3 mV from 100 to 125 C, which alone takes the tt box TC from about 10 to
       16.0 ppm/C and which the 27/100 C trim search cannot see
     - medium
     - A new cell, epigap_leak, copies the leakage with 20 dummy npn13G2 units and returns four
       times it into B through an hv PMOS mirror (doc/failures/q2-collector-leakage.md)
     - Project row hot_end_rise, VREF(125 C) - VREF(100 C) at the trimmed code at most 0.5 mV
       at every corner (tc). Planted fault leak_to_vref moves it to +1.36 mV at tt
   * - 12
     - Start-up margin at ss, -40 C is thin. On the 1 ms ramp the macro first comes up at 2.38
       to 2.40 V, and on the 1 us ramp it stays off for about 11 us after the source reaches
       2.7 V
     - medium
     - No change of the kick. Measured on the macro with the drawn core, both figures hold with
       margin: the macro first works at 2.385 V at ss_cold on the 1 ms ramp (1.886 V at tt,
       1.340 V at ff_hot), and the 1 us ramp settles within 12.7 us against the 50 us limit. The
       start-up cell changed only by the capacitors of case 13, which leave the release as it was
     - Project row start_supply_1m, the source voltage at which VREF first comes within 1 % of
       its final value on the 1 ms ramp, at most 2.5 V at every corner (startup).
       Figures from ``signoff sim signoff/epigap.toml startup --corner tt,ss_cold,ff_hot --at
       ramp=1e-3 --at cload=0``. The 1 us ramp at ss_cold over 10 fixed mismatch seeds
       (``--samples 10``, 0 pF), run once outside CI: every sample started, settling 12.05 to
       12.71 us, final VREF 1.0459 to 1.0511 V
   * - 13
     - Three of 100 mismatch samples at tt stopped the power-up with "Timestep too small" in QA
     - medium
     - The stall came from the start-up cell's weak pull-up: its inner nodes swung to about -5 V
       as each 50 um device turned on and snapped back later, and the last snap-back fell on the
       kick. Each inner node is now held to VDD by a 5 by 5 um MIM capacitor
       (doc/failures/mismatch-powerup-stall.md)
     - ``make mc SEEDS=100`` on the extracted core (``signoff sim signoff/epigap.toml spread
       --corner tt --samples 100``): 100 values, VREF 1.04254 V on average, sigma/mean 0.00310.
       Hand runs of the spread deck over seeds 1 to 300: 7 stalls before, none after
   * - 14
     - The trim search chose code 4 in 5 of 16 seeds at tt where code 3 was better, because the
       chord from 27 to 100 C misses the hot-end rise of case 11
     - medium
     - The rise is removed (case 11). The search moves to the model with the model's curvature
       and code step (case 21)
     - tc at tt over 16 fixed seeds on the extracted core, after the fixes of cases 11 and 13 and
       of doc/failures/tc-sweep-nodeset.md (``signoff sim signoff/epigap.toml tc --corner tt
       --samples 16``): all 16 ran, and the search picked each seed's best code in all 16 (code 3
       in 4 seeds, code 4 in 12; box TC 6.58 to 15.35 ppm/C). The capacitors of case 13 draw
       mismatch too, so a seed is not the same sample as in the run of the first circuit. The
       32-draw run of case 28 repeats it at every corner (doc/notes/trim.md)
   * - 15
     - The extraction gives every npn13G2 its nx alone, so the extracted core runs with the
       kit's default self-heating (selft=1), which once stalled 4 of 30 power-ups
     - medium
     - The benches run the extracted core with self-heating on. The stall once seen with
       self-heating fell on a snap-back of the pull-up's inner nodes (case 13); hand runs of the
       spread deck with selft=1 on every npn13G2 stalled 8 times in seeds 1 to 60 before the fix
       of case 13 and not once after it. The replica, the leakage dummies and the other schematic
       cells keep selft=0
     - Every bench of ``signoff run`` at every corner, spread with 30 seeds, and ``make mc
       SEEDS=100`` on the extracted core
   * - 16
     - The extraction renames the core's rppd, so a noise check that counts resistors by
       instance name finds only the replica's six and still passes
     - medium
     - The noise bench reads ngspice's expanded netlist, takes every device of model res_rppd,
       leaves out dummies with both ends on one net, fails below 64 resistors, and fails if any
       of them is missing from the noise list or silent
     - noise at every corner on the extracted core (64 resistors and 2 dummies)
   * - 17
     - A layout fault that breaks the build's own LVS is no catch, because a failed build
       catches nothing
     - low
     - ``make gds`` only draws and runs the centroid check, and the layout fault builds with it
     - layout_missing_via in signoff/epigap_core.toml, caught by lvs
   * - 18
     - A bench of the drawn core fed by a current source in place of the mirror puts an ideal
       source between the IP's analog blocks
     - medium
     - benches/core_op.sp includes the schematic bias, start-up, trim and leakage cells as deck
       text around the extracted core
     - core_vref in signoff/epigap_core.toml at every corner

Review of the leakage canceller
-------------------------------

The change of case 11 was reviewed before it was built, by a reviewer who got only the
specification, the plan and the change. The reviewer's decks ran on a core rebuilt from the
plan with ideal resistors and an ideal bias current, and on the cell itself at the kit's tt, ss
and ff corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A model that counts Q2's substrate current but not the canceller, or a drawn-core bench
       that leaves the cell out, is off by about 1.5 mV at 125 C and misses the 1 mV model row
     - medium
     - The reviewer proposed 80 times one unit's substrate current for the cell (within -0.8
       to +1.2 % in the reviewer's deck from 85 to 125 C at every corner). The model takes the
       cell's output from a block bench of the cell itself instead (leak.txt, B forced over 0.35
       to 0.95 V), which also carries the mirror's error. benches/core_op.sp and benches/loop.sp
       include the cell
     - core_vref in signoff/epigap_core.toml, and model_agreement at every corner
   * - 20
     - A row on \|VREF(125 C) - VREF(100 C)\| would fail at ff_hot, where the normal bow already
       gives -0.48 mV
     - low
     - The row is a signed upper bound on the rise, which is what leakage causes
     - hot_end_rise

The reviewer found the cell sound on start-up (the cascode keeps the mirror off while VREF is
low, and at most 7.5 nA reaches B through the drain capacitance during a 1 us ramp), on the Q3
loop (1.6 fF added at B and 3 fF at VREF, under 1 degree of margin), on supply rejection (43 pA
change over 2.7 to 3.6 V at ff, 125 C), on mismatch (ratio to Q2's leakage 1.006 with 2.9 %
sigma over 30 seeds at 125 C), on noise (116.20 against 116.21 nV/rtHz at 27 C) and on the VCE
of every npn13G2 (the dummies have none, and X stays below VREF).

Review of the model
-------------------

The model was checked against the extracted core at every corner while it was built, and its
trim search over the 16 mismatch seeds of case 14.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The trim search that matched the 27/100 C chord at code 4, plus the model's code step, to
       the chord of a centred parabola with the model's curvature chose code 4 where code 3 was
       better in 3 of 16 seeds at tt (seeds 5, 8 and 11: 20.0, 20.8 and 21.1 ppm/C against 14.7,
       14.4 and 14.3), because VREF(T) is not quite a parabola
     - medium
     - The search takes the code with the lowest predicted box TC: the model's curve at each code,
       tilted by the difference between the measured and the model's chord at code 4. It uses
       the same two measurements (doc/notes/trim.md, doc/failures/trim-search-parabola.md)
     - tc at tt over 16 fixed seeds on the extracted core (``signoff sim signoff/epigap.toml tc
       --corner tt --samples 16``): the search picked each seed's best code in all 16 (code 3 in 4 seeds), and its
       predicted box TC was within 0.8 ppm/C of the circuit's in every seed
   * - 22
     - I0 interpolated towards a bias block point at the supply made the model 0.66 mV off at
       ss_cold, code 7, 125 C, the only case with VREF above 1.08 V
     - medium
     - The bias block sweeps VREF over 0.94 to 1.14 V, and the model refuses an operating point
       outside a sweep
       (doc/failures/model-bias-table.md)
     - model_agreement at every corner, all eight codes, against the extracted core
   * - 23
     - A model that took its unit counts from the netlist would follow a slip in the drawn core
       and agree with it
     - medium
     - The counts are constants of the model, and tests/test_model.py checks them against the
       schematic
     - Planted fault r3_short_tap, a VSS tap drawn two units early on R3 (built by ``make gds``):
       model_agreement 72.4 to 75.3 mV at the three corners, model against the patched extracted
       core (faults of ``signoff run signoff/epigap.toml`` in the CI run of commit 6cab193)
   * - 24
     - At ff_hot the solver reported poor progress on a sensitivity step although its residual
       was 2e-15 V, and the bench stopped
     - low
     - The residual decides, at 1e-9 in V and uA (doc/failures/model-solver-stop.md)
     - model at ff_hot

Review of the modes and the whole macro
---------------------------------------

The three additions beyond the specification (power-down with a defined wake-up, curvature
correction with a fine trim, the whole macro drawn) were reviewed before they were built, by a
reviewer who had no part in them. The reviewer worked the curvature budget from the measured tc
curves and ran the power-down sequence at ss_cold with 100 pF on the circuit of the time, with the
power-down devices added by hand. The tc case below was found in runs outside the project's seeds
at the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The trimmed slope sits on the 3-bit code grid (34 uV/K a code), so with the bow the best
       worst corner is 6.3 to 8.4 ppm/C and a 5 ppm/C target cannot be met at every corner
     - medium
     - Two fine trim bits, FINE1 and FINE0, on half-unit and quarter-unit segments of R2, the
       3-bit ladder unchanged, and a project row of 8 ppm/C at every corner
     - box_tc_trimmed (8 ppm/C) at every corner on the extracted core with the search's codes:
       3.04 to 4.15 ppm/C in the CI run of c29874c; tc at tt over 16 mismatch draws outside CI
       (doc/notes/curvature.md)
   * - 26
     - A full T^2 correction sized on the cold side adds about 0.86 mV from 100 to 125 C and
       breaks hot_end_rise
     - medium
     - The rhigh fraction of R3 is sized against the box TC and hot_end_rise together, with the
       same split in RB, and a T ln T current into E2 as the alternative
     - Two rhigh units are 5 % of R3 and one is 5 % of RB (doc/notes/curvature.md). hot_end_rise
       0.06 to 0.34 mV, box_tc 3.04 to 4.15 ppm/C and model_agreement 0.30 mV at every corner on
       the extracted core, in the CI run of c29874c
   * - 27
     - The noise bench counted only rppd and stopped below 64 of them, so an rhigh in R3 would
       stop it and rhigh's own noise would never be checked
     - medium
     - The noise bench counts every kit resistor (rppd, rhigh, rsil) by its model in the expanded
       netlist, requires exactly the counts that the model's unit constants give
       (tests/test_model.py ties them to the schematic), and fails if any of them is missing from
       the noise list or silent
     - noise at every corner on the extracted core: 70 rppd and 3 rhigh counted, each heard in the
       noise list, in the CI run of c29874c
   * - 28
     - The tc bench's operating point failed on 2 of 48 mismatch draws outside the project's seeds
       ("Timestep too small" in QA at the first point of a sweep, or a transient operating point
       with the kick on), so a user who runs the trimmed TC over mismatch meets a crash
     - medium
     - Newton never converges from the nodesets here (it did with the leakage dummies deleted,
       as a diagnostic), so gmin stepping decides where a sweep starts. The nodesets also set the
       two nets that the power-down pin added. A code is accepted only as one smooth running state
       whose sweeps agree where they meet, and is otherwise swept alone from five other starts
       (doc/failures/tc-sweep-operating-point.md)
     - The two failing draws rerun by hand with the new command. ``signoff sim
       signoff/epigap.toml tc --corner tt,ss_cold,ff_hot --samples 32`` outside CI: 86 of 96
       draws ran, and the ten that stopped at ff_hot all ran by hand with the final bench in
       copies of their run folders (doc/notes/trim.md)

The reviewer also ran the power-down sequence and found it sound: with PWRDN tied to the supply
during a 1 us ramp nothing started, the supply current fell to tens of pA, and the wake at ss_cold
with 100 pF took 18.3 to 23.3 us against 30 us. The wake bench now runs that sequence at every
corner with 0 and 100 pF, with the 1 us pulse and the power-down current at tt that the reviewer
did not run, and holds each figure to a project row (doc/notes/wake.md). The LEF, the assembly's
DRC and CI time with the new configurations are covered by the macro's configuration and the CI
run of 5a06665 (doc/notes/layout.md).

Found while building the correction and drawing the macro
---------------------------------------------------------

These cases were not in any review. They turned up in runs of this project while the curvature
correction, the fine trim and the drawn leaves were built, and each has a failure note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Fine switches as wide as the coarse ones couple supply ripple into R2 through their gates,
       and the 100 kHz rejection fell to 29.2 dB (doc/failures/fine-switch-supply-coupling.md)
     - medium
     - Fine switches at a quarter of the coarse width, with their Ron in the model and the row
       fine_switch_ron
     - rejection_100k at every corner, fine_switch_ron at ss, 2.7 V, 125 C, in the CI run of
       5a06665
   * - 30
     - Once the leaves are extracted, the planted faults that patch their schematics no longer
       change what is simulated, so a fault would go uncaught for the wrong reason
     - high
     - Each of the four is a patch of its leaf's layout script, built by ``make gds``, and LVS of
       the leaf refuses each one
     - The five faults of signoff/epigap.toml caught in the CI run of 5a06665
   * - 31
     - Extracted leaves drop the unit cells, the names of unlabelled inner nets and the names of
       devices, which the benches probe (doc/failures/extracted-leaf-probes.md)
     - high
     - Unit cells listed for the model's block decks, every probed inner net labelled in its
       layout, and the pull-down's off current taken from a copy of the device
     - Every bench of signoff/epigap.toml on the extracted leaves in the CI run of 5a06665
   * - 32
     - Parallel fault builds race on a fixed file that the kit's PCell library writes in the
       temporary folder (doc/failures/gds-temp-race.md)
     - medium
     - ``make gds`` gives the library a temporary folder inside its own checkout
     - The five layout-built faults in the CI run of 5a06665
   * - 33
     - The macro alone cannot pass the kit's density rules. The kit's fill scripts fill only inside a
       seal ring, and even filled with the matched arrays kept clear the macro stays under the
       global minima of Activ, GatPoly, Metal1 to Metal5 and TopMetal1
     - medium
     - The macro carries the kit's no-fill marker over its outline, and a test tile (the macro in an
       800 by 800 um frame with the kit's seal ring and filler) is judged by the kit's density deck
     - The density step on the tile in ``make test`` (tapeout/density.py, doc/notes/tapeout.md):
       every rule met and no fill inside the macro, and its planted fault macro_metal3_fill
       (tests/test_density.py) fails it, in the CI run named in the README
   * - 34
     - Power straps cannot both be crossed by a chip's TopMetal2 grid and count toward a macro
       density, because a TopMetal2 strap needs an obstruction that blocks the grid's stripes
     - medium
     - Straps on TopMetal1, TopMetal2 left empty with no obstruction, the macro's own density only
       reported
     - The LEF check of signoff/epigap_macro.toml (AVDD, DVDD and VSS pins on their TopMetal1
       straps, every metal under a pin or an obstruction, no TopMetal2 shape or obstruction) with
       DRC and LVS of the strapped macro, and the tile of row 33, in the CI run named in the README
   * - 35
     - An RC filter on the trim switches' gate supply leaves the DC rejection where it is. The
       inverters draw no static current, so at DC the filtered line equals AVDD and the closed fine
       switch's gate still moves 0.9 V from 2.7 to 3.6 V (75.7 dB at ff_hot against 80)
     - medium
     - Gates from a level that does not depend on AVDD, made from I0 and RC-filtered, with the
       switches resized for their Ron rows at that level
     - Not built yet (signoff/pending, margins_noise_psrr)
   * - 36
     - Raising the mirror's gate area alone cannot take the noise at ss, 2.7 V, 125 C to
       170 nV/rtHz. With the diode device silent the rest still gives 175.8 nV/rtHz, and the area
       needed would take the macro far over 0.05 mm^2
     - medium
     - Core currents up to the 30 uA cap first, then every mirror unit degenerated with rppd, in a
       0.06 mm^2 budget
     - Not built yet (signoff/pending, margins_noise_psrr)
   * - 37
     - A 1.2 V PWRDN still reaches the start-up cell if only the mirror's inverter is shifted. Its
       series PMOS keeps about 2.1 V of gate drive and its clamp stays on, so about 0.1 uA flows
       through power-down against the 50 nA row at tt
     - high
     - The AVDD-level copy of PWRDN from epigap_shift drives every PWRDN port (the mirror's inverter
       and VREF pull-down, the start-up cell's series device and clamp)
     - pd_current_typical with PWRDN from a DVDD-level source through 1 kohm (benches/wake.sp), and
       sequence_pd_vref, in the CI run named in the README
   * - 38
     - With AVDD ramping and DVDD at 0 V both input devices of every shifter are off, so the
       cross-coupled pairs rise with AVDD and every copy reads the same level, never the default
       state, until a detector node charged by a few nA acts. The sequencing bench alone would
       judge only the final VREF
     - high
     - The detector node DET is held to AVDD by a MIM capacitor, so the force devices take the
       default state from the first volts of the ramp. The 1 us and 1 ms start-up ramps run with
       DVDD at 0 V as well
     - startup_settling_no_dvdd and collector_peak_no_dvdd at every corner, dvdd_off_vref and
       sequence_read, in the CI run named in the README
   * - 39
     - Documents gave each fine step a quarter of a coarse step; the closed fine switch and its
       wiring sit across the segment
     - low
     - The documents say less than a quarter
     - No bench prints a fine bit's TC step
