gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos

* corner.inc is written by char/gmid.py and holds the kit's .lib line and .temp
.include corner.inc

.param vdd=3.3 vds=0.6 width=5u
.param diffusion=0.34u

* supplies and gate sweep
vdd vdd 0 {vdd}
vgs gate_n 0 0
egate gate_p vdd gate_n 0 -1
vdrain_n drain_n 0 {vds}
vdrain_p drain_p vdd {-vds}

* nmos, source and bulk at ground
xn_l05 drain_n gate_n 0 0 sg13_hv_nmos w={width} l=0.5u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xn_l1 drain_n gate_n 0 0 sg13_hv_nmos w={width} l=1u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xn_l2 drain_n gate_n 0 0 sg13_hv_nmos w={width} l=2u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xn_l4 drain_n gate_n 0 0 sg13_hv_nmos w={width} l=4u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xn_l8 drain_n gate_n 0 0 sg13_hv_nmos w={width} l=8u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}

* pmos, source and bulk at vdd
xp_l05 drain_p gate_p vdd vdd sg13_hv_pmos w={width} l=0.5u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xp_l1 drain_p gate_p vdd vdd sg13_hv_pmos w={width} l=1u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xp_l2 drain_p gate_p vdd vdd sg13_hv_pmos w={width} l=2u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xp_l4 drain_p gate_p vdd vdd sg13_hv_pmos w={width} l=4u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}
xp_l8 drain_p gate_p vdd vdd sg13_hv_pmos w={width} l=8u ng=1 as={width*diffusion} ad={width*diffusion} ps={2*(width+diffusion)} pd={2*(width+diffusion)}

* operating-point values of every device
.save @n.xn_l05.nsg13_hv_nmos[ids] @n.xn_l05.nsg13_hv_nmos[gm] @n.xn_l05.nsg13_hv_nmos[gds] @n.xn_l05.nsg13_hv_nmos[cgg]
.save @n.xn_l1.nsg13_hv_nmos[ids] @n.xn_l1.nsg13_hv_nmos[gm] @n.xn_l1.nsg13_hv_nmos[gds] @n.xn_l1.nsg13_hv_nmos[cgg]
.save @n.xn_l2.nsg13_hv_nmos[ids] @n.xn_l2.nsg13_hv_nmos[gm] @n.xn_l2.nsg13_hv_nmos[gds] @n.xn_l2.nsg13_hv_nmos[cgg]
.save @n.xn_l4.nsg13_hv_nmos[ids] @n.xn_l4.nsg13_hv_nmos[gm] @n.xn_l4.nsg13_hv_nmos[gds] @n.xn_l4.nsg13_hv_nmos[cgg]
.save @n.xn_l8.nsg13_hv_nmos[ids] @n.xn_l8.nsg13_hv_nmos[gm] @n.xn_l8.nsg13_hv_nmos[gds] @n.xn_l8.nsg13_hv_nmos[cgg]
.save @n.xp_l05.nsg13_hv_pmos[ids] @n.xp_l05.nsg13_hv_pmos[gm] @n.xp_l05.nsg13_hv_pmos[gds] @n.xp_l05.nsg13_hv_pmos[cgg]
.save @n.xp_l1.nsg13_hv_pmos[ids] @n.xp_l1.nsg13_hv_pmos[gm] @n.xp_l1.nsg13_hv_pmos[gds] @n.xp_l1.nsg13_hv_pmos[cgg]
.save @n.xp_l2.nsg13_hv_pmos[ids] @n.xp_l2.nsg13_hv_pmos[gm] @n.xp_l2.nsg13_hv_pmos[gds] @n.xp_l2.nsg13_hv_pmos[cgg]
.save @n.xp_l4.nsg13_hv_pmos[ids] @n.xp_l4.nsg13_hv_pmos[gm] @n.xp_l4.nsg13_hv_pmos[gds] @n.xp_l4.nsg13_hv_pmos[cgg]
.save @n.xp_l8.nsg13_hv_pmos[ids] @n.xp_l8.nsg13_hv_pmos[gm] @n.xp_l8.nsg13_hv_pmos[gds] @n.xp_l8.nsg13_hv_pmos[cgg]

.option method=gear reltol=1e-4
.dc vgs 0 3 2m

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata sweep.dat all
quit
.endc

.end
