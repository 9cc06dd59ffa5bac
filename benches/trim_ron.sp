epigap_trim switch on-resistance and off leakage

.include cells/epigap_trim.spice

.param vdd=3.3
.param vlow=0.5 iforce=2u ic2=2.2u rlsb=6k
.option method=gear reltol=1e-4 abstol=1e-15
.csparam iforce={iforce}

* supply and trim ties
vsupply supply 0 {vdd}
rsupply supply vdd 10
rtielow tielow 0 1k
rtiehigh tiehigh vdd 1k

* every bit 0, every switch closed
* The forced current runs down the chain F1 to B, so one operating point gives all five drops.
xclosed vdd 0 tielow tielow tielow tielow tielow c0 c1 c2 cf0 cf1 cb epigap_trim
vcb cb 0 {vlow}
iforce 0 cf1 {iforce}

* every bit 1, one open switch per instance
* Each instance puts one segment's drop (IC2 hot times 1, 2 or 4 LSB, or a quarter or half LSB)
* across its switch, with the nodes below it at vlow and those above at vlow plus the drop.
xopen0 vdd 0 tiehigh tiehigh tiehigh tiehigh tiehigh h0 h0 h0 h0 h0 l0 epigap_trim
vh0 h0 0 {vlow + ic2*rlsb}
vl0 l0 0 {vlow}

xopen1 vdd 0 tiehigh tiehigh tiehigh tiehigh tiehigh l1 h1 h1 h1 h1 l1 epigap_trim
vh1 h1 0 {vlow + 2*ic2*rlsb}
vl1 l1 0 {vlow}

xopen2 vdd 0 tiehigh tiehigh tiehigh tiehigh tiehigh l2 l2 h2 h2 h2 l2 epigap_trim
vh2 h2 0 {vlow + 4*ic2*rlsb}
vl2 l2 0 {vlow}

xopenf0 vdd 0 tiehigh tiehigh tiehigh tiehigh tiehigh lf0 lf0 lf0 hf0 hf0 lf0 epigap_trim
vhf0 hf0 0 {vlow + 0.25*ic2*rlsb}
vlf0 lf0 0 {vlow}

xopenf1 vdd 0 tiehigh tiehigh tiehigh tiehigh tiehigh lf1 lf1 lf1 lf1 hf1 lf1 epigap_trim
vhf1 hf1 0 {vlow + 0.5*ic2*rlsb}
vlf1 lf1 0 {vlow}

* every bit 1, no drop anywhere
* With every node at vlow this instance draws only junction current, node by node. Taking it
* from the low-side current of xopen0 to xopenf1 leaves the channel current of the open switch.
xjunction vdd 0 tiehigh tiehigh tiehigh tiehigh tiehigh j0 j1 j2 jf0 jf1 jb epigap_trim
vj0 j0 0 {vlow}
vj1 j1 0 {vlow}
vj2 j2 0 {vlow}
vjf0 jf0 0 {vlow}
vjf1 jf1 0 {vlow}
vjb jb 0 {vlow}

.control
op

* settled operating point only
* ngspice's transient fallback for a failed op can stop with the gates still charging. The
* figures are then wrong, so we print them only when the chain returns the forced current and the
* supply draws no more than leakage.
let chain = i(vcb)
let supply = -i(vsupply)
if abs(chain / iforce - 1) lt 1e-3 and abs(supply) lt 1e-6

* on-resistance from the measured drop and current
  let ron_s0 = (v(c0) - v(cb)) / chain
  let ron_s1 = (v(c1) - v(c0)) / chain
  let ron_s2 = (v(c2) - v(c1)) / chain
  print ron_s0
  print ron_s1
  let ron_f0 = (v(cf0) - v(c2)) / chain
  let ron_f1 = (v(cf1) - v(cf0)) / chain
  print ron_s2
  print ron_f0
  print ron_f1
  let ron_max = ron_s0
  if ron_s1 > ron_max
    let ron_max = ron_s1
  end
  if ron_s2 > ron_max
    let ron_max = ron_s2
  end
  print ron_max
  let ron_fine_max = ron_f0
  if ron_f1 > ron_fine_max
    let ron_fine_max = ron_f1
  end
  print ron_fine_max

* off channel current, and the junction current of all six nodes
  let leak_s0 = i(vl0) - i(vjb)
  let leak_s1 = i(vl1) - i(vjb) - i(vj0)
  let leak_s2 = i(vl2) - i(vjb) - i(vj0) - i(vj1)
  let leak_f0 = i(vlf0) - i(vjb) - i(vj0) - i(vj1) - i(vj2)
  let leak_f1 = i(vlf1) - i(vjb) - i(vj0) - i(vj1) - i(vj2) - i(vjf0)
  let leak_junction = -(i(vj0) + i(vj1) + i(vj2) + i(vjf0) + i(vjf1) + i(vjb))
  print leak_s0
  print leak_s1
  print leak_s2
  print leak_f0
  print leak_f1
  print leak_junction
else
  echo "Error: operating point not settled, chain $&chain A, supply $&supply A"
end
.endc

.end
