* epigap loop: Q3 loop and bias loop gains by Tian's method, leaves wired directly

.include cells/epigap.spice
.param cload=0 code=4 fine=2
.option reltol=1e-4

vsup sup 0 dc {vdd}
rsup sup vdd 10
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

* epigap and epigap_bias, with a probe where each loop is opened
xshift vdd dvdd vss pg t0 t1 t2 f0 f1 pwrdn t0h t1h t2h f0h f1h pwrdnh epigap_shift
xmirror vdd vss kick pd pg pc vref pwrdnh epigap_mirror
xreplica vss kick pd pc sense epigap_replica
xcore vref vss a b q3b s0 s1 s2 sf0 sf1 epigap_core
xstartup vdd vss kick a sense pwrdnh epigap_startup
xtrim vdd vss t0h t1h t2h f0h f1h s0 s1 s2 sf0 sf1 b epigap_trim
xleak vdd vss vref b epigap_leak
cl vref vss {cload}

* Tian probes: series source from the driving side, shunt source into it
vcore b q3b dc 0 ac 0
icore 0 b dc 0 ac 0
vbias pd pg dc 0 ac 0
ibias 0 pd dc 0 ac 0

.nodeset v(vref)=1.04 v(a)=0.68 v(b)=0.63 v(kick)=1.45 v(sense)=0.6
+ v(pg)={vdd-1.0} v(pc)={vdd-1.4} v(xstartup.en)=0.01 v(xreplica.xa)=0.6 v(xshift.det)=0 v(xshift.detb)={vdd} v(xshift.force)=0

.control
set wr_singlescale
set wr_vecnames

op
let op_vref = v(vref)
let op_enable = v(xstartup.en)
let op_supply = -i(vsup)
print op_vref op_enable op_supply

alter @vcore[acmag]=1
ac dec 40 10 10g
wrdata loop_core_v.txt v(b) i(vcore)
alter @vcore[acmag]=0
alter @icore[acmag]=1
ac dec 40 10 10g
wrdata loop_core_i.txt v(b) i(vcore)
alter @icore[acmag]=0

alter @vbias[acmag]=1
ac dec 40 10 10g
wrdata loop_bias_v.txt v(pd) i(vbias)
alter @vbias[acmag]=0
alter @ibias[acmag]=1
ac dec 40 10 10g
wrdata loop_bias_i.txt v(pd) i(vbias)
.endc
.end
