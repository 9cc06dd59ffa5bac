* epigap sequence: AVDD up with DVDD at 0 V, then DVDD up, down and up again with the pins changed

* The leaves are wired as in cells/epigap.spice, with a sense source in the shifters' AVDD.
* signoff supplies the extracted netlist of every leaf in place of the schematics below.
.include cells/epigap.spice
.include cells/epigap_core.spice
.include cells/epigap_mirror.spice
.include cells/epigap_replica.spice
.include cells/epigap_startup.spice
.include cells/epigap_trim.spice
.include cells/epigap_leak.spice
.include cells/epigap_npn8.spice
.include cells/epigap_runit.spice
.include cells/epigap_hunit.spice
.include cells/epigap_shift.spice
.param cload=0 dramp=1u step=10n
.csparam dramp={dramp}
.csparam step={step}
* trtol=1 (default 7) keeps the steps short through the shifters' flips and the code changes,
* where the default stalled at one corner or another (doc/failures/sequence-self-heating-stall.md)
.option reltol=1e-4 trtol=1

* Phases: A AVDD up alone, B DVDD up with the default code, C DVDD down, D DVDD up with
* coarse 3 and fine 1, E DVDD down, F DVDD up with the default code and PWRDN high
* With a 1 ms DVDD ramp, AVDD ramps in 10 us, as in the op bench, so that 100 ns steps resolve it
.param slow={dramp > 10u} aramp={slow ? 10u : 1u} ta={slow ? 80u : 40u}
.param t1={ta+dramp} t2={t1+20u} t3={t2+20u} t4={t3+25u} t5={t4+30u} tend={t5+15u}
.csparam ta={ta}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam tend={tend}
.csparam half={vdd/2}

* AVDD through 10 ohm, ramp from zero
vsup sup 0 pwl(0 0 {aramp} {vdd})
rsup sup avdd 10
vss vss 0 0

* DVDD through 10 ohm
vlogic logic 0 pwl(0 0 {ta} 0 {t1} {dvdd} {t2} {dvdd} {t2+1u} 0 {t3} 0 {t3+1u} {dvdd}
+ {t4} {dvdd} {t4+1u} 0 {t5} 0 {t5+1u} {dvdd})
rlogic logic dvdd 10

* Pin levels from the chip's logic, which runs on DVDD, through 1 kohm. Each level changes only
* while DVDD is at 0 V.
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

* epigap
vshift avdd avdd_shift 0
xshift avdd_shift dvdd vss pg t0 t1 t2 f0 f1 pwrdn t0h t1h t2h f0h f1h pwrdnh epigap_shift
xbias avdd vss vref kick sense pwrdnh pg epigap_bias
xcore vref vss a b b s0 s1 s2 sf0 sf1 epigap_core
xstartup avdd vss kick a sense pwrdnh epigap_startup
xtrim avdd vss t0h t1h t2h f0h f1h s0 s1 s2 sf0 sf1 b epigap_trim
xleak avdd vss vref b epigap_leak
cl vref vss {cload}

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(avdd) v(dvdd) v(xstartup.en) i(vsup) i(vlogic) i(vshift)
+ v(t0h) v(t1h) v(t2h) v(f0h) v(f1h) v(pwrdnh)

* A 1 ms DVDD ramp runs through phase C alone, where no latch flips, with 100 ns steps at most.
* The full sequence runs with 10 ns steps, because at 20 ns the shifters' flips stalled the
* solver at ff_hot (doc/failures/sequence-self-heating-stall.md).
if dramp > 10u
  tran 20n $&t3 0 100n
  meas tran ramp_high max v(vref) from=$&ta to=$&t3
  meas tran ramp_low min v(vref) from=$&ta to=$&t3
  let start = t2 - 5u
  meas tran vref_default avg v(vref) from=$&start to=$&t2
  let ramp_excursion = 100*max(ramp_high - vref_default, vref_default - ramp_low)/vref_default
  print ramp_excursion
else
tran 20n $&tend 0 $&step

* VREF at the end of each phase
let ends = vector(6)
let ends[0] = ta
let ends[1] = t2
let ends[2] = t3
let ends[3] = t4
let ends[4] = t5
let ends[5] = tend
let vref_at = vector(6)
let index = 0
while index < 6
  let stop = ends[index]
  let start = stop - 5u
  meas tran phase_vref avg v(vref) from=$&start to=$&stop
  let vref_at[index] = phase_vref
  let index = index + 1
end
let vref_default = vref_at[1]
let vref_code = vref_at[3]
print vref_at

* Against the default code with DVDD up: DVDD absent after the AVDD ramp, and after each fall
let offsets = vector(3)
let offsets[0] = abs(vref_at[0] - vref_default)
let offsets[1] = abs(vref_at[2] - vref_default)
let offsets[2] = abs(vref_at[4] - vref_default)
let dvdd_off_vref = vecmax(offsets)*1e3
print dvdd_off_vref
let code_step = (vref_code - vref_default)*1e3
print code_step

* VREF through the DVDD ramp, hold and fall with the default code, against its final value
meas tran ramp_high max v(vref) from=$&ta to=$&t3
meas tran ramp_low min v(vref) from=$&ta to=$&t3
let ramp_excursion = 100*max(ramp_high - vref_default, vref_default - ramp_low)/vref_default
print ramp_excursion

* Power-down from the pins at the end
let seq_pd_vref = abs(vref_at[5])*1e3
print seq_pd_vref

* Static current of the shifters from AVDD and from DVDD, pins at either level
let start_d = t4 - 5u
let start_b = t2 - 5u
meas tran avdd_b avg i(vshift) from=$&start_b to=$&t2
meas tran dvdd_b avg i(vlogic) from=$&start_b to=$&t2
meas tran avdd_d avg i(vshift) from=$&start_d to=$&t4
meas tran dvdd_d avg i(vlogic) from=$&start_d to=$&t4
let shift_avdd_current = max(abs(avdd_b), abs(avdd_d))*1e9
let shift_dvdd_current = max(abs(dvdd_b), abs(dvdd_d))*1e9
print shift_avdd_current shift_dvdd_current

* Shifter outputs at the end of each phase against the level they must read
* Columns TRIM0..2, FINE0..1, PWRDN; rows phases A to F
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
end

wrdata sequence.txt v(vref) v(avdd) v(dvdd) v(pwrdnh)
.endc
.end
