* epigap_npn8: matched npn13G2 cluster

* Cluster of eight npn13G2 units, written out one by one so that every unit gets its own
* area draw in the mismatch model (copies made with m share one draw).
* Self-heating is off (selft=0): its thermal node stalls the transient when a unit idles at
* zero current during a supply ramp, and the rise it models is under 0.02 K at our currents.
.subckt epigap_npn8 C B E VSS
xq1 C B E VSS npn13G2 Nx=1 selft=0
xq2 C B E VSS npn13G2 Nx=1 selft=0
xq3 C B E VSS npn13G2 Nx=1 selft=0
xq4 C B E VSS npn13G2 Nx=1 selft=0
xq5 C B E VSS npn13G2 Nx=1 selft=0
xq6 C B E VSS npn13G2 Nx=1 selft=0
xq7 C B E VSS npn13G2 Nx=1 selft=0
xq8 C B E VSS npn13G2 Nx=1 selft=0
.ends epigap_npn8
