* The cells of bench trim_ron
* epigap_trim
.subckt epigap_trim VDD VSS TRIM0 TRIM1 TRIM2 S0 S1 S2 B
.ends
