* The macro as the benches see it: trim pins tied by the code, PWRDN tied low, VREF loaded by
* cload

vss vss 0 0
et0 t0 0 vdd 0 {code-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)}
rpwrdn pwrdn vss 1k
xdut vdd vss vref t0 t1 t2 pwrdn epigap
cl vref vss {cload}
