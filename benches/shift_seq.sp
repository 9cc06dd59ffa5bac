* epigap shift_seq: the level shifters alone through the supply sequence of benches/sequence.sp

* The drawn shifters (signoff supplies their extracted netlist) drive the trim cell's inverters
* and the gates that PWRDNH drives in the mirror and the start-up cell, copied from their
* schematics. PG, the mirror's gate line that biases the detector's pull-up, comes from a mirror
* unit carrying its share of I0 (about 22 uA at tt over 13 units). No bipolar core is in the
* circuit, so the shifters' own read-out is judged apart from the reference's settling.
.include cells/epigap_shift.spice
.include cells/epigap_trim.spice
.param dramp=1u
.option reltol=1e-4

* Phases as in benches/sequence.sp: A AVDD up alone, B DVDD up with the default code, C DVDD
* down, D DVDD up with coarse 3 and fine 1, E DVDD down, F DVDD up with the default code and
* PWRDN high
.param ta=40u t1={ta+dramp} t2={t1+20u} t3={t2+20u} t4={t3+25u} t5={t4+30u} tend={t5+15u}
.csparam ta={ta}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam tend={tend}
.csparam half={vdd/2}

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup avdd 10
vss vss 0 0
vlogic logic 0 pwl(0 0 {ta} 0 {t1} {dvdd} {t2} {dvdd} {t2+1u} 0 {t3} 0 {t3+1u} {dvdd}
+ {t4} {dvdd} {t4+1u} 0 {t5} 0 {t5+1u} {dvdd})
rlogic logic dvdd 10

* Pins from DVDD-level logic through 1 kohm, changed only while DVDD is at 0 V
vbit0 bit0 0 pwl(0 0 {t2+5u} 0 {t2+5.1u} 1 {t4+5u} 1 {t4+5.1u} 0)
vbit1 bit1 0 pwl(0 0 {t2+5u} 0 {t2+5.1u} 1 {t4+5u} 1 {t4+5.1u} 0)
vbit2 bit2 0 pwl(0 1 {t2+5u} 1 {t2+5.1u} 0 {t4+5u} 0 {t4+5.1u} 1)
vbitf0 bitf0 0 pwl(0 0 {t2+5u} 0 {t2+5.1u} 1 {t4+5u} 1 {t4+5.1u} 0)
vbitf1 bitf1 0 pwl(0 1 {t2+5u} 1 {t2+5.1u} 0 {t4+5u} 0 {t4+5.1u} 1)
vbitpd bitpd 0 pwl(0 0 {t4+5u} 0 {t4+5.1u} 1)
bt0 t0s 0 v=v(dvdd)*v(bit0)
bt1 t1s 0 v=v(dvdd)*v(bit1)
bt2 t2s 0 v=v(dvdd)*v(bit2)
bf0 f0s 0 v=v(dvdd)*v(bitf0)
bf1 f1s 0 v=v(dvdd)*v(bitf1)
bpd pds 0 v=v(dvdd)*v(bitpd)
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rpd pds pwrdn 1k

* PG from one mirror unit (cells/epigap_mirror.spice) at I0/13, on from the start of the ramp
xmd pg pg avdd avdd sg13_hv_pmos w=12.8u l=5.6u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u
iunit pg vss pwl(0 0 1u 1.7u)

xshift avdd dvdd vss pg t0 t1 t2 f0 f1 pwrdn t0h t1h t2h f0h f1h pwrdnh epigap_shift

* Loads: the trim cell with its switches across a segment string at the core's level, and
* the PWRDN gates of the mirror (inverter and VREF pull-down) and of the start-up cell
xtrim avdd vss t0h t1h t2h f0h f1h s0 s1 s2 sf0 sf1 b epigap_trim
vb b 0 0.5
rs0 s0 b 1k
rs1 s1 s0 1k
rs2 s2 s1 1k
rsf0 sf0 s2 250
rsf1 sf1 sf0 500
xinp run pwrdnh avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn run pwrdnh vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdown vref pwrdnh vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
rvref avdd vref 100k
xmus en pwrdnh u5 avdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmclamp en pwrdnh vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ru5 avdd u5 10meg

.control
save v(avdd) v(dvdd) v(t0h) v(t1h) v(t2h) v(f0h) v(f1h) v(pwrdnh) v(xshift.det)
tran 20n $&tend 0 10n
let ends = vector(6)
let ends[0] = ta
let ends[1] = t2
let ends[2] = t3
let ends[3] = t4
let ends[4] = t5
let ends[5] = tend
* Six outputs at the end of each phase: the default state (coarse 4, fine 2, PWRDN low) with
* DVDD at 0 V or carrying the default code, coarse 3 and fine 1 in phase D, PWRDN in phase F
compose expected values 0 0 1 0 1 0  0 0 1 0 1 0  0 0 1 0 1 0  1 1 0 1 0 0  0 0 1 0 1 0  0 0 1 0 1 1
let read_right = 0
let index = 0
while index < 6
  let stop = ends[index] - 20n
  let column = 0
  foreach output t0h t1h t2h f0h f1h pwrdnh
    meas tran level find v($output) at=$&stop
    let want = expected[6*index + column]
    let got = level gt half
    if got eq want
      let read_right = read_right + 1
    end
    let column = column + 1
  end
  let index = index + 1
end
print read_right
.endc
.end
