* epigap spread: VREF of one mismatch sample at 27 C, code 4, after power-up from 0 V

.include cells/epigap.spice
.param cload=0 code=4 fine=2
.option reltol=1e-4

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
.include benches/macro.inc

.control
save v(vref) v(xdut.xstartup.en)
tran 20n 120u 0 100n
meas tran vref avg v(vref) from=100u to=120u
meas tran kick_enable find v(xdut.xstartup.en) at=120u
.endc
.end
