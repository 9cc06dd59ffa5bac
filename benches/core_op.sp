* epigap core_op: the macro with the drawn core in it, power-up from 0 V, then hold

* Only the core is a cell of this configuration, so signoff supplies its extracted netlist.
* The other cells come in as schematics.
.include cells/epigap.spice
.include cells/epigap_mirror.spice
.include cells/epigap_replica.spice
.include cells/epigap_startup.spice
.include cells/epigap_trim.spice
.include cells/epigap_leak.spice
.include cells/epigap_npn8.spice
.include cells/epigap_runit.spice
.include cells/epigap_hunit.spice
.include cells/epigap_shift.spice
.param cload=0 code=4 fine=2
.option reltol=1e-4

* Supply through 10 ohm, 10 us ramp from zero
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
.include benches/macro.inc

.control
save v(vref) i(vsup) v(xdut.a) v(xdut.b) v(xdut.xcore.e2) v(xdut.xstartup.en)
tran 20n 200u 0 100n
meas tran vref_hold avg v(vref) from=180u to=200u
meas tran supply_amps avg i(vsup) from=180u to=200u
meas tran kick_enable find v(xdut.xstartup.en) at=200u
let supply_current = -supply_amps*1e6
print supply_current
* VREF counts only in the running state, so it reads 0 V while the kick is still on
let vref = vref_hold * (kick_enable lt 0.5)
print vref
.endc
.end
