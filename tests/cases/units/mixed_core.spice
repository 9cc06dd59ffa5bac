* core with two kinds of npn13G2 unit
.subckt epigap_core VREF VSS A B Q3B S0 S1 S2
X61 VREF Q3B VSS VSS npn13g2 nx=1
X62 VREF Q3B VSS VSS npn13g2 nx=1 selft=0
.ends epigap_core
