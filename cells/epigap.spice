* epigap: top level and bias parents. They only wire leaf cells together.

.subckt epigap_bias VDD VSS VREF KICK SENSE PWRDN PG
* The kick enters the QA branch at NA, above the collector cascode, so it also opens MNB.
xmirror VDD VSS KICK PG PG PC VREF PWRDN epigap_mirror
xreplica VSS KICK PG PC SENSE epigap_replica
.ends epigap_bias

* The control pins are in the DVDD domain. Only epigap_shift sees them, and every other leaf
* takes their AVDD-level copies. The shifters come last, so that the other leaves keep their
* mismatch draws of each seed.
.subckt epigap AVDD DVDD VSS VREF TRIM0 TRIM1 TRIM2 PWRDN FINE0 FINE1
xbias AVDD VSS VREF KICK SENSE PWRDNH PG epigap_bias
xcore VREF VSS A B B S0 S1 S2 F0 F1 epigap_core
xstartup AVDD VSS KICK A SENSE PWRDNH epigap_startup
xtrim AVDD VSS TRIM0H TRIM1H TRIM2H FINE0H FINE1H S0 S1 S2 F0 F1 B epigap_trim
xleak AVDD VSS VREF B epigap_leak
xshift AVDD DVDD VSS PG TRIM0 TRIM1 TRIM2 FINE0 FINE1 PWRDN TRIM0H TRIM1H TRIM2H FINE0H FINE1H
+ PWRDNH epigap_shift
.ends epigap
