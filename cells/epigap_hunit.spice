* epigap_hunit: matched rhigh unit of the curvature correction

* One rhigh unit, 4 um by 5.35 um, about 1.9 kohm at 27 C. Its -2300 ppm/K makes R3 and RB fall
* faster with temperature than R2, which adds the T^2 term that flattens the bow. The width keeps
* its area near an rppd unit's, for its 5 % sheet mismatch and its 1/f noise.
.subckt epigap_hunit P N VSS
xr P N VSS rhigh w=4u l=5.35u
.ends epigap_hunit
