* epigap codes: every trim code and PWRDN from DVDD-level sources, read by the shifters

.include cells/epigap.spice
.param cload=0
.csparam half={vdd/2}
* The DC sweep stays at ngspice's pivot floor: under the configurations' 1e-20 it crawled
.option reltol=1e-4 pivtol=1e-13

vsup sup 0 dc {vdd}
rsup sup vdd 10
vlogic logic 0 dc {dvdd}
rlogic logic dvdd 10
vss vss 0 0

* A DC sweep of the state source counts the trim pins through their 32 codes (TRIM0 is bit 0,
* FINE1 bit 4) with PWRDN low, then sets PWRDN high. Each pin is a DVDD-level gate output behind
* 1 kohm. A DC sweep, because a code that changes in a transient of the extracted macro can stall
* the solver (doc/failures/sequence-self-heating-stall.md).
vstate state 0 dc 0
bt0 t0s 0 v=v(dvdd)*(floor(v(state)+0.5) - 2*floor((floor(v(state)+0.5))/2))
bt1 t1s 0 v=v(dvdd)*(floor((floor(v(state)+0.5))/2) - 2*floor((floor(v(state)+0.5))/4))
bt2 t2s 0 v=v(dvdd)*(floor((floor(v(state)+0.5))/4) - 2*floor((floor(v(state)+0.5))/8))
bf0 f0s 0 v=v(dvdd)*(floor((floor(v(state)+0.5))/8) - 2*floor((floor(v(state)+0.5))/16))
bf1 f1s 0 v=v(dvdd)*(floor((floor(v(state)+0.5))/16) - 2*floor((floor(v(state)+0.5))/32))
bpd pds 0 v=v(dvdd)*floor((floor(v(state)+0.5))/32)
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rpd pds pwrdn 1k
xdut vdd dvdd vss vref t0 t1 t2 pwrdn f0 f1 epigap
cl vref vss {cload}
.include benches/state.inc

.control
save v(vref) v(xdut.xstartup.en) v(xdut.trim0h) v(xdut.trim1h) v(xdut.trim2h) v(xdut.fine0h)
+ v(xdut.fine1h) v(xdut.pwrdnh) v(t0s) v(t1s) v(t2s) v(f0s) v(f1s) v(pds) v(dvdd)
dc vstate 0 32 1

* Each output against its pin, at every state
let pin_half = v(dvdd)/2
let right = (v(xdut.trim0h) gt half) eq (v(t0s) gt pin_half)
let right = right + ((v(xdut.trim1h) gt half) eq (v(t1s) gt pin_half))
let right = right + ((v(xdut.trim2h) gt half) eq (v(t2s) gt pin_half))
let right = right + ((v(xdut.fine0h) gt half) eq (v(f0s) gt pin_half))
let right = right + ((v(xdut.fine1h) gt half) eq (v(f1s) gt pin_half))
let right = right + ((v(xdut.pwrdnh) gt half) eq (v(pds) gt pin_half))
let read_right = mean(right)*length(right)
print read_right

* The 32 codes must be solved in the running state: VREF in its window and the kick off
let vref_code = v(vref)[0,31]
let enable_code = v(xdut.xstartup.en)[0,31]
let running = (vref_code gt 0.95)*(vref_code lt 1.25)*(enable_code lt 0.5)
let running_codes = mean(running)*length(running)
print running_codes
let pd_vref = abs(v(vref)[32])*1e3
print pd_vref
.endc
.end
