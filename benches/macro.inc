* The macro as the benches see it: trim pins tied by the code, VREF loaded by cload

vss vss 0 0
et0 t0 0 vdd 0 {code-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)}
xdut vdd vss vref t0 t1 t2 epigap
cl vref vss {cload}
