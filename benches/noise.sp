* epigap noise: output noise density at 1 kHz from .noise

.include cells/epigap.spice
.param cload=0 code=4
.option reltol=1e-4

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vss vss 0 0
et0 t0 0 vdd 0 {code-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)}
xdut vdd vss vref t0 t1 t2 epigap
cl vref vss {cload}

.nodeset v(vref)=1.04 v(xdut.a)=0.68 v(xdut.b)=0.63 v(xdut.kick)=1.45 v(xdut.sense)=0.6
+ v(xdut.xbias.pg)={vdd-1.0} v(xdut.xbias.pc)={vdd-1.4} v(xdut.xstartup.en)=0.01
+ v(xdut.xbias.xreplica.xa)=0.6

.control
op
let op_vref = v(vref)
let op_enable = v(xdut.xstartup.en)
let op_supply = -i(vsup)
print op_vref op_enable op_supply

* One point at 1 kHz, with every device's share listed
noise v(vref) vsup lin 1 1k 1k 1
setplot noise1
let density_1k = onoise_spectrum*1e9
print density_1k
print all > noise_parts.txt
.endc
.end
