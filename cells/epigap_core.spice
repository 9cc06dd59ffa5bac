* epigap_core: three-transistor bipolar core

.subckt epigap_core VREF VSS A B Q3B S0 S1 S2 F0 F1

* Q1, diode, one cluster
xq1 A A VSS VSS epigap_npn8

* Q2, ten clusters, area ratio 10
xq2a B A E2 VSS epigap_npn8
xq2b B A E2 VSS epigap_npn8
xq2c B A E2 VSS epigap_npn8
xq2d B A E2 VSS epigap_npn8
xq2e B A E2 VSS epigap_npn8
xq2f B A E2 VSS epigap_npn8
xq2g B A E2 VSS epigap_npn8
xq2h B A E2 VSS epigap_npn8
xq2i B A E2 VSS epigap_npn8
xq2j B A E2 VSS epigap_npn8

* Q3, one cluster, collector at VREF
xq3 VREF Q3B VSS VSS epigap_npn8

* R1, 4 units: R2/R1 = 10 at code 4
xr1a VREF R1M1 VSS epigap_runit
xr1b R1M1 R1M2 VSS epigap_runit
xr1c R1M2 R1M3 VSS epigap_runit
xr1d R1M3 A VSS epigap_runit

* R3, 12 rppd units and 2 rhigh units, IC2 near 1.5 uA. The rhigh part, 5 % of R3 at 27 C, is sized
* on the model and the tc bench against the box TC and the hot-end rise together (doc/notes/trim.md)
xr3a E2 R3M1 VSS epigap_runit
xr3b R3M1 R3M2 VSS epigap_runit
xr3c R3M2 R3M3 VSS epigap_runit
xr3d R3M3 R3M4 VSS epigap_runit
xr3e R3M4 R3M5 VSS epigap_runit
xr3f R3M5 R3M6 VSS epigap_runit
xr3g R3M6 R3M7 VSS epigap_runit
xr3h R3M7 R3M8 VSS epigap_runit
xr3i R3M8 R3M9 VSS epigap_runit
xr3j R3M9 R3M10 VSS epigap_runit
xr3k R3M10 R3M11 VSS epigap_runit
xr3l R3M11 R3M12 VSS epigap_runit
xr3h1 R3M12 R3H VSS epigap_hunit
xr3h2 R3H VSS VSS epigap_hunit

* R2, 35 fixed units, the half-unit and quarter-unit fine segments (two and four units in
* parallel), then the 4, 2 and 1 unit trim segments: coarse code 4 with fine code 2 is the zero-TC
* point at tt
xr2f1 VREF R2M1 VSS epigap_runit
xr2f2 R2M1 R2M2 VSS epigap_runit
xr2f3 R2M2 R2M3 VSS epigap_runit
xr2f4 R2M3 R2M4 VSS epigap_runit
xr2f5 R2M4 R2M5 VSS epigap_runit
xr2f6 R2M5 R2M6 VSS epigap_runit
xr2f7 R2M6 R2M7 VSS epigap_runit
xr2f8 R2M7 R2M8 VSS epigap_runit
xr2f9 R2M8 R2M9 VSS epigap_runit
xr2f10 R2M9 R2M10 VSS epigap_runit
xr2f11 R2M10 R2M11 VSS epigap_runit
xr2f12 R2M11 R2M12 VSS epigap_runit
xr2f13 R2M12 R2M13 VSS epigap_runit
xr2f14 R2M13 R2M14 VSS epigap_runit
xr2f15 R2M14 R2M15 VSS epigap_runit
xr2f16 R2M15 R2M16 VSS epigap_runit
xr2f17 R2M16 R2M17 VSS epigap_runit
xr2f18 R2M17 R2M18 VSS epigap_runit
xr2f19 R2M18 R2M19 VSS epigap_runit
xr2f20 R2M19 R2M20 VSS epigap_runit
xr2f21 R2M20 R2M21 VSS epigap_runit
xr2f22 R2M21 R2M22 VSS epigap_runit
xr2f23 R2M22 R2M23 VSS epigap_runit
xr2f24 R2M23 R2M24 VSS epigap_runit
xr2f25 R2M24 R2M25 VSS epigap_runit
xr2f26 R2M25 R2M26 VSS epigap_runit
xr2f27 R2M26 R2M27 VSS epigap_runit
xr2f28 R2M27 R2M28 VSS epigap_runit
xr2f29 R2M28 R2M29 VSS epigap_runit
xr2f30 R2M29 R2M30 VSS epigap_runit
xr2f31 R2M30 R2M31 VSS epigap_runit
xr2f32 R2M31 R2M32 VSS epigap_runit
xr2f33 R2M32 R2M33 VSS epigap_runit
xr2f34 R2M33 R2M34 VSS epigap_runit
xr2f35 R2M34 F1 VSS epigap_runit
xr2h1 F1 F0 VSS epigap_runit
xr2h2 F1 F0 VSS epigap_runit
xr2q1 F0 S2 VSS epigap_runit
xr2q2 F0 S2 VSS epigap_runit
xr2q3 F0 S2 VSS epigap_runit
xr2q4 F0 S2 VSS epigap_runit
xr2t4a S2 R2T1 VSS epigap_runit
xr2t4b R2T1 R2T2 VSS epigap_runit
xr2t4c R2T2 R2T3 VSS epigap_runit
xr2t4d R2T3 S1 VSS epigap_runit
xr2t2a S1 R2T4 VSS epigap_runit
xr2t2b R2T4 S0 VSS epigap_runit
xr2t1 S0 B VSS epigap_runit

* Compensation: lets B follow fast rises of VREF, so Q3 catches the output during a ramp
xcc VREF B cap_cmim w=7u l=7u

.ends epigap_core
