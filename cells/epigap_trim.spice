* epigap trim switches across the segments of R2: the 3-bit coarse ladder and the two fine bits

.subckt epigap_trim VDD VSS TRIM0 TRIM1 TRIM2 FINE0 FINE1 S0 S1 S2 F0 F1 B

* bit inverters
* Near the smallest sizes in the model's range, because the inputs are static and each pin should
* see only about 2 fF.
XINP0 GATE0 TRIM0 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINN0 GATE0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINP1 GATE1 TRIM1 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINN1 GATE1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINP2 GATE2 TRIM2 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINN2 GATE2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINPF0 GATEF0 FINE0 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNF0 GATEF0 FINE0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINPF1 GATEF1 FINE1 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINNF1 GATEF1 FINE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* segment switches, closed when the bit is 0
* Four 9 um fingers at the minimum length give about 85 ohm at ss, 2.7 V and 125 C against the
* 100 ohm that the TC budget allows, and leave the rest for contacts and wiring. The drain (two
* inner strips, the smaller junction) faces B.
XSW0 B GATE0 S0 VSS sg13_hv_nmos w=36u l=0.45u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XSW1 S0 GATE1 S1 VSS sg13_hv_nmos w=36u l=0.45u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XSW2 S1 GATE2 S2 VSS sg13_hv_nmos w=36u l=0.45u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* fine switches across the quarter-unit (FINE0) and half-unit (FINE1) segments
* A quarter of the coarse width. A closed switch's gate sits at VDD, so its channel couples supply
* ripple into R2. At 36 um the one closed fine switch of the default code took the 100 kHz
* rejection from 32.7 to 29.4 dB at tt; at 9 um it gives 31.7 dB. The higher Ron (about 340 ohm
* at ss, 2.7 V and 125 C) leaves a fifth of the quarter segment in circuit, which the model carries.
XSWF0 S2 GATEF0 F0 VSS sg13_hv_nmos w=9u l=0.45u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XSWF1 F0 GATEF1 F1 VSS sg13_hv_nmos w=9u l=0.45u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

.ends epigap_trim
