* epigap psrr: DC supply sweep and supply-to-VREF transfer

.include cells/epigap.spice
.param cload=0 code=4
.option reltol=1e-4

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vss vss 0 0
et0 t0 0 vdd 0 {code-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)}
xdut vdd vss vref t0 t1 t2 epigap
cl vref vss {cload}

* Operating-state hints. The state is checked afterwards, since the replica also has a
* zero-current solution.
.nodeset v(vref)=1.04 v(xdut.a)=0.68 v(xdut.b)=0.63 v(xdut.kick)=1.45 v(xdut.sense)=0.6
+ v(xdut.xbias.pg)={vdd-1.0} v(xdut.xbias.pc)={vdd-1.4} v(xdut.xstartup.en)=0.01
+ v(xdut.xbias.xreplica.xa)=0.6

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.xstartup.en) v(xdut.xbias.pg) i(vsup) @n.xdut.xbias.xmirror.xmoc.nsg13_hv_pmos[ids]

op
let op_vref = v(vref)
let op_enable = v(xdut.xstartup.en)
let op_supply = -i(vsup)
print op_vref op_enable op_supply

ac dec 20 10 100meg
wrdata psrr_ac.txt v(vref)

dc vsup 2.6 3.7 0.01
let i0 = abs(@n.xdut.xbias.xmirror.xmoc.nsg13_hv_pmos[ids])
wrdata psrr_dc.txt v(vdd) v(vref) v(xdut.xstartup.en) v(xdut.xbias.pg) i(vsup) i0
.endc
.end
