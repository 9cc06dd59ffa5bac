* epigap wake: power-down through the supply ramp, wake-up, then a 1 us PWRDN pulse

.include cells/epigap.spice
.param cload=0 code=4 fine=2
.param twake=50u tpulse=120u
.param step=20n
.csparam step={step}
.option reltol=1e-4

* Supply through 10 ohm, 1 us ramp from zero
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
vss vss 0 0

* The chip's logic supply, up with AVDD
vlogic logic 0 pwl(0 0 1u {dvdd})
rlogic logic dvdd 10

* PWRDN from a DVDD-level source through 1 kohm with 10 ns edges: high with the supply, falls at
* twake, then one pulse
vpwrdn drive 0 pwl(0 0 1u {dvdd} {twake} {dvdd} {twake+10n} 0 {tpulse} 0 {tpulse+10n} {dvdd}
+ {tpulse+1u} {dvdd} {tpulse+1.01u} 0)
rpwrdn drive pwrdn 1k

* Trim pins from DVDD-level sources by the coarse and fine codes, VREF loaded by cload
et0 t0s 0 dvdd 0 {code-2*floor(code/2)}
et1 t1s 0 dvdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2s 0 dvdd 0 {floor(code/4)}
ef0 f0s 0 dvdd 0 {fine-2*floor(fine/2)}
ef1 f1s 0 dvdd 0 {floor(fine/2)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
xdut vdd dvdd vss vref t0 t1 t2 pwrdn f0 f1 epigap
cl vref vss {cload}

* A copy of the VREF pull-down, gate at VSS and drain held at VREF through a 0 V sense source.
* The drawn device cannot be probed by name once the mirror is extracted.
epulldown copy 0 vref 0 1
vpulldown copy copy_drain 0
xpulldown copy_drain 0 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(sup) v(drive) v(xdut.a) v(xdut.b) v(xdut.xstartup.en) i(vsup) i(vpulldown)

* 20 ns steps at most; every edge of the sources is a breakpoint (doc/notes/wake.md)
tran 20n 190u 0 $&step

* Off current of the VREF pull-down, a DC load on VREF while running
meas tran pulldown_amps avg i(vpulldown) from=115u to=120u
let pulldown_leakage = pulldown_amps*1e9
print pulldown_leakage

wrdata wake.txt v(vref) v(sup) v(drive) v(xdut.a) v(xdut.b) v(xdut.xstartup.en) i(vsup)
.endc
.end
