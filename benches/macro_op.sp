* epigap macro_op: the extracted macro, power-up from 0 V, then hold

* signoff supplies the extracted macro, which is flat: inner nets read like xdut.xstartup_en.
.param cload=0 code=4 fine=2
.option reltol=1e-4

* Supply through 10 ohm, 10 us ramp from zero
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
.include benches/macro.inc

.control
save v(vref) i(vsup) v(xdut.xstartup_en)
tran 20n 200u 0 100n
meas tran vref_hold avg v(vref) from=180u to=200u
meas tran supply_amps avg i(vsup) from=180u to=200u
meas tran kick_enable find v(xdut.xstartup_en) at=200u
let supply_current = -supply_amps*1e6
print supply_current
* VREF counts only in the running state, so it reads 0 V while the kick is still on
let vref = vref_hold * (kick_enable lt 0.5)
print vref
.endc
.end
