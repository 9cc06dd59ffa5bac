# Core model (epigap/model.py)

The model solves the DC node equations of the core at each temperature, with device data that the
model bench simulates at the same corner a few seconds earlier. It does not use the short bandgap
formula, because Q1 and Q3 run at different current densities (near 2 uA and 0.5 uA a unit), so
IC1/IC2 is not R2/R1.

## Equations

Seven unknowns: VREF, VA, VB, VE2 and the per-unit collector currents I1, I2, I3 of Q1 (8 units),
Q2 (80) and Q3 (8). With IB(VBE) and Isub(VC) of one unit, the equations are

    VA        = VBE(I1, VCE = 0)
    VA - VE2  = VBE(I2, VCE = VB - VE2)
    VB        = VBE(I3, VCE = VREF)

    node VREF:  I0(VREF) = IR1 + IR2 + 8 (I3 + Isub(VREF))
    node A:     IR1      = 8 (I1 + IB(VA) + Isub(VA)) + 80 IB(VA - VE2)
    node B:     IR2      = 80 (I2 + Isub(VB)) + 8 IB(VB) - Icancel(VB)
    node E2:    VE2 / R3 = 80 (I2 + IB(VA - VE2))

with IR1 = (VREF - VA)/R1 and IR2 = (VREF - VB)/R2. The unit device is

    VBE(IC, VCE) = NF VT ln(IC / (IS (1 + VCE/VAF))) + RE IC
    IB(VBE)      = IBS exp(VBE / (NB VT))
    Isub(VC)     = Isub0 + Gsub VC

R1, R2 and R3 are sums of resistor units, each at its own mean voltage. R3 is 12 rppd units above
two rhigh units at VSS. R2 at a setting (coarse code, fine code) is 35 fixed units plus the coarse
segments of 1, 2 and 4 units whose bits are 1 and the fine segments of a quarter and a half unit
(four and two units in parallel) whose bits are 1; a segment whose bit is 0 is in parallel with
its closed switch's Ron(VB). I0(VREF) is the bias cells' output into a forced VREF, so the
mirror's output conductance is in it, and Icancel(VB) is the leakage canceller's output into a
forced B. scipy's hybr solves the seven equations, starting each temperature from the last.

The unit counts (Q1 8, Q2 80, Q3 8, R1 4, R2 35 + 4 + 2 + 1 with the fine segments of 4 and 2
parallel units, R3 12 rppd and 2 rhigh, and QA 8, QB 80, RB 6 rppd and 1 rhigh in the replica)
are constants of the model, and so are the mirror's 13 output units and its unit of 12.8 by
5.6 um. tests/test_model.py checks them against the schematic, so that a slip in the drawn
circuit shows as a disagreement instead of being followed.

## Block benches

epigap/units.py writes and runs one deck per block through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so the kit's corner and the extracted core's own instance parameters are used. Each block is a
file in the run folder, with a title line, column names and one row per point. The model reads
the files back and refuses a missing or garbled one.

| File | Block | Sweep |
|---|---|---|
| npn.txt | one npn13G2, Nx = 1, as instantiated in the extracted core | VBE 0.3 to 1.0 V by 2 mV, VCE 0, 0.3, 0.6, 0.9, 1.2 V |
| rppd.txt | one epigap_runit | mean voltage 0.05, 0.5, 0.8, 1.1 V |
| rhigh.txt | one epigap_hunit | mean voltage 0.005, 0.05, 0.1 V |
| switch.txt | epigap_trim, all five switches closed, 1.6 uA down the chain | B at 0.4 to 1.0 V |
| bias.txt | epigap_bias and epigap_startup, VREF forced | VREF 0.94 to 1.14 V |
| bias_noise.txt | the same, VREF held through 1 ohm, .noise | 10 Hz to 1 MHz at the corner temperature |
| leak.txt | epigap_leak, VREF at 1.04 V, B forced | B at 0.35 to 0.95 V |
| mirror.txt | epigap_bias and epigap_startup, VREF forced at 1.04 V, gm/ID of the output units and of MA over all their fingers | temperature only |
| macro.txt | the whole macro, for the comparison only | every coarse code at fine code 2, every fine code at coarse code 4 |

Every temperature sweep is -40 to 125 C in 5 C steps. The fits are linear least squares per
temperature: NF, IS and RE from the VCE = 0 sweep over 1 nA to 10 uA a unit, VAF from IS at the
five VCE values, NB and IBS from the base current, and the substrate current as a straight line
in the collector voltage below 1 uA. I0, Icancel, Ron and the resistor units are parabolas through
their points, because piecewise-linear data would put kinks into the equations. The model refuses
an operating point outside a block's sweep instead of extrapolating.

## Trim

The model bench and the tc bench take VREF at 27 and 100 C at the default codes (coarse 4, fine 2)
from the circuit, as a production trim would, and nothing else of the circuit. The model solves
VREF(T) at all 32 settings, tilts each curve by the difference between the measured chord and the
model's chord at the default codes, and picks the setting whose tilted curve has the lowest box
TC. A first search that matched the chord to a centred parabola's missed the best code in 3 of 16
mismatch seeds (doc/failures/trim-search-parabola.md).

## Spread and noise

The spread is the root sum of squares of VREF's sensitivities, each solved by the model, times the
kit's mismatch sigmas read from its model files:

- the npn13G2 area (10 % an instance, so 10 %/sqrt(n) for a cluster of n) for Q1, Q2 and Q3, and
  for QA against QB in the replica, which moves ln I0 by their VBE difference over VT ln 10
- the sg13_hv_pmos threshold (4.5 mV um) and current factor (0.4 % um) over the root of the
  area of a mirror unit, for MD, MA and the 13 output units
- the rppd sheet resistance (1.5 % over the root of the unit's area in um2) for R1, R2, R3 and
  RB, and the rhigh sheet resistance (5 % over the root of its area) for the rhigh units of R3
  and RB.

The mirror and RB act on VREF through I0, so their terms use the same dVREF/d ln I0 as the
replica's (0.115 V at tt). MA copies MD's current into QA. An error of that copy moves the
replica's VBE difference by VT times the error, so ln I0 takes k = 1/ln 10 = 0.434 of it. The
output units copy MD's current into VREF directly. A threshold draw of MD moves the gate line
under both copies, so with g_out and g_copy the gm/ID from mirror.txt and sigma_vt, sigma_beta
the sigmas of one unit,

    var(ln I0) = sigma_vt^2 ((g_out + k g_copy)^2 + g_out^2 / 13 + (k g_copy)^2)
               + sigma_beta^2 ((1 + k)^2 + 1/13 + k^2)

At tt and 25 C both gm/ID are 8.02, so the mirror puts 0.65 % on I0 and 0.75 mV on VREF. The
cascodes, the trim switches, the leakage canceller and QC are not in the model, because each
puts under 20 uV on VREF. Nor are the resistors' width and length draws (smm_w and smm_l of
r3_cmc), which add about a fifth to the resistors' 0.3 mV.

The noise at 1 kHz is the collector and base shot noise of the three clusters, the thermal noise
of R1, R2 and R3, and I0's current noise from bias_noise.txt, each through its DC transfer to
VREF from the model. Flicker noise of the npn13G2 and the rppd units is not in the model.

## Results

The figures are from the model bench (`signoff sim signoff/epigap.toml model -j 2`) and the noise
bench (`signoff sim signoff/epigap.toml noise -j 2`) at commit 792f037, against the extracted
leaves. The error is the largest over the eleven swept settings and all 34 temperatures. The
circuit's box TC is the macro sweep's at the model's setting, which at ss_cold is not among the
swept ones.

| Corner | Largest error | Setting, model / best swept | Box TC, predicted / circuit | Spread, model | Noise 1 kHz, model / circuit |
|---|---|---|---|---|---|
| tt | 0.293 mV | 4, 2 / 4, 2 | 4.61 / 4.16 ppm/C | 0.00315 | 160.9 / 163.1 nV/rtHz |
| ss_cold | 0.244 mV | 3, 3 / 3, 2 | 3.02 ppm/C / not swept | 0.00316 | 144.6 / 145.9 nV/rtHz |
| ff_hot | 0.317 mV | 4, 3 / 4, 3 | 3.43 / 3.53 ppm/C | 0.00315 | 182.3 / 185.6 nV/rtHz |

At tt the model's VREF is 0.12 to 0.29 mV above the circuit, and the error grows with the code
and the temperature. We have not traced it further; it is within the 1 mV of the model_agreement
row at every corner.

The fitted unit at tt has NF 1.012 at -40 C and 1.040 at 125 C, RE near 30 ohm, VAF 114 V at
-40 C falling to 84 V at 125 C, and a substrate current of 85 pA a unit at 125 C. Below about
60 C the substrate current is ngspice's gmin floor (0.7 pA at 0.7 V), which the macro's own runs
carry as well.

## Spread against the mismatch seeds

At tt the model gives 0.00315, and so does the circuit over 200 seeds. The vref_spread row's 30
seeds give 0.00254 (2.61 mV at a mean of 1.0270 V). A sigma from 30 samples scatters by about
13 %, and these 30 happen to draw low. For example, the mean area of Q1's eight units has a sigma
of 2.87 % over them, against the kit's 3.54 %.

To see where the spread comes from, we ran the 30 seeds again with only one block drawing
mismatch and every other device nominal. The runs add up seed by seed: their sum differs from the
full run by 36 uV rms. For the npn clusters and the mirror we also printed each seed's drawn areas
and thresholds and put them through the model's sensitivities. That column agrees with the circuit
within about 2 %. The model's sensitivities are therefore right, and its column with the kit's
sigmas differs from the circuit's 30 seeds by what those seeds drew.

| Block drawing mismatch | Circuit, 30 seeds | Model, the seeds' own draws | Model, kit sigmas |
|---|---|---|---|
| Q1 | 1.83 mV | 1.82 mV | 2.25 mV |
| QA | 1.71 mV | 1.68 mV | 1.77 mV |
| Q3 | 0.79 mV | 0.78 mV | 0.88 mV |
| QB | 0.70 mV | 0.69 mV | 0.56 mV |
| Q2 | 0.66 mV | 0.66 mV | 0.70 mV |
| Mirror (MD, MA, output units) | 0.53 mV | 0.53 mV | 0.75 mV |
| rppd units of R1, R2 and R3 | 0.35 mV | | 0.31 mV |
| rppd units of RB | 0.13 mV | | 0.14 mV |
| rhigh units of R3 | 0.12 mV | | 0.11 mV |
| rhigh unit of RB | 0.06 mV | | 0.06 mV |
| QC | 0.02 mV | | |
| Mirror cascodes, trim switches, replica cascodes, canceller | under 3 uV each | | |
| Start-up, epigap_shift, the mirror's power-down devices and dummies | 0 | | |
| All, sigma/mean | 0.00254 | | 0.00315 |

The model's QA and QB rows are the two parts of its I0 term. The model bench prints each term as a
signed sigma at 25 C, at tt q1 -2.251, q2 0.697, q3 -0.880, i0 1.852, mirror 0.752, rb -0.153,
r1 0.025, r3 -0.255, r2 0.178 and r3_high -0.109 mV. Before the mirror and RB terms it gave
0.00306. The mirror was the one block with a real share that the model left out.

Note that the 30 fixed seeds give another set of draws whenever a cell with mismatch devices is
added ahead of the others. ngspice hands out the random numbers in netlist order, and xshift is
the first instance of epigap, so since epigap_shift was added, every seed draws other values for
the core. In the CI run of 5a06665, before epigap_shift, the same seeds gave 0.0035282. With
xshift moved behind xleak in the seed decks they give exactly that figure again.

| Figure | Made by |
|---|---|
| circuit, 30 seeds | `signoff sim signoff/epigap.toml spread --corner tt --samples 30 -j 2` at commit 3336859 |
| circuit, 200 seeds | `signoff sim signoff/epigap.toml spread --corner tt --samples 200 -j 2` at commit 3336859 |
| model, kit sigmas | `signoff sim signoff/epigap.toml model --corner tt -j 2` at commit 792f037, spec/model/tt/command.log |
| one block drawing | the 30 seed decks of the 30-seed run, with a scratch copy of the kit as below |
| the seeds' own draws | each seed's deck with `op` and a print of every unit's `@q.<unit>.qnpn13g2[area]` and every mirror finger's `@n.<device>.nsg13_hv_pmos[delvto]` and `[factuo]` |

For a one-block run we point each seed deck's .lib lines at a copy of the kit's models folder.
In the copy, sg13g2_hbt_mod_mismatch.lib, sg13g2_moshv_mod_mismatch.lib and
resistors_mod_mismatch.lib take an instance parameter mm_on (default 1) that multiplies every
drawn deviation, for example `qarea='1+mm_on*(-1+agauss(1, 0.1, ...))'` and
`delvto='mm_on*(agauss(0, ...))'`. Every kit device of the deck's cells.spice outside the block
gets mm_on=0. The kit's own mm_ok=0 would not do, because a device with it takes no random
numbers and every device after it would then draw other values than in the full run. With
mm_on=1 everywhere the copy gives the full run's VREF to the last digit.

