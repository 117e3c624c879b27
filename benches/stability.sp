* cavrange stability bench: differential and common-mode loop gain of each OTA
*******************************************************************************
* stability.sp
* Loop gain of ota1 to ota3 in both gain settings, real loads
*******************************************************************************

* Each OTA sits in its own capacitor network, held in the amplify phase by DC
* levels, and drives the next stage's capacitors and comparators while they
* track (stage 3 drives the 1 pF output load). The differential loop is broken
* at the summing nodes by voltage injection, where the OTA gate is the high
* impedance side. The common-mode loop closes inside the OTA through its
* sensing and refresh capacitors onto node cmc. A current is injected there and
* the loop gain is T = -Y v / (1 + Y v), with Y the admittance of those four
* capacitors (taken from reference instances below) and v the output common
* mode. The DC level of cmc comes from a testbench servo through 10 MOhm, which
* is open at the crossover frequencies.

.param vdd=1.2

vdda vdda 0 dc {vdd}
vcm  vcm  0 dc {vdd/2}
vsum vsum 0 dc 0.3

* reference instances of the CMFB capacitors of ota1 and ota3, and of ota2
xcr1 cr1 0 cap_cmim w=6.32u l=6.32u
xcr2 cr2 0 cap_cmim w=5.16u l=5.16u
vcr1 cr1 0 dc 0 ac 1
vcr2 cr2 0 dc 0 ac 1

* ota1, high gain
vhi1h  hi1h  0 dc {vdd}
vhib1h hib1h 0 dc 0
vlo1h  lo1h  0 dc 0
vlob1h lob1h 0 dc {vdd}
xc1h  vcm vcm sp1h sn1h op1h on1h vcm vsum 0 vdda 0 vdda vdda 0 hi1h hib1h lo1h lob1h vdda 0 capnet1
vfp1h fp1h sp1h dc 0 ac 0.5
vfn1h fn1h sn1h dc 0 ac -0.5
xo1h  fn1h fp1h op1h on1h vcm ib1h 0 vdda vdda 0 vdda 0 ota1
iib1h ib1h 0 10u
bsv1h sv1h 0 v='(v(op1h)+v(on1h))/2-v(vcm)+v(xo1h.vbn1)'
rsv1h sv1h xo1h.cmc 10meg
icm1h 0 xo1h.cmc dc 0 ac 0
xl1h  op1h on1h ls1hp ls1hn vcm vcm vcm vsum vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1h op1h on1h vcm vcm vsum vdda 0 0 qh1h qhb1h vdda 0 comparator
xkl1h op1h on1h vcm vcm vsum vdda 0 0 ql1h qlb1h vdda 0 comparator
cwp1h op1h 0 60f
cwn1h on1h 0 60f

* ota1, unity gain
vhi1l  hi1l  0 dc 0
vhib1l hib1l 0 dc {vdd}
vlo1l  lo1l  0 dc {vdd}
vlob1l lob1l 0 dc 0
xc1l  vcm vcm sp1l sn1l op1l on1l vcm vsum 0 vdda 0 vdda vdda 0 hi1l hib1l lo1l lob1l vdda 0 capnet1
vfp1l fp1l sp1l dc 0 ac 0.5
vfn1l fn1l sn1l dc 0 ac -0.5
xo1l  fn1l fp1l op1l on1l vcm ib1l 0 vdda vdda 0 vdda 0 ota1
iib1l ib1l 0 10u
bsv1l sv1l 0 v='(v(op1l)+v(on1l))/2-v(vcm)+v(xo1l.vbn1)'
rsv1l sv1l xo1l.cmc 10meg
icm1l 0 xo1l.cmc dc 0 ac 0
xl1l  op1l on1l ls1lp ls1ln vcm vcm vcm vsum vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1l op1l on1l vcm vcm vsum vdda 0 0 qh1l qhb1l vdda 0 comparator
xkl1l op1l on1l vcm vcm vsum vdda 0 0 ql1l qlb1l vdda 0 comparator
cwp1l op1l 0 60f
cwn1l on1l 0 60f

* ota2, high gain
vhi2h  hi2h  0 dc {vdd}
vhib2h hib2h 0 dc 0
vlo2h  lo2h  0 dc 0
vlob2h lob2h 0 dc {vdd}
xc2h  vcm vcm sp2h sn2h op2h on2h vcm vsum 0 vdda 0 vdda vdda 0 hi2h hib2h lo2h lob2h vdda 0 capnet2
vfp2h fp2h sp2h dc 0 ac 0.5
vfn2h fn2h sn2h dc 0 ac -0.5
xo2h  fn2h fp2h op2h on2h vcm ib2h 0 vdda vdda 0 vdda 0 ota2
iib2h ib2h 0 10u
bsv2h sv2h 0 v='(v(op2h)+v(on2h))/2-v(vcm)+v(xo2h.vbn1)'
rsv2h sv2h xo2h.cmc 10meg
icm2h 0 xo2h.cmc dc 0 ac 0
xl2h  op2h on2h ls2hp ls2hn vcm vcm vcm vsum vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2h op2h on2h vcm vcm vsum vdda 0 0 qh2h qhb2h vdda 0 comparator
xkl2h op2h on2h vcm vcm vsum vdda 0 0 ql2h qlb2h vdda 0 comparator
cwp2h op2h 0 60f
cwn2h on2h 0 60f

* ota2, unity gain
vhi2l  hi2l  0 dc 0
vhib2l hib2l 0 dc {vdd}
vlo2l  lo2l  0 dc {vdd}
vlob2l lob2l 0 dc 0
xc2l  vcm vcm sp2l sn2l op2l on2l vcm vsum 0 vdda 0 vdda vdda 0 hi2l hib2l lo2l lob2l vdda 0 capnet2
vfp2l fp2l sp2l dc 0 ac 0.5
vfn2l fn2l sn2l dc 0 ac -0.5
xo2l  fn2l fp2l op2l on2l vcm ib2l 0 vdda vdda 0 vdda 0 ota2
iib2l ib2l 0 10u
bsv2l sv2l 0 v='(v(op2l)+v(on2l))/2-v(vcm)+v(xo2l.vbn1)'
rsv2l sv2l xo2l.cmc 10meg
icm2l 0 xo2l.cmc dc 0 ac 0
xl2l  op2l on2l ls2lp ls2ln vcm vcm vcm vsum vdda 0 vdda 0 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2l op2l on2l vcm vcm vsum vdda 0 0 qh2l qhb2l vdda 0 comparator
xkl2l op2l on2l vcm vcm vsum vdda 0 0 ql2l qlb2l vdda 0 comparator
cwp2l op2l 0 60f
cwn2l on2l 0 60f

* ota3, high gain
vhi3h  hi3h  0 dc {vdd}
vhib3h hib3h 0 dc 0
vlo3h  lo3h  0 dc 0
vlob3h lob3h 0 dc {vdd}
xc3h  vcm vcm sp3h sn3h op3h on3h vcm vsum 0 vdda 0 vdda vdda 0 hi3h hib3h lo3h lob3h vdda 0 capnet3
vfp3h fp3h sp3h dc 0 ac 0.5
vfn3h fn3h sn3h dc 0 ac -0.5
xo3h  fn3h fp3h op3h on3h vcm ib3h 0 vdda vdda 0 vdda 0 ota3
iib3h ib3h 0 10u
bsv3h sv3h 0 v='(v(op3h)+v(on3h))/2-v(vcm)+v(xo3h.vbn1)'
rsv3h sv3h xo3h.cmc 10meg
icm3h 0 xo3h.cmc dc 0 ac 0
clp3h op3h 0 1p
cln3h on3h 0 1p
cwp3h op3h 0 40f
cwn3h on3h 0 40f

* ota3, unity gain
vhi3l  hi3l  0 dc 0
vhib3l hib3l 0 dc {vdd}
vlo3l  lo3l  0 dc {vdd}
vlob3l lob3l 0 dc 0
xc3l  vcm vcm sp3l sn3l op3l on3l vcm vsum 0 vdda 0 vdda vdda 0 hi3l hib3l lo3l lob3l vdda 0 capnet3
vfp3l fp3l sp3l dc 0 ac 0.5
vfn3l fn3l sn3l dc 0 ac -0.5
xo3l  fn3l fp3l op3l on3l vcm ib3l 0 vdda vdda 0 vdda 0 ota3
iib3l ib3l 0 10u
bsv3l sv3l 0 v='(v(op3l)+v(on3l))/2-v(vcm)+v(xo3l.vbn1)'
rsv3l sv3l xo3l.cmc 10meg
icm3l 0 xo3l.cmc dc 0 ac 0
clp3l op3l 0 1p
cln3l on3l 0 1p
cwp3l op3l 0 40f
cwn3l on3l 0 40f

.options num_threads=1 rshunt=1e12

.control
set num_threads=1

* differential loops
ac dec 40 1k 3g
let worst_dm = 1000
foreach case 1h 1l 2h 2l 3h 3l
  let loop = -(v(sp$case)-v(sn$case))/(v(fp$case)-v(fn$case))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase find loop_deg when loop_db=0 fall=1
  let margin = 180 + phase - 360*floor((phase+180)/360)
  let pm_dm_$case = margin
  if margin < worst_dm
    let worst_dm = margin
  end
  print pm_dm_$case crossing
end

let dm_phase_margin_deg = worst_dm
print dm_phase_margin_deg

* common-mode loops
foreach case 1h 1l 2h 2l 3h 3l
  alter vfp$case acmag = 0
  alter vfn$case acmag = 0
  alter icm$case acmag = 1
end
ac dec 40 1k 3g
let worst_cm = 1000
foreach case 1h 1l 2h 2l 3h 3l
  let admittance = -4*i(vcr1)
  if $case = 2h
    let admittance = -4*i(vcr2)
  end
  if $case = 2l
    let admittance = -4*i(vcr2)
  end
  let common = (v(op$case)+v(on$case))/2
  let loop = -admittance*common/(1+admittance*common)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase find loop_deg when loop_db=0 fall=1
  let margin = 180 + phase - 360*floor((phase+180)/360)
  let pm_cm_$case = margin
  if margin < worst_cm
    let worst_cm = margin
  end
  print pm_cm_$case crossing
end

let cm_phase_margin_deg = worst_cm
print cm_phase_margin_deg
.endc

.end
