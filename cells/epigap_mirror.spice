* epigap_mirror: cascoded hv PMOS source from the replica into VREF

.subckt epigap_mirror VDD VSS NA PD PG PC VREF PWRDN

* Mirror unit 12.8u/5.6u, gm/ID near 8 at the replica current. The 9.1u/4u unit that the gm/ID
* table gives met matching but put 159 nV/rtHz of flicker noise on VREF at ff_hot, so the area
* is doubled at the same W/L. char/mirror_match.py gives 0.71 % sigma on 1:1 and 0.51 % on 13:1.
* MD is the diode device. Its drain (PD) is the replica's QB branch, and the parent ties PD to PG.
xmd PD PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u

* Replica copy into the QA branch, 1:1
xma NAC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmac NA PC NAC VDD sg13_hv_pmos w=5.7u l=0.5u ng=1 as=1.938p ad=1.938p ps=12.08u pd=12.08u

* Output, 13 units into VREF
xmo1 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo2 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo3 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo4 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo5 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo6 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo7 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo8 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo9 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo10 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo11 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo12 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
xmo13 VOC PG VDD VDD sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u

* Output cascode in a well of its own, tied to its source, so that its drain junction
* couples VREF to VOC and not to VDD.
xmoc VREF PC VOC VOC sg13_hv_pmos w=20u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* Wide-swing cascode bias: a long diode carries the replica's quarter current and sits
* about 0.5 V further from VDD than the mirror gates.
xmpc PC PC VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Holds PG to VDD so the gates follow a fast supply ramp
xcpg VDD PG cap_cmim w=10u l=10u

* Power-down: gate line to VDD, VREF to VSS
* The inverter is near the smallest sizes, because PWRDN is static or slow and should see
* only about 2 fF.
xinp RUN PWRDN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn RUN PWRDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PG switch, a few kohm on: it must hold PG within a few mV of VDD against QB's branch while
* the replica collapses during a short pulse.
xmpg PG RUN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF pull-down. Its off current is a DC load on VREF in run mode, so it is long and narrow.
xmdown VREF PWRDN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends epigap_mirror
