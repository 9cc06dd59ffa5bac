* epigap_npn8: matched npn13G2 cluster

* Cluster of eight npn13G2 units, written out one by one so that every unit gets its own
* area draw in the mismatch model (copies made with m share one draw).
.subckt epigap_npn8 C B E VSS
xq1 C B E VSS npn13G2 Nx=1
xq2 C B E VSS npn13G2 Nx=1
xq3 C B E VSS npn13G2 Nx=1
xq4 C B E VSS npn13G2 Nx=1
xq5 C B E VSS npn13G2 Nx=1
xq6 C B E VSS npn13G2 Nx=1
xq7 C B E VSS npn13G2 Nx=1
xq8 C B E VSS npn13G2 Nx=1
.ends epigap_npn8
