* extracted core, shortened
.subckt epigap_core VREF VSS A B Q3B S0 S1 S2
X16 A net_72_15_n32_88 VSS rppd l=23u w=1u b=0
X61 VREF Q3B VSS VSS npn13g2 nx=1
X62 VREF Q3B VSS VSS npn13g2
+ nx=1
X35 VREF B cap_cmim l=7u w=7u
.ends epigap_core

.subckt epigap_npn8 C B E VSS
xq1 C B E VSS npn13G2 nx=1 selft=0
.ends epigap_npn8
