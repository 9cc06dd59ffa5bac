* epigap_runit: matched rppd unit

* One rppd unit, 1 um by 23 um, about 6 kohm
.subckt epigap_runit P N VSS
xr P N VSS rppd w=1u l=23u
.ends epigap_runit
