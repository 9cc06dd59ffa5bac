* epigap_replica: PTAT replica of the core current, with the cascode bias for the mirror

.subckt epigap_replica VSS NA NB PC SENSE

* QA, diode, one cluster
* SENSE is QB's collector. It rises only once the mirror feeds QB, so it reads replica
* current and never the start-up kick, which enters at NA.
xqa XA XA VSS VSS epigap_npn8

* QB, ten clusters: ln 10 across RB sets the current
xqba SENSE XA EB VSS epigap_npn8
xqbb SENSE XA EB VSS epigap_npn8
xqbc SENSE XA EB VSS epigap_npn8
xqbd SENSE XA EB VSS epigap_npn8
xqbe SENSE XA EB VSS epigap_npn8
xqbf SENSE XA EB VSS epigap_npn8
xqbg SENSE XA EB VSS epigap_npn8
xqbh SENSE XA EB VSS epigap_npn8
xqbi SENSE XA EB VSS epigap_npn8
xqbj SENSE XA EB VSS epigap_npn8

* RB, 6 rppd units and 1 rhigh unit: half of R3 with the same split, so the replica current keeps
* tracking IC2 over temperature
xrba EB RBM1 VSS epigap_runit
xrbb RBM1 RBM2 VSS epigap_runit
xrbc RBM2 RBM3 VSS epigap_runit
xrbd RBM3 RBM4 VSS epigap_runit
xrbe RBM4 RBM5 VSS epigap_runit
xrbf RBM5 RBM6 VSS epigap_runit
xrbh RBM6 VSS VSS epigap_hunit

* Collector cascodes. MNA is a diode, so NA = VBE + VGS and MNB holds QB's
* collector at QA's:
* both collectors stay near VBE whatever VDD does.
xmna NA NA XA VSS sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u
xmnb NB NA SENSE VSS sg13_hv_nmos w=3.3u l=1u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u

* Cascode bias sink for the mirror, a quarter of the replica current
xqc1 XC XA VSS VSS npn13G2 Nx=1 selft=0
xqc2 XC XA VSS VSS npn13G2 Nx=1 selft=0
xmnc PC NA XC VSS sg13_hv_nmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends epigap_replica
