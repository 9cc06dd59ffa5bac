* epigap startup_op: the macro with the drawn start-up cell in it, power-up from 0 V, then hold

* Only the start-up cell is a cell of this configuration, so signoff supplies its extracted
* netlist. The other cells come in as schematics.
.include cells/epigap.spice
.include cells/epigap_core.spice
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
save v(vref) i(vsup) v(xdut.xstartup.en) v(xdut.xstartup.kick)
tran 20n 200u 0 100n
meas tran vref_hold avg v(vref) from=180u to=200u
meas tran kick_enable find v(xdut.xstartup.en) at=200u
print kick_enable
.endc
.end
