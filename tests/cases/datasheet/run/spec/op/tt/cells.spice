* The cells of bench op
* epigap_core, extracted by Magic
.subckt epigap_core VREF VSS A B Q3B S0 S1 S2
.ends
* epigap_startup
.subckt epigap_startup VDD VSS KICK A SENSE
.ends
* epigap_trim
.subckt epigap_trim VDD VSS TRIM0 TRIM1 TRIM2 S0 S1 S2 B
.ends
* epigap_leak
.subckt epigap_leak VDD VSS VREF B
.ends
* epigap_mirror
.subckt epigap_mirror VDD NA PD PG PC VREF
.ends
* epigap_replica
.subckt epigap_npn8 C B E VSS
.ends
.subckt epigap_runit P N VSS
.ends
.subckt epigap_replica VSS NA NB PC SENSE
.ends
