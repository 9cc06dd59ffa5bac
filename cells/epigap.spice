* epigap: top level and bias parents. They only wire leaf cells together.

.subckt epigap_bias VDD VSS VREF KICK SENSE PWRDN
* The kick enters the QA branch at NA, above the collector cascode, so it also opens MNB.
xmirror VDD VSS KICK PG PG PC VREF PWRDN epigap_mirror
xreplica VSS KICK PG PC SENSE epigap_replica
.ends epigap_bias

.subckt epigap VDD VSS VREF TRIM0 TRIM1 TRIM2 PWRDN FINE0 FINE1
xbias VDD VSS VREF KICK SENSE PWRDN epigap_bias
xcore VREF VSS A B B S0 S1 S2 F0 F1 epigap_core
xstartup VDD VSS KICK A SENSE PWRDN epigap_startup
xtrim VDD VSS TRIM0 TRIM1 TRIM2 FINE0 FINE1 S0 S1 S2 F0 F1 B epigap_trim
xleak VDD VSS VREF B epigap_leak
.ends epigap
