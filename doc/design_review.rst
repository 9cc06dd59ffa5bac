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
     - startup at ss_cold. The planted fault of a kick that never releases is not built yet
       (signoff/pending)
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
     - Not built yet: the model and its unit bench (signoff/pending). The tc sweep at tt shows
       VREF rising 1.3 mV from 100 to 125 C at code 4, not yet traced to the leakage alone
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
     - Not built yet: the model (signoff/pending)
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
     - Not built yet: the layout (signoff/pending)
