* epigap psrr: DC supply sweep and supply-to-VREF transfer

.include cells/epigap.spice
.param cload=0 code=4 fine=2
.option reltol=1e-4

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
.include benches/macro.inc

.include benches/state.inc

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.xstartup.en) v(xdut.pg) i(vsup)

op
let op_vref = v(vref)
let op_enable = v(xdut.xstartup.en)
let op_supply = -i(vsup)
print op_vref op_enable op_supply

ac dec 20 10 100meg
wrdata psrr_ac.txt v(vref)

dc vsup 2.6 3.7 0.01
wrdata psrr_dc.txt v(vdd) v(vref) v(xdut.xstartup.en) v(xdut.pg) i(vsup)
.endc
.end
