* epigap_leak: cancels the collector-substrate leakage of Q2 at B

.subckt epigap_leak VDD VSS VREF B

* Leakage dummies, 20 npn13G2 units with collector, base and emitter joined at X. Only their
* collector-substrate junctions conduct, so X draws a quarter of what Q2's 80 units draw from B.
* That current hardly depends on the reverse bias, so X need not sit exactly at B.
xd1 X X X VSS npn13G2 Nx=1 selft=0
xd2 X X X VSS npn13G2 Nx=1 selft=0
xd3 X X X VSS npn13G2 Nx=1 selft=0
xd4 X X X VSS npn13G2 Nx=1 selft=0
xd5 X X X VSS npn13G2 Nx=1 selft=0
xd6 X X X VSS npn13G2 Nx=1 selft=0
xd7 X X X VSS npn13G2 Nx=1 selft=0
xd8 X X X VSS npn13G2 Nx=1 selft=0
xd9 X X X VSS npn13G2 Nx=1 selft=0
xd10 X X X VSS npn13G2 Nx=1 selft=0
xd11 X X X VSS npn13G2 Nx=1 selft=0
xd12 X X X VSS npn13G2 Nx=1 selft=0
xd13 X X X VSS npn13G2 Nx=1 selft=0
xd14 X X X VSS npn13G2 Nx=1 selft=0
xd15 X X X VSS npn13G2 Nx=1 selft=0
xd16 X X X VSS npn13G2 Nx=1 selft=0
xd17 X X X VSS npn13G2 Nx=1 selft=0
xd18 X X X VSS npn13G2 Nx=1 selft=0
xd19 X X X VSS npn13G2 Nx=1 selft=0
xd20 X X X VSS npn13G2 Nx=1 selft=0

* Cascode gated from VREF: X stays one subthreshold VGS below VREF, and the mirror is
* off while VREF is still low during a ramp
xmc Y VREF X VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mirror 1:4 into B, long for low DIBL at the 2.7 V drop of the outputs
xmp Y Y VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1 B Y VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2 B Y VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo3 B Y VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo4 B Y VDD VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends epigap_leak
