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
are constants of the model. tests/test_model.py checks them against the schematic, so that a slip
in the drawn circuit shows as a disagreement instead of being followed.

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
kit's mismatch sigmas read from its model files: the npn13G2 area (10 % an instance, so 10 %/sqrt(n)
for a cluster of n) for Q1, Q2 and Q3; the same for QA against QB in the replica, which moves ln I0
by their VBE difference over VT ln 10; the rppd sheet resistance (1.5 % over the root of the
unit's area in um2) for R1, R2 and R3; and the rhigh sheet resistance (5 % over the root of its
area) for R3's rhigh pair. MOS mismatch in the mirror and the cascodes is not in the
model.

The noise at 1 kHz is the collector and base shot noise of the three clusters, the thermal noise
of R1, R2 and R3, and I0's current noise from bias_noise.txt, each through its DC transfer to
VREF from the model. Flicker noise of the npn13G2 and the rppd units is not in the model.

## Results

The figures are from the model and tc benches of `signoff run signoff/epigap.toml` in the CI run
of commit 6cab193, against the extracted core. The error is the largest over all eight codes and
all 34 temperatures.

| Corner | Largest error | Code, model / best | Box TC, predicted / circuit | Spread, model | Noise 1 kHz, model / circuit |
|---|---|---|---|---|---|
| tt | 0.348 mV | 4 / 4 | 9.71 / 9.75 ppm/C | 0.00309 | 160.0 / 162.5 nV/rtHz |
| ss_cold | 0.306 mV | 3 / 3 | 6.51 / 6.46 ppm/C | 0.00310 | 144.4 / 145.9 nV/rtHz |
| ff_hot | 0.350 mV | 4 / 4 | 10.69 / 11.16 ppm/C | 0.00309 | 180.5 / 184.0 nV/rtHz |

The circuit's spread in the same run is 0.00303 (30 samples at tt), and 0.00310 over 100 samples
(`make mc SEEDS=100`). At tt the model puts 2.36 mV of sigma on Q1, 1.84 mV on I0 through the
replica, 0.89 mV on Q3, 0.74 mV on Q2 and 0.3 mV on the resistors. The model's VREF is 0.13 to
0.35 mV above the circuit at every code, and the error grows with the code and the temperature.
We have not traced it further; it is within the 1 mV of the model_agreement row at every corner.

The fitted unit at tt has NF 1.012 at -40 C and 1.040 at 125 C, RE near 30 ohm, VAF 114 V at
-40 C falling to 84 V at 125 C, and a substrate current of 85 pA a unit at 125 C. Below about
60 C the substrate current is ngspice's gmin floor (0.7 pA at 0.7 V), which the macro's own runs
carry as well.
