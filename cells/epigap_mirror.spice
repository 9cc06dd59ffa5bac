* epigap_mirror: cascoded hv PMOS source from the replica into VREF

.subckt epigap_mirror VDD NA PD PG PC VREF

* Mirror unit: W = 2u, L = 4u, about gm/ID 8 at the replica current.
* Long L for matching and output resistance. Every copy is one unit, repeated.
* MD is the diode device: its drain (PD) is the replica's QB branch and the parent ties PD to PG.
xmd PD PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Replica copy into the QA branch, 1:1
xma NAC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmac NA PC NAC VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output, 13 units into VREF
xmo1 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo3 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo4 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo5 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo6 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo7 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo8 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo9 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo10 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo11 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo12 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo13 VOC PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output cascode, kept small: its drain overlap couples VDD ripple into VREF
xmoc VREF PC VOC VDD sg13_hv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Wide-swing cascode bias: a long diode carries the replica's quarter current
* and sits one VDSsat below the mirror gates.
xmpc PC PC VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Holds PG to VDD so the gates follow a fast supply ramp
xcpg VDD PG cap_cmim w=10u l=10u

* Estimated wire loads
xwpg PG VDD cparasitic c=20f
xwvoc VOC VDD cparasitic c=15f

.ends epigap_mirror
