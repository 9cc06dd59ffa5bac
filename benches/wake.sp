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

* PWRDN through 1 kohm with 10 ns edges: high with the supply, falls at twake, then one pulse
vpwrdn drive 0 pwl(0 0 1u {vdd} {twake} {vdd} {twake+10n} 0 {tpulse} 0 {tpulse+10n} {vdd}
+ {tpulse+1u} {vdd} {tpulse+1.01u} 0)
rpwrdn drive pwrdn 1k

* Trim pins tied by the coarse and fine codes, VREF loaded by cload
et0 t0 0 vdd 0 {code-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)}
ef0 f0 0 vdd 0 {fine-2*floor(fine/2)}
ef1 f1 0 vdd 0 {floor(fine/2)}
xdut vdd vss vref t0 t1 t2 pwrdn f0 f1 epigap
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
