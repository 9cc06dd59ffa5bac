* schematic core, shortened
.subckt epigap_core VREF VSS A B Q3B S0 S1 S2
xq1 A A VSS VSS epigap_npn8
xq3 VREF Q3B VSS VSS epigap_npn8
xr1a VREF R1M1 VSS epigap_runit
.ends epigap_core

.subckt epigap_npn8 C B E VSS
xq1 C B E VSS npn13G2 Nx=1 selft=0
xq2 C B E VSS npn13G2 Nx=1 selft=0
.ends epigap_npn8
