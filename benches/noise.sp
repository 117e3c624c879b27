* cavrange noise bench: input-referred noise at gain 32, an estimate
*******************************************************************************
* noise.sp
* .noise of each stage in amplify, plus kT/C of its sampling
*******************************************************************************

* ngspice has no periodic noise analysis, so the figure is an estimate. Each
* stage is held in its high-gain amplify phase by DC levels, with the next
* stage's capacitors and comparators tracking as its load, and .noise gives
* the integrated differential output noise of the OTA and its switches, which
* the next stage samples. Sampling adds 2kT/C of both sides, with C the
* capacitance on each side's summing node, measured below. All
* of it is referred to the input through the nominal high gains 4, 4 and 2.
* The OTA output common-mode servo of the testbench only sets the DC level of
* node cmc, and its noise is common mode.

* The summing nodes take their DC level from vsum through 1 GH, which is open
* and noiseless over the band. The kT/C term counts the charge sampled on the
* OTA input-pair gates as well, 2kT (C + C_gate) / C^2 with C_gate the
* differential gate capacitance of one side, since that charge also lands on C_F.

.param vdd=1.2

vdda vdda 0 dc {vdd}
vcm  vcm  0 dc {vdd/2}
vsum vsum 0 dc 0.3
btemp celsius 0 v=temper

* sampling capacitance of each stage, seen from its summing nodes while the
* inputs are held, so that only charge left on the top plates counts
xs1 vcm vcm ts1p ts1n vcm vcm vcm tv1 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet1
xs2 vcm vcm ts2p ts2n vcm vcm vcm tv2 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xs3 vcm vcm ts3p ts3n vcm vcm vcm tv3 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3
vtv1 tv1 0 dc 0.3 ac 1
vtv2 tv2 0 dc 0.3 ac 1
vtv3 tv3 0 dc 0.3 ac 1

* input-pair gate capacitance of each OTA, driven differentially at the
* summing-node level while the OTA idles with its outputs shorted
vgp1 gp1 0 dc 0.3 ac 0.5
vgn1 gn1 0 dc 0.3 ac -0.5
xg1  gn1 gp1 gop1 gon1 vcm ibg1 vdda 0 0 vdda vdda 0 ota1
iibg1 ibg1 0 10u
rgo1 gop1 gon1 2k
bsvg1 svg1 0 v='(v(gop1)+v(gon1))/2-v(vcm)+v(xg1.vbn1)'
rsvg1 svg1 xg1.cmc 10meg
vgp2 gp2 0 dc 0.3 ac 0.5
vgn2 gn2 0 dc 0.3 ac -0.5
xg2  gn2 gp2 gop2 gon2 vcm ibg2 vdda 0 0 vdda vdda 0 ota2
iibg2 ibg2 0 10u
rgo2 gop2 gon2 2k
bsvg2 svg2 0 v='(v(gop2)+v(gon2))/2-v(vcm)+v(xg2.vbn1)'
rsvg2 svg2 xg2.cmc 10meg
vgp3 gp3 0 dc 0.3 ac 0.5
vgn3 gn3 0 dc 0.3 ac -0.5
xg3  gn3 gp3 gop3 gon3 vcm ibg3 vdda 0 0 vdda vdda 0 ota3
iibg3 ibg3 0 10u
rgo3 gop3 gon3 2k
bsvg3 svg3 0 v='(v(gop3)+v(gon3))/2-v(vcm)+v(xg3.vbn1)'
rsvg3 svg3 xg3.cmc 10meg

* ota1, high gain
vhi1h  hi1h  0 dc {vdd}
vhib1h hib1h 0 dc 0
vlo1h  lo1h  0 dc 0
vlob1h lob1h 0 dc {vdd}
xc1h vcm vcm sp1h sn1h op1h on1h vcm vsum 0 vdda 0 vdda 0 hi1h hib1h lo1h lob1h vdda 0 capnet1
vfp1h fp1h sp1h dc 0
vfn1h fn1h sn1h dc 0
lsp1h sp1h vsum 1g
lsn1h sn1h vsum 1g
xo1h  fn1h fp1h op1h on1h vcm ib1h 0 vdda vdda 0 vdda 0 ota1
iib1h ib1h 0 10u
bsv1h sv1h 0 v='(v(op1h)+v(on1h))/2-v(vcm)+v(xo1h.vbn1)'
rsv1h sv1h xo1h.cmc 10meg
xl1h op1h on1h ls1hp ls1hn vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1h op1h on1h vcm vcm vsum vdda 0 qh1h qhb1h vdda 0 comparator
xkl1h op1h on1h vcm vcm vsum vdda 0 ql1h qlb1h vdda 0 comparator
cwp1h op1h 0 60f
cwn1h on1h 0 60f

* ota2, high gain
vhi2h  hi2h  0 dc {vdd}
vhib2h hib2h 0 dc 0
vlo2h  lo2h  0 dc 0
vlob2h lob2h 0 dc {vdd}
xc2h vcm vcm sp2h sn2h op2h on2h vcm vsum 0 vdda 0 vdda 0 hi2h hib2h lo2h lob2h vdda 0 capnet2
vfp2h fp2h sp2h dc 0
vfn2h fn2h sn2h dc 0
lsp2h sp2h vsum 1g
lsn2h sn2h vsum 1g
xo2h  fn2h fp2h op2h on2h vcm ib2h 0 vdda vdda 0 vdda 0 ota2
iib2h ib2h 0 10u
bsv2h sv2h 0 v='(v(op2h)+v(on2h))/2-v(vcm)+v(xo2h.vbn1)'
rsv2h sv2h xo2h.cmc 10meg
xl2h op2h on2h ls2hp ls2hn vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2h op2h on2h vcm vcm vsum vdda 0 qh2h qhb2h vdda 0 comparator
xkl2h op2h on2h vcm vcm vsum vdda 0 ql2h qlb2h vdda 0 comparator
cwp2h op2h 0 60f
cwn2h on2h 0 60f

* ota3, high gain
vhi3h  hi3h  0 dc {vdd}
vhib3h hib3h 0 dc 0
vlo3h  lo3h  0 dc 0
vlob3h lob3h 0 dc {vdd}
xc3h vcm vcm sp3h sn3h op3h on3h vcm vsum 0 vdda 0 vdda 0 hi3h hib3h lo3h lob3h vdda 0 capnet3
vfp3h fp3h sp3h dc 0
vfn3h fn3h sn3h dc 0
lsp3h sp3h vsum 1g
lsn3h sn3h vsum 1g
xo3h  fn3h fp3h op3h on3h vcm ib3h 0 vdda vdda 0 vdda 0 ota3
iib3h ib3h 0 10u
bsv3h sv3h 0 v='(v(op3h)+v(on3h))/2-v(vcm)+v(xo3h.vbn1)'
rsv3h sv3h xo3h.cmc 10meg
clp3h op3h 0 1p
cln3h on3h 0 1p
cwp3h op3h 0 40f
cwn3h on3h 0 40f

.options num_threads=1 rshunt=1e12

.control
set num_threads=1

* sampling capacitance at 1 MHz
ac lin 1 1meg 1meg
let sample_1 = abs(i(vtv1))/(2*pi*1e6)/2
let sample_2 = abs(i(vtv2))/(2*pi*1e6)/2
let sample_3 = abs(i(vtv3))/(2*pi*1e6)/2
let gate_1 = abs(imag(i(vgp1)))/(2*pi*1e6)/0.5
let gate_2 = abs(imag(i(vgp2)))/(2*pi*1e6)/0.5
let gate_3 = abs(imag(i(vgp3)))/(2*pi*1e6)/0.5
let kelvin = v(celsius) + 273.15
let ktc_1 = 2*1.380649e-23*kelvin*(sample_1 + gate_1)/sample_1^2
let ktc_2 = 2*1.380649e-23*kelvin*(sample_2 + gate_2)/sample_2^2
let ktc_3 = 2*1.380649e-23*kelvin*(sample_3 + gate_3)/sample_3^2
let sampling_1_ff = sample_1*1e15
let sampling_2_ff = sample_2*1e15
let sampling_3_ff = sample_3*1e15
let gate_1_ff = gate_1*1e15
let gate_2_ff = gate_2*1e15
let gate_3_ff = gate_3*1e15
print sampling_1_ff sampling_2_ff sampling_3_ff
print gate_1_ff gate_2_ff gate_3_ff
setplot const
let ktc_1 = ac1.ktc_1
let ktc_2 = ac1.ktc_2
let ktc_3 = ac1.ktc_3

* amplify-phase noise at each stage output
noise v(op1h,on1h) vtv1 dec 20 1k 10g
setplot const
let amplify_1 = noise2.onoise_total
noise v(op2h,on2h) vtv1 dec 20 1k 10g
setplot const
let amplify_2 = noise4.onoise_total
noise v(op3h,on3h) vtv1 dec 20 1k 10g
setplot const
let amplify_3 = noise6.onoise_total

* referred to the input at gain 32
let stage_1 = ktc_1 + amplify_1^2/16
let stage_2 = (ktc_2 + amplify_2^2/16)/16
let stage_3 = (ktc_3 + amplify_3^2/4)/256
let stage_1_uvrms = sqrt(stage_1)*1e6
let stage_2_uvrms = sqrt(stage_2)*1e6
let stage_3_uvrms = sqrt(stage_3)*1e6
let input_uvrms = sqrt(stage_1 + stage_2 + stage_3)*1e6
print stage_1_uvrms stage_2_uvrms stage_3_uvrms input_uvrms
.endc

.end
