# Control pins in the DVDD domain

The chip's logic runs from its 1.2 V core supply, and the kit's standard cells have no level
shifter, so the macro shifts its own six control pins. DVDD is the chip's core supply (1.08 to
1.32 V). TRIM0 to TRIM2, FINE0, FINE1 and PWRDN are CMOS inputs in the DVDD domain, tied to DVDD
or VSS or driven by standard cells. The 3.3 V supply pin is AVDD, because the digital flow's
power grid joins every pin named VDD to the core net.

epigap_shift holds one level shifter a pin and a DVDD detector. Its AVDD-level outputs drive the
trim inverters of epigap_trim and every PWRDN port (the mirror's inverter and VREF pull-down, the
start-up cell's series device and clamp), which see the same levels as before the shifters.

| Port | Domain | Use |
|---|---|---|
| TRIM0..2, FINE0..1, PWRDN | DVDD | the macro's control pins |
| TRIM0H..2H, FINE0H..1H, PWRDNH | AVDD | copies of the pins, or the default state without DVDD |
| PG | AVDD | the mirror's gate line, biasing the detector's pull-up |
| VDD, DVDD, VSS | | AVDD at the top level, the chip's core supply, ground |

## Shifter

Each shifter is the usual cross-coupled cell. A DVDD inverter makes the complement, two input
NMOS pull one side or the other of a cross-coupled PMOS pair on AVDD, and once the pair has
flipped no current flows. Every device is sg13_hv, so no device sees more than its rated voltage
and no thin-oxide voltage row is needed. The input devices (1 by 0.45 um) carry about 40 uA at
ss, -40 C and 1.08 V of gate drive, against a pair of 0.3 by 2 um, so they flip it with AVDD at
3.6 V. That flip is the hardest one, and `make crossings` runs it (ss, AVDD 3.6 V, DVDD 1.08 V,
-40 C). Each pin sees about 3 fF of gate.

## Default state without DVDD

With the logic unpowered the pins mean nothing, so every output takes the default state: coarse
4 (TRIM2..0 = 100), fine 2 (FINE1..0 = 10) and PWRDN low. The reference then starts and runs
untrimmed on AVDD alone. A force NMOS on each shifter holds the default side low while the
detector's node DET is high, and a footer NMOS under the two input devices cuts them off at the
same time. DET reaches them through two long inverters (DETB for the footers, FORCE for the force
devices), so the input and force devices never act together on a latch. An earlier cell gated the
force devices by DET itself, and during a DVDD ramp with a non-default code they fought the input
devices at low DVDD, which stalled the solver (doc/failures/sequence-self-heating-stall.md).

DET is pulled up by a long PMOS (0.3 by 50 um) on the mirror's gate line, about 6 nA with the
macro running, and pulled down by an NMOS gated by DVDD, which wins once DVDD is above roughly
0.4 to 0.7 V, depending on the corner (a DC sweep of the cell alone, not committed), well below DVDD's 1.08 V minimum. When DVDD ramps slowly
through that threshold with the default code on the pins, the latches already hold the default
state and the input devices only push them further into it, so nothing flips.

When AVDD ramps with DVDD at 0 V, both input devices of every shifter are off, and without help
the cross-coupled pairs would rise together and read the same level on every copy. A MIM
capacitor from AVDD holds DET up from the first volts of the ramp, before the mirror runs and the
pull-up conducts, so the force devices act at once.

Note that the pull-up takes its bias from the mirror, so it is off in power-down. If DVDD is
lost while the macro is powered down, DET stays low, the latches keep PWRDN high and the macro
stays down until DVDD returns and the pins are read again. A bias-free pull-up of a few nA would
need several millimetres of channel, so we accept this case.

## Benches and rows

Every bench of the macro drives the control pins from DVDD-level sources through 1 kohm. Two
benches judge the shifters.

- codes (benches/codes.sp, signoff/epigap.toml, every leaf extracted): a DC sweep of the pin
  states with both supplies up, one operating point for each of the 32 trim codes with PWRDN low
  and a last one with PWRDN high. It counts the outputs that read their pin, and the codes solved
  in the running state.
- sequence (benches/sequence.sp, signoff/epigap.toml, every leaf extracted): one transient. AVDD
  ramps with DVDD at 0 V, then DVDD ramps with the default code, falls, ramps with coarse 3 and
  fine 1 (every trim bit opposite its default), falls, and ramps with the default code and PWRDN
  high. The leaves are wired as in cells/epigap.spice, with a sense source in the shifters' AVDD
  for their static current. A second run ramps DVDD in 1 ms and stops after the first fall. It
  runs with trtol=1, because at ngspice's default the solver stalled at the shifters' flips at one
  corner or another (doc/failures/sequence-self-heating-stall.md).
- shift_seq (benches/shift_seq.sp, signoff/epigap_shift.toml): the same supply and pin sequence
  with the extracted shifters alone, driving the trim cell and copies of the gates on PWRDNH, with
  PG from one mirror unit. With no bipolar core it runs in under a minute at each corner, and it
  judges the planted fault.

| Row | Configuration | Limit |
|---|---|---|
| codes_read, outputs right at every code and in power-down | epigap | 198 of 198 |
| codes_running, codes solved in the running state | epigap | 32 of 32 |
| startup_settling_no_dvdd and collector_peak_no_dvdd, the start-up rows with DVDD at 0 V | epigap | 50 us, 1.5 V |
| sequence_read, outputs right at the end of each phase | epigap | 36 of 36 |
| dvdd_off_vref, VREF with DVDD at 0 V against the default codes with DVDD up | epigap | 1 mV |
| dvdd_ramp_vref, VREF through a DVDD ramp, hold and fall with the default code, 1 us and 1 ms | epigap | 1 % |
| sequence_pd_vref, VREF after DVDD comes up with PWRDN high | epigap | 10 mV |
| shift_avdd_current and shift_dvdd_current, tt | epigap | 10 nA each |
| shift_read, the outputs after power-up at coarse 3 and fine 1 | epigap_shift | 6 of 6 |
| shift_sequence_read, the shifters' outputs at the end of each phase, shifters alone | epigap_shift | 36 of 36 |

No device of the shifters is thin-oxide, so the plan's row on the voltage across sg13_lv devices
does not apply. The power-down rows of the wake bench (benches/wake.sp) take PWRDN from a
DVDD-level source, so pd_current_typical also shows that the AVDD-level copy reaches the start-up
cell. The planted fault shift_default_open leaves the drain of TRIM2's force device unconnected,
so after DVDD falls with coarse 3 on the pins nothing returns TRIM2 to its default, and
shift_sequence_read counts 35 of 36 at every corner.

## Results

From the CI run of commit 5d9c784 (fresh clone, `.ci/run`), the sequence with every leaf
extracted:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| codes: outputs right, codes in the running state | 198, 32 | 198, 32 | 198, 32 |
| sequence: outputs right | 36 | 36 | 36 |
| shift_seq: outputs right, shifters alone | 36 | 36 | 36 |
| VREF with DVDD at 0 V against the default codes with DVDD up | 0.002 mV | 0.001 mV | 0.082 mV |
| VREF excursion through a 1 us DVDD ramp, hold and fall | 0.168 % | 0.149 % | 0.190 % |
| the same through a 1 ms DVDD ramp | 0.0014 % | 0.0013 % | 0.0012 % |
| VREF step from the default code to coarse 3 and fine 1 | -11.4 mV | -8.6 mV | -15.8 mV |
| static current of the shifters from AVDD | 5.74 nA | 4.82 nA | 9.31 nA |
| static current of the shifters from DVDD | 0.0002 nA | 0.00001 nA | 0.57 nA |
| start-up settling with DVDD at 0 V, 1 us ramp, 0 / 100 pF | 4.94 / 10.92 us | 13.14 / 21.87 us | 2.89 / 7.29 us |

The planted fault shift_default_open gives 35 of 36 in shift_seq at every corner, so signoff
counts it as caught.

Note that a code change while the macro runs disturbs VREF hard, because several trim switches
change at once. In the same run at tt, when DVDD came up with coarse 3 and fine 1 on the pins,
VREF swung between 0.46 and 1.13 V and was back within 1 % of its new value 1.0 us after the
start of the DVDD ramp. When the force devices returned the latches to the default code, 13.9 us
after DVDD fell, VREF dipped to 0.18 V and was back within 1 % 14.2 us after the fall. No row judges
VREF during a code change, so the trim pins should be set before VREF is used, or VREF should be
left to settle for about 15 us after a change.
