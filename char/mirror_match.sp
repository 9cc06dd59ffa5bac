Matching of the sg13_hv_pmos mirror unit, 1:1 copy and 13:1 output

* setup.inc is written by char/mirror_match.py and holds the kit's .lib line, .temp,
* the seed and the unit's width and length
.include setup.inc

.param vdd=3.3 iref=1.6u diffusion=0.34u
.param junction_area={width*diffusion} junction_perimeter={2*(width+diffusion)}

vdd vdd 0 {vdd}

* diode-connected input
xin gate gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
iin gate 0 {iref}

* Both copies have their drains held at the input's drain voltage, so that only mismatch
* separates their currents from the input's.
xcopy drain_copy gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
ecopy drain_copy 0 gate 0 1

* output copy, one instance a unit for its own mismatch draw
xout1 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout2 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout3 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout4 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout5 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout6 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout7 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout8 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout9 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout10 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout11 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout12 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
xout13 drain_out gate vdd vdd sg13_hv_pmos w={width} l={length} ng=1 as={junction_area} ad={junction_area} ps={junction_perimeter} pd={junction_perimeter}
eout drain_out 0 gate 0 1

.option method=gear reltol=1e-4

.control
op
print i(ecopy) i(eout) v(gate) @n.xin.nsg13_hv_pmos[ids] @n.xin.nsg13_hv_pmos[gm] @n.xin.nsg13_hv_pmos[vdss]
quit
.endc

.end
