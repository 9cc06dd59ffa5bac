* epigap shift_op: the macro with the drawn level shifters in it, power-up from 0 V, coarse 3 and fine 1

* Only the shifter cell is a cell of this configuration, so signoff supplies its extracted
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
.param cload=0 code=3 fine=1
.option reltol=1e-4

* Supply through 10 ohm, 10 us ramp from zero
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
.include benches/macro.inc

.control
save v(vdd) v(vref) v(xdut.xstartup.en) v(xdut.trim0h) v(xdut.trim1h) v(xdut.trim2h) v(xdut.fine0h)
+ v(xdut.fine1h) v(xdut.pwrdnh)
tran 20n 200u 0 100n
meas tran supply find v(vdd) at=200u
meas tran trim0h find v(xdut.trim0h) at=200u
meas tran trim1h find v(xdut.trim1h) at=200u
meas tran trim2h find v(xdut.trim2h) at=200u
meas tran fine0h find v(xdut.fine0h) at=200u
meas tran fine1h find v(xdut.fine1h) at=200u
meas tran pwrdnh find v(xdut.pwrdnh) at=200u
meas tran vref find v(vref) at=200u
meas tran kick_enable find v(xdut.xstartup.en) at=200u

* Coarse 3 and fine 1 set TRIM0, TRIM1 and FINE0 and clear the others
let half = supply / 2
let coarse_right = (trim0h gt half) + (trim1h gt half) + (trim2h lt half)
let read_right = coarse_right + (fine0h gt half) + (fine1h lt half) + (pwrdnh lt half)
print read_right vref kick_enable
.endc
.end
