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
* mode.

* The summing nodes take their DC level from vsum and node cmc from a testbench
* servo, each through 1 GH in series with 10 MOhm, open above a few hertz. An
* inductor is used because leakage lifts a floating summing node by up to
* 0.5 V at ff_hot, while a resistor large enough to stay open would drop
* millivolts on that leakage. The 10 MOhm lets the transient start.

* The transient at the end injects 3 to 5 fC into each cmc, an output
* common-mode step of about 20 mV, and prints its overshoot and its settling
* time to 1%. The circuit is reset before it, because the transient did not
* start from the state left by the AC runs.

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
xc1h vcm vcm sp1h sn1h op1h on1h vcm vsum 0 vdda 0 vdda 0 hi1h hib1h lo1h lob1h vdda 0 capnet1
vfp1h fp1h sp1h dc 0 ac 0.5
vfn1h fn1h sn1h dc 0 ac -0.5
lsp1h sp1h msp1h 1g
rsp1h msp1h vsum 10meg
lsn1h sn1h msn1h 1g
rsn1h msn1h vsum 10meg
xo1h  fn1h fp1h op1h on1h vcm ib1h 0 vdda vdda 0 vdda 0 ota1
iib1h ib1h 0 10u
bsv1h sv1h 0 v='(v(op1h)+v(on1h))/2-v(vcm)+v(xo1h.vbn1)'
lsv1h sv1h ms1h 1g
rsv1h ms1h xo1h.cmc 10meg
icm1h 0 xo1h.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
xl1h op1h on1h ls1hp ls1hn vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1h op1h on1h vcm vcm vsum vdda 0 qh1h qhb1h vdda 0 comparator
xkl1h op1h on1h vcm vcm vsum vdda 0 ql1h qlb1h vdda 0 comparator
cwp1h op1h 0 60f
cwn1h on1h 0 60f

* ota1, unity gain
vhi1l  hi1l  0 dc 0
vhib1l hib1l 0 dc {vdd}
vlo1l  lo1l  0 dc {vdd}
vlob1l lob1l 0 dc 0
xc1l vcm vcm sp1l sn1l op1l on1l vcm vsum 0 vdda 0 vdda 0 hi1l hib1l lo1l lob1l vdda 0 capnet1
vfp1l fp1l sp1l dc 0 ac 0.5
vfn1l fn1l sn1l dc 0 ac -0.5
lsp1l sp1l msp1l 1g
rsp1l msp1l vsum 10meg
lsn1l sn1l msn1l 1g
rsn1l msn1l vsum 10meg
xo1l  fn1l fp1l op1l on1l vcm ib1l 0 vdda vdda 0 vdda 0 ota1
iib1l ib1l 0 10u
bsv1l sv1l 0 v='(v(op1l)+v(on1l))/2-v(vcm)+v(xo1l.vbn1)'
lsv1l sv1l ms1l 1g
rsv1l ms1l xo1l.cmc 10meg
icm1l 0 xo1l.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
xl1l op1l on1l ls1lp ls1ln vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1l op1l on1l vcm vcm vsum vdda 0 qh1l qhb1l vdda 0 comparator
xkl1l op1l on1l vcm vcm vsum vdda 0 ql1l qlb1l vdda 0 comparator
cwp1l op1l 0 60f
cwn1l on1l 0 60f

* ota2, high gain
vhi2h  hi2h  0 dc {vdd}
vhib2h hib2h 0 dc 0
vlo2h  lo2h  0 dc 0
vlob2h lob2h 0 dc {vdd}
xc2h vcm vcm sp2h sn2h op2h on2h vcm vsum 0 vdda 0 vdda 0 hi2h hib2h lo2h lob2h vdda 0 capnet2
vfp2h fp2h sp2h dc 0 ac 0.5
vfn2h fn2h sn2h dc 0 ac -0.5
lsp2h sp2h msp2h 1g
rsp2h msp2h vsum 10meg
lsn2h sn2h msn2h 1g
rsn2h msn2h vsum 10meg
xo2h  fn2h fp2h op2h on2h vcm ib2h 0 vdda vdda 0 vdda 0 ota2
iib2h ib2h 0 10u
bsv2h sv2h 0 v='(v(op2h)+v(on2h))/2-v(vcm)+v(xo2h.vbn1)'
lsv2h sv2h ms2h 1g
rsv2h ms2h xo2h.cmc 10meg
icm2h 0 xo2h.cmc dc 0 ac 0 pulse(0 3.2u 20n 0.2n 0.2n 0.8n 1)
xl2h op2h on2h ls2hp ls2hn vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2h op2h on2h vcm vcm vsum vdda 0 qh2h qhb2h vdda 0 comparator
xkl2h op2h on2h vcm vcm vsum vdda 0 ql2h qlb2h vdda 0 comparator
cwp2h op2h 0 60f
cwn2h on2h 0 60f

* ota2, unity gain
vhi2l  hi2l  0 dc 0
vhib2l hib2l 0 dc {vdd}
vlo2l  lo2l  0 dc {vdd}
vlob2l lob2l 0 dc 0
xc2l vcm vcm sp2l sn2l op2l on2l vcm vsum 0 vdda 0 vdda 0 hi2l hib2l lo2l lob2l vdda 0 capnet2
vfp2l fp2l sp2l dc 0 ac 0.5
vfn2l fn2l sn2l dc 0 ac -0.5
lsp2l sp2l msp2l 1g
rsp2l msp2l vsum 10meg
lsn2l sn2l msn2l 1g
rsn2l msn2l vsum 10meg
xo2l  fn2l fp2l op2l on2l vcm ib2l 0 vdda vdda 0 vdda 0 ota2
iib2l ib2l 0 10u
bsv2l sv2l 0 v='(v(op2l)+v(on2l))/2-v(vcm)+v(xo2l.vbn1)'
lsv2l sv2l ms2l 1g
rsv2l ms2l xo2l.cmc 10meg
icm2l 0 xo2l.cmc dc 0 ac 0 pulse(0 3.2u 20n 0.2n 0.2n 0.8n 1)
xl2l op2l on2l ls2lp ls2ln vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2l op2l on2l vcm vcm vsum vdda 0 qh2l qhb2l vdda 0 comparator
xkl2l op2l on2l vcm vcm vsum vdda 0 ql2l qlb2l vdda 0 comparator
cwp2l op2l 0 60f
cwn2l on2l 0 60f

* ota3, high gain
vhi3h  hi3h  0 dc {vdd}
vhib3h hib3h 0 dc 0
vlo3h  lo3h  0 dc 0
vlob3h lob3h 0 dc {vdd}
xc3h vcm vcm sp3h sn3h op3h on3h vcm vsum 0 vdda 0 vdda 0 hi3h hib3h lo3h lob3h vdda 0 capnet3
vfp3h fp3h sp3h dc 0 ac 0.5
vfn3h fn3h sn3h dc 0 ac -0.5
lsp3h sp3h msp3h 1g
rsp3h msp3h vsum 10meg
lsn3h sn3h msn3h 1g
rsn3h msn3h vsum 10meg
xo3h  fn3h fp3h op3h on3h vcm ib3h 0 vdda vdda 0 vdda 0 ota3
iib3h ib3h 0 10u
bsv3h sv3h 0 v='(v(op3h)+v(on3h))/2-v(vcm)+v(xo3h.vbn1)'
lsv3h sv3h ms3h 1g
rsv3h ms3h xo3h.cmc 10meg
icm3h 0 xo3h.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
clp3h op3h 0 1p
cln3h on3h 0 1p
cwp3h op3h 0 40f
cwn3h on3h 0 40f

* ota3, unity gain
vhi3l  hi3l  0 dc 0
vhib3l hib3l 0 dc {vdd}
vlo3l  lo3l  0 dc {vdd}
vlob3l lob3l 0 dc 0
xc3l vcm vcm sp3l sn3l op3l on3l vcm vsum 0 vdda 0 vdda 0 hi3l hib3l lo3l lob3l vdda 0 capnet3
vfp3l fp3l sp3l dc 0 ac 0.5
vfn3l fn3l sn3l dc 0 ac -0.5
lsp3l sp3l msp3l 1g
rsp3l msp3l vsum 10meg
lsn3l sn3l msn3l 1g
rsn3l msn3l vsum 10meg
xo3l  fn3l fp3l op3l on3l vcm ib3l 0 vdda vdda 0 vdda 0 ota3
iib3l ib3l 0 10u
bsv3l sv3l 0 v='(v(op3l)+v(on3l))/2-v(vcm)+v(xo3l.vbn1)'
lsv3l sv3l ms3l 1g
rsv3l ms3l xo3l.cmc 10meg
icm3l 0 xo3l.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
clp3l op3l 0 1p
cln3l on3l 0 1p
cwp3l op3l 0 40f
cwn3l on3l 0 40f

* reltol 1e-4 keeps the solver error inside the 1% band of the 20 mV steps
.options method=gear itl4=100 reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-14 gminsteps=0 rshunt=1e12 num_threads=1

.control
set num_threads=1

* summing-node levels
op
foreach case 1h 1l 2h 2l 3h 3l
  let sump_$case = v(sp$case)
  let sumn_$case = v(sn$case)
  print sump_$case sumn_$case
end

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

* common-mode steps
reset
tran 0.1n 220n 0 0.2n
foreach case 1h 1l 2h 2l 3h 3l
  let common = (v(op$case)+v(on$case))/2
  meas tran before find common at=19n
  meas tran after find common at=220n
  let relative = (common - before)/(after - before)
  let error = abs(relative - 1)
  meas tran settle when error=0.01 cross=last
  let cm_step_mv_$case = 1000*(after - before)
  let cm_overshoot_pct_$case = 100*(vecmax(relative) - 1)
  let cm_settle_ns_$case = 1e9*(settle - 20n)
  print cm_step_mv_$case cm_overshoot_pct_$case cm_settle_ns_$case
end
.endc

.end
