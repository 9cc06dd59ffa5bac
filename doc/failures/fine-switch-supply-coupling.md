# Fine trim switches couple the supply into R2

## What we saw

The first fine switches were copies of the coarse ones (36 / 0.45 um, four fingers). With them the
stretch row rejection_100k (10 pF, 30 dB at least) fell to 29.2 to 29.8 dB at every corner on the
schematic, against 32.3 dB worst before the fine trim. The psrr bench at tt with 10 pF gave:

| Fine code | Closed fine switches | Rejection at 100 kHz | DC rejection |
|---|---|---|---|
| 3 | none | 32.66 dB | 88.2 dB |
| 2 (default) | FINE0's | 29.44 dB | 83.8 dB |
| 0 | both | 27.14 dB | 80.7 dB |

(`signoff sim signoff/epigap.toml psrr --corner tt --at cload=1e-11 --at fine=0,2,3 --schematic`.)

## Cause

A closed switch has its gate at VDD through the inverter's PMOS, so supply ripple reaches R2's
taps through the gate-to-channel capacitance of every closed switch. The default fine code closes
one more switch than the coarse code alone, and a 36 um switch has about 80 fF of gate. At DC the
same switches move VREF through Ron, which falls as VDD rises.

## Fix

The fine switches are 9 / 0.45 um with one finger, a quarter of the coarse width. The coupling
falls with the gate area and Ron rises by four, so the 100 kHz figure comes back and the DC figure
gets worse, though it stays far above its 45 dB limit:

| Corner, 10 pF | Rejection at 100 kHz | DC rejection |
|---|---|---|
| tt | 31.68 dB | 78.1 dB |
| ss_cold | 31.39 dB | 80.2 dB |
| ff_hot | 31.99 dB | 75.6 dB |

(Same bench at the default codes, `--corner tt` and `--corner ss_cold,ff_hot`, schematic core.)
A closed fine switch is then about 340 ohm at ss, 2.7 V and 125 C, which leaves a fifth of the
quarter segment in circuit. The model takes each fine switch's Ron(T) from its block bench, and the
project row fine_switch_ron holds it under 375 ohm. The coarse switches keep their size, so codes
with more closed coarse switches still reject less at 100 kHz than the default codes.
