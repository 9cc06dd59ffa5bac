* epigap startup: supply ramp from zero, settling of VREF, supply at start and collector peaks

.include cells/epigap.spice
.param cload=0 code=4 fine=2 ramp=1u
.param slowstep=50n faststep=10n
.csparam slowstep={slowstep}
.csparam faststep={faststep}
.option reltol=1e-4

* 10 ohm source with the ramp from zero
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 10
.include benches/macro.inc

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(sup) v(xdut.a) v(xdut.b) v(xdut.xstartup.en) i(vsup) v(xdut.xcore.e2)
+ v(xdut.xbias.xreplica.xa) v(xdut.sense) v(xdut.xbias.xreplica.eb) v(xdut.xbias.xreplica.xc)

* Run to 100 us past the end of the ramp. The 1 us ramp runs at faststep (10 ns), which gave the
* figures of 2 ns within 1.3 ns of settling at every corner and load, at a fifth of the time. The
* 1 ms ramp runs at slowstep (50 ns), because 2 ns there costs about 40 minutes a run; 2, 20 and
* 50 ns were compared at every corner (doc/notes/startup.md).
let ramp_time = @vsup[pwl][2]
let stop = ramp_time + 100u
let step_limit = faststep
if ramp_time > 10u
  let step_limit = slowstep
end
tran 50n $&stop 0 $&step_limit

* Collector peaks of Q1, Q2 and Q3 over the whole run, on the fine time steps
meas tran peak_q1 max v(xdut.a)
meas tran peak_q2 max v(xdut.b)
meas tran peak_q3 max v(vref)

* Collector-emitter voltage of every npn13G2 cluster of the macro, highest over the run
let vce_q2 = v(xdut.b) - v(xdut.xcore.e2)
let vce_qb = v(xdut.sense) - v(xdut.xbias.xreplica.eb)
meas tran npn_vce_q2 max vce_q2
meas tran npn_vce_qa max v(xdut.xbias.xreplica.xa)
meas tran npn_vce_qb max vce_qb
meas tran npn_vce_qc max v(xdut.xbias.xreplica.xc)
let peaks = vector(6)
let peaks[0] = peak_q1
let peaks[1] = npn_vce_q2
let peaks[2] = peak_q3
let peaks[3] = npn_vce_qa
let peaks[4] = npn_vce_qb
let peaks[5] = npn_vce_qc
let npn_vce_max = vecmax(peaks)
print npn_vce_max

linearize v(vref) v(sup) v(xdut.xstartup.en) i(vsup)
wrdata startup.txt v(vref) v(sup) v(xdut.xstartup.en) i(vsup)
.endc
.end
