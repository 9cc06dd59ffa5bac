* epigap op: power-up from 0 V, then hold; VREF and supply current from the transient

.include cells/epigap.spice
.param cload=0 code=4 fine=2
.option reltol=1e-4

* Supply through 10 ohm, 10 us ramp from zero
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
.include benches/macro.inc

.control
save v(vref) i(vsup) v(xdut.a) v(xdut.b) v(xdut.xcore.e2) v(xdut.kick) v(xdut.sense) v(xdut.xbias.xreplica.eb) v(xdut.xbias.xreplica.xc) v(xdut.xbias.xreplica.xa) v(xdut.xstartup.en)
tran 20n 200u 0 100n
meas tran vref avg v(vref) from=180u to=200u
meas tran supply_amps avg i(vsup) from=180u to=200u
let supply_current = -supply_amps*1e6
print supply_current

* npn13G2 collector-emitter voltage, highest over the run, every cluster
let vce_q2 = v(xdut.b) - v(xdut.xcore.e2)
let vce_qb = v(xdut.sense) - v(xdut.xbias.xreplica.eb)
meas tran npn_vce_q1 max v(xdut.a)
meas tran npn_vce_q2 max vce_q2
meas tran npn_vce_q3 max v(vref)
meas tran npn_vce_qa max v(xdut.xbias.xreplica.xa)
meas tran npn_vce_qb max vce_qb
meas tran npn_vce_qc max v(xdut.xbias.xreplica.xc)
let peaks = vector(6)
let peaks[0] = npn_vce_q1
let peaks[1] = npn_vce_q2
let peaks[2] = npn_vce_q3
let peaks[3] = npn_vce_qa
let peaks[4] = npn_vce_qb
let peaks[5] = npn_vce_qc
let npn_vce_max = vecmax(peaks)
print npn_vce_max

* kick released: enable node low at the end
meas tran kick_enable find v(xdut.xstartup.en) at=200u
.endc
.end
