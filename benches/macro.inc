* The macro as the benches see it: trim pins tied by the coarse code and the fine code, PWRDN
* tied low, VREF loaded by cload. Fine code 2 (FINE1 high, FINE0 low) is the default.

vss vss 0 0
et0 t0 0 vdd 0 {code-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)}
ef0 f0 0 vdd 0 {fine-2*floor(fine/2)}
ef1 f1 0 vdd 0 {floor(fine/2)}
rpwrdn pwrdn vss 1k
xdut vdd vss vref t0 t1 t2 pwrdn f0 f1 epigap
cl vref vss {cload}
