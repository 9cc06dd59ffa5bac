* The macro as the benches see it. The control pins are driven as the chip's logic drives them,
* from DVDD-level sources through 1 kohm: the trim pins by the coarse and the fine code, PWRDN
* low. Fine code 2 (FINE1 high, FINE0 low) is the default. VREF is loaded by cload.

vss vss 0 0
vlogic logic 0 {dvdd}
rlogic logic dvdd 10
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
rpwrdn pwrdn vss 1k
xdut vdd dvdd vss vref t0 t1 t2 pwrdn f0 f1 epigap
cl vref vss {cload}
