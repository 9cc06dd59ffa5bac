* epigap_shift: control pins from the DVDD domain to AVDD-level copies, with the default state
* while DVDD is absent

.subckt epigap_shift VDD DVDD VSS PG TRIM0 TRIM1 TRIM2 FINE0 FINE1 PWRDN TRIM0H TRIM1H TRIM2H
+ FINE0H FINE1H PWRDNH

* Every device is sg13_hv, so no gate or junction sees more than AVDD and no voltage row is needed.
* Each shifter: a DVDD inverter for the complement, two input devices and a cross-coupled pair
* on VDD. The 1 by 0.45 um input devices carry about 40 uA at ss, -40 C and 1.08 V, against a
* 0.3 by 2 um pair, so they flip it with 3.6 V on VDD. Once flipped no current flows.
* While DET is high the footer cuts the input devices off and the force device holds the default
* side low. The two never act together, because a latch that input and force devices fight over
* at low DVDD stalled the solver (doc/failures/sequence-self-heating-stall.md).

* TRIM0, default 0
xitrim0 TRIM0B TRIM0 DVDD DVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjtrim0 TRIM0B TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntrim0 TRIM0HB TRIM0 TRIM0S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtrim0 TRIM0H TRIM0B TRIM0S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstrim0 TRIM0S DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptrim0 TRIM0HB TRIM0H VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqtrim0 TRIM0H TRIM0HB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xftrim0 TRIM0H FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRIM1, default 0
xitrim1 TRIM1B TRIM1 DVDD DVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjtrim1 TRIM1B TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntrim1 TRIM1HB TRIM1 TRIM1S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtrim1 TRIM1H TRIM1B TRIM1S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstrim1 TRIM1S DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptrim1 TRIM1HB TRIM1H VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqtrim1 TRIM1H TRIM1HB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xftrim1 TRIM1H FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRIM2, default 1
xitrim2 TRIM2B TRIM2 DVDD DVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjtrim2 TRIM2B TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntrim2 TRIM2HB TRIM2 TRIM2S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtrim2 TRIM2H TRIM2B TRIM2S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstrim2 TRIM2S DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptrim2 TRIM2HB TRIM2H VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqtrim2 TRIM2H TRIM2HB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xftrim2 TRIM2HB FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FINE0, default 0
xifine0 FINE0B FINE0 DVDD DVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjfine0 FINE0B FINE0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnfine0 FINE0HB FINE0 FINE0S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfine0 FINE0H FINE0B FINE0S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsfine0 FINE0S DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpfine0 FINE0HB FINE0H VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqfine0 FINE0H FINE0HB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xffine0 FINE0H FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FINE1, default 1
xifine1 FINE1B FINE1 DVDD DVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjfine1 FINE1B FINE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnfine1 FINE1HB FINE1 FINE1S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfine1 FINE1H FINE1B FINE1S VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsfine1 FINE1S DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpfine1 FINE1HB FINE1H VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqfine1 FINE1H FINE1HB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xffine1 FINE1HB FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PWRDN, default 0
xipwrdn PWRDNB PWRDN DVDD DVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjpwrdn PWRDNB PWRDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnpwrdn PWRDNHB PWRDN PWRDNS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpwrdn PWRDNH PWRDNB PWRDNS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspwrdn PWRDNS DETB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xppwrdn PWRDNHB PWRDNH VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xqpwrdn PWRDNH PWRDNHB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xfpwrdn PWRDNH FORCE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DVDD detector: DET is high while DVDD is below about 0.4 to 0.7 V
* The pull-up is a long device on the mirror's gate line, about 6 nA with the macro running and
* none in power-down, which is the shifters' only static current from VDD.
xdu DET PG VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdd DET DVDD VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DET follows an AVDD ramp from the first volts, before the mirror runs, so the latches take
* the default state and not the same level on every copy.
xdc VDD DET cap_cmim w=5u l=5u

* DET buffered to DETB (footers) and FORCE (force devices), so both switch at one threshold
* Long devices, because DET passes slowly through mid-supply on a slow DVDD ramp.
xdp DETB DET VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdn DETB DET VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xgp FORCE DETB VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xgn FORCE DETB VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends epigap_shift
