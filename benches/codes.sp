* epigap codes: every state of the six control pins from DVDD-level sources, read by the shifters

.include cells/epigap.spice
.param cload=0
.param state=1u start=40u
.csparam state={state}
.csparam start={start}
.csparam half={vdd/2}
.option reltol=1e-4

* AVDD through 10 ohm, 1 us ramp from zero; DVDD up with it
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
vlogic logic 0 pwl(0 0 1u {dvdd})
rlogic logic dvdd 10
vss vss 0 0

* After start, the trim pins count through their 32 codes, one each state (TRIM0 is bit 0, FINE1
* bit 4), and PWRDN rises half a state after the count wraps to 0. Each pin is a DVDD-level gate
* output with 10 ns edges behind 1 kohm. The codes do not change in power-down, where the
* extracted npn13G2 units carry no current and their self-heating nodes stall the solver.
vb0 b0 0 pulse(0 1 {start+state} 10n 10n {state-10n} {2*state})
vb1 b1 0 pulse(0 1 {start+2*state} 10n 10n {2*state-10n} {4*state})
vb2 b2 0 pulse(0 1 {start+4*state} 10n 10n {4*state-10n} {8*state})
vb3 b3 0 pulse(0 1 {start+8*state} 10n 10n {8*state-10n} {16*state})
vb4 b4 0 pulse(0 1 {start+16*state} 10n 10n {16*state-10n} {32*state})
vb5 b5 0 pwl(0 0 {start+32.5*state} 0 {start+32.5*state+10n} 1)
bt0 t0s 0 v=v(dvdd)*v(b0)
bt1 t1s 0 v=v(dvdd)*v(b1)
bt2 t2s 0 v=v(dvdd)*v(b2)
bf0 f0s 0 v=v(dvdd)*v(b3)
bf1 f1s 0 v=v(dvdd)*v(b4)
bpd pds 0 v=v(dvdd)*v(b5)
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rpd pds pwrdn 1k
xdut vdd dvdd vss vref t0 t1 t2 pwrdn f0 f1 epigap
cl vref vss {cload}

.control
save v(xdut.trim0h) v(xdut.trim1h) v(xdut.trim2h) v(xdut.fine0h) v(xdut.fine1h) v(xdut.pwrdnh)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
let stop = start + 33*state
tran 20n $&stop 0 20n

* Each output against its pin near the end of every code, and at the end in power-down
let read_right = 0
let count = 0
while count < 33
  let probe = start + (count + 1)*state - 50n
  if count eq 32
    let probe = stop - 50n
  end
  let bit = 0
  foreach output trim0h trim1h trim2h fine0h fine1h pwrdnh
    meas tran pin find v(b$&bit) at=$&probe
    meas tran level find v(xdut.$output) at=$&probe
    let want = pin gt 0.5
    let got = level gt half
    if got eq want
      let read_right = read_right + 1
    end
    let bit = bit + 1
  end
  let count = count + 1
end
print read_right
.endc
.end
