* cavrange stability bench: differential and common-mode loop gain of each OTA
*******************************************************************************
* stability.sp
* Loop gain of ota1 to ota3 in both gain settings, in their stages, real loads
*******************************************************************************

* Run by python3 -m cavrange.stability, which adds the kit, the cells and the
* three stages stage1_loop to stage3_loop. Each is a copy of its stage (stage 1
* as extracted from its layout) in which the OTA's input gates are cut from the
* summing nodes onto nets sump_g and sumn_g, and the decision nets hi, hib, lo
* and lob from their drivers, which this deck replaces by DC levels. The
* command simulates each case below (from its '* otaN' line to the next) alone
* with the lines before the first case and the options at the end, and writes
* the analyses: all six in one deck found no operating point at ss_hot.

* Each stage is held in its amplify phase by DC levels, and drives the next
* stage's capacitor network and comparators while they track, with the top
* level's 30 fF of wire on each output (stage 3 drives the 1 pF output load). The differential loop is broken
* between each summing node and its OTA gates by double injection: a series
* voltage source, then a shunt current source at the same break, give
* Tv = -v(network side) / v(gate side) and Ti = i(into network side) /
* i(into gate side), and T = (Tv Ti - 1) / (Tv + Ti + 2). This holds when
* neither side of the break is high impedance; the gate capacitance of the
* input pairs is a sizeable share of each capacitor network.

* The common-mode loop closes inside the OTA through its sensing and refresh
* capacitors onto node cmc. A current is injected there and the loop gain is
* T = -Y v / (1 + Y v), with Y the admittance of those four capacitors (taken
* from reference instances below) and v the output common mode.

* The summing nodes take their DC level from vsum and node cmc from a testbench
* servo, each through 1 GH in series with 10 MOhm, open above a few hertz. An
* inductor is used because leakage lifts a floating summing node by up to
* 0.5 V at ff_hot, while a resistor large enough to stay open would drop
* millivolts on that leakage. The 10 MOhm lets the transient start.

* The transient at the end injects 3 to 5 fC into each cmc, an output
* common-mode step of about 20 mV, and prints its overshoot and its settling
* time to 1%. The circuit is reset before it, because the transient did not
* start from the state left by the AC runs. With every strobe low, each
* comparator's NAND latch holds, and the operating point may leave it
* midway, where the transient stopped on its first step (case 1h at ss_cold):
* each case's .ic line sets those latches for the transient.

* vdd comes from the corner's header, which the command includes first
vdda vdda 0 dc {vdd}
vcm  vcm  0 dc {vdd/2}
vsum vsum 0 dc 0.3

* reference instances of the CMFB capacitors of ota1 and ota3, and of ota2
xcr1 cr1 0 cap_cmim w=6.32u l=6.32u
xcr2 cr2 0 cap_cmim w=5.16u l=5.16u
vcr1 cr1 0 dc 0 ac 1
vcr2 cr2 0 dc 0 ac 1

* Stage ports: inp inn outp outn vcm vsum tp tn ib ps psb pe pa pab strobe g
* vdda vssa. The stage under test amplifies (pa high), the next one's
* capacitors track (ps and pe high), and every strobe is low.

* ota1, high gain
x1h   vcm vcm op1h on1h vcm vsum vcm vcm ib1h 0 vdda 0 vdda 0 0 g1h vdda 0 stage1_loop
iib1h ib1h 0 10u
.ic v(x1h.qhi)=0 v(x1h.qhib)={vdd} v(x1h.qlo)=0 v(x1h.qlob)={vdd} v(qh1h)=0 v(qhb1h)={vdd} v(ql1h)=0 v(qlb1h)={vdd}
vhi1h  x1h.hi  0 dc {vdd}
vhib1h x1h.hib 0 dc 0
vlo1h  x1h.lo  0 dc 0
vlob1h x1h.lob 0 dc {vdd}
vbp1h x1h.sump_g x1h.sump dc 0 ac 0.5
vbn1h x1h.sumn_g x1h.sumn dc 0 ac -0.5
iip1h 0 x1h.sump_g dc 0 ac 0
iin1h 0 x1h.sumn_g dc 0 ac 0
lsp1h x1h.sump msp1h 1g
rsp1h msp1h vsum 10meg
lsn1h x1h.sumn msn1h 1g
rsn1h msn1h vsum 10meg
bsv1h sv1h 0 v='(v(op1h)+v(on1h))/2-v(vcm)+v(x1h.xota.vbn1)'
lsv1h sv1h ms1h 1g
rsv1h ms1h x1h.xota.cmc 10meg
icm1h 0 x1h.xota.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
cwp1h op1h 0 30f
cwn1h on1h 0 30f
xl1h  op1h on1h ls1hp ls1hn vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1h op1h on1h vcm vcm vsum vdda 0 qh1h qhb1h vdda 0 comparator
xkl1h op1h on1h vcm vcm vsum vdda 0 ql1h qlb1h vdda 0 comparator

* ota1, unity gain
x1l   vcm vcm op1l on1l vcm vsum vcm vcm ib1l 0 vdda 0 vdda 0 0 g1l vdda 0 stage1_loop
iib1l ib1l 0 10u
.ic v(x1l.qhi)=0 v(x1l.qhib)={vdd} v(x1l.qlo)=0 v(x1l.qlob)={vdd} v(qh1l)=0 v(qhb1l)={vdd} v(ql1l)=0 v(qlb1l)={vdd}
vhi1l  x1l.hi  0 dc 0
vhib1l x1l.hib 0 dc {vdd}
vlo1l  x1l.lo  0 dc {vdd}
vlob1l x1l.lob 0 dc 0
vbp1l x1l.sump_g x1l.sump dc 0 ac 0.5
vbn1l x1l.sumn_g x1l.sumn dc 0 ac -0.5
iip1l 0 x1l.sump_g dc 0 ac 0
iin1l 0 x1l.sumn_g dc 0 ac 0
lsp1l x1l.sump msp1l 1g
rsp1l msp1l vsum 10meg
lsn1l x1l.sumn msn1l 1g
rsn1l msn1l vsum 10meg
bsv1l sv1l 0 v='(v(op1l)+v(on1l))/2-v(vcm)+v(x1l.xota.vbn1)'
lsv1l sv1l ms1l 1g
rsv1l ms1l x1l.xota.cmc 10meg
icm1l 0 x1l.xota.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
cwp1l op1l 0 30f
cwn1l on1l 0 30f
xl1l  op1l on1l ls1lp ls1ln vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2
xkh1l op1l on1l vcm vcm vsum vdda 0 qh1l qhb1l vdda 0 comparator
xkl1l op1l on1l vcm vcm vsum vdda 0 ql1l qlb1l vdda 0 comparator

* ota2, high gain
x2h   vcm vcm op2h on2h vcm vsum vcm vcm ib2h 0 vdda 0 vdda 0 0 g2h vdda 0 stage2_loop
iib2h ib2h 0 10u
.ic v(x2h.qhi)=0 v(x2h.qhib)={vdd} v(x2h.qlo)=0 v(x2h.qlob)={vdd} v(qh2h)=0 v(qhb2h)={vdd} v(ql2h)=0 v(qlb2h)={vdd}
vhi2h  x2h.hi  0 dc {vdd}
vhib2h x2h.hib 0 dc 0
vlo2h  x2h.lo  0 dc 0
vlob2h x2h.lob 0 dc {vdd}
vbp2h x2h.sump_g x2h.sump dc 0 ac 0.5
vbn2h x2h.sumn_g x2h.sumn dc 0 ac -0.5
iip2h 0 x2h.sump_g dc 0 ac 0
iin2h 0 x2h.sumn_g dc 0 ac 0
lsp2h x2h.sump msp2h 1g
rsp2h msp2h vsum 10meg
lsn2h x2h.sumn msn2h 1g
rsn2h msn2h vsum 10meg
bsv2h sv2h 0 v='(v(op2h)+v(on2h))/2-v(vcm)+v(x2h.xota.vbn1)'
lsv2h sv2h ms2h 1g
rsv2h ms2h x2h.xota.cmc 10meg
icm2h 0 x2h.xota.cmc dc 0 ac 0 pulse(0 3.2u 20n 0.2n 0.2n 0.8n 1)
cwp2h op2h 0 30f
cwn2h on2h 0 30f
xl2h  op2h on2h ls2hp ls2hn vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2h op2h on2h vcm vcm vsum vdda 0 qh2h qhb2h vdda 0 comparator
xkl2h op2h on2h vcm vcm vsum vdda 0 ql2h qlb2h vdda 0 comparator

* ota2, unity gain
x2l   vcm vcm op2l on2l vcm vsum vcm vcm ib2l 0 vdda 0 vdda 0 0 g2l vdda 0 stage2_loop
iib2l ib2l 0 10u
.ic v(x2l.qhi)=0 v(x2l.qhib)={vdd} v(x2l.qlo)=0 v(x2l.qlob)={vdd} v(qh2l)=0 v(qhb2l)={vdd} v(ql2l)=0 v(qlb2l)={vdd}
vhi2l  x2l.hi  0 dc 0
vhib2l x2l.hib 0 dc {vdd}
vlo2l  x2l.lo  0 dc {vdd}
vlob2l x2l.lob 0 dc 0
vbp2l x2l.sump_g x2l.sump dc 0 ac 0.5
vbn2l x2l.sumn_g x2l.sumn dc 0 ac -0.5
iip2l 0 x2l.sump_g dc 0 ac 0
iin2l 0 x2l.sumn_g dc 0 ac 0
lsp2l x2l.sump msp2l 1g
rsp2l msp2l vsum 10meg
lsn2l x2l.sumn msn2l 1g
rsn2l msn2l vsum 10meg
bsv2l sv2l 0 v='(v(op2l)+v(on2l))/2-v(vcm)+v(x2l.xota.vbn1)'
lsv2l sv2l ms2l 1g
rsv2l ms2l x2l.xota.cmc 10meg
icm2l 0 x2l.xota.cmc dc 0 ac 0 pulse(0 3.2u 20n 0.2n 0.2n 0.8n 1)
cwp2l op2l 0 30f
cwn2l on2l 0 30f
xl2l  op2l on2l ls2lp ls2ln vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3
xkh2l op2l on2l vcm vcm vsum vdda 0 qh2l qhb2l vdda 0 comparator
xkl2l op2l on2l vcm vcm vsum vdda 0 ql2l qlb2l vdda 0 comparator

* ota3, high gain
x3h   vcm vcm op3h on3h vcm vsum vcm vcm ib3h 0 vdda 0 vdda 0 0 g3h vdda 0 stage3_loop
iib3h ib3h 0 10u
.ic v(x3h.qhi)=0 v(x3h.qhib)={vdd} v(x3h.qlo)=0 v(x3h.qlob)={vdd}
vhi3h  x3h.hi  0 dc {vdd}
vhib3h x3h.hib 0 dc 0
vlo3h  x3h.lo  0 dc 0
vlob3h x3h.lob 0 dc {vdd}
vbp3h x3h.sump_g x3h.sump dc 0 ac 0.5
vbn3h x3h.sumn_g x3h.sumn dc 0 ac -0.5
iip3h 0 x3h.sump_g dc 0 ac 0
iin3h 0 x3h.sumn_g dc 0 ac 0
lsp3h x3h.sump msp3h 1g
rsp3h msp3h vsum 10meg
lsn3h x3h.sumn msn3h 1g
rsn3h msn3h vsum 10meg
bsv3h sv3h 0 v='(v(op3h)+v(on3h))/2-v(vcm)+v(x3h.xota.vbn1)'
lsv3h sv3h ms3h 1g
rsv3h ms3h x3h.xota.cmc 10meg
icm3h 0 x3h.xota.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
clp3h op3h 0 1p
cln3h on3h 0 1p

* ota3, unity gain
x3l   vcm vcm op3l on3l vcm vsum vcm vcm ib3l 0 vdda 0 vdda 0 0 g3l vdda 0 stage3_loop
iib3l ib3l 0 10u
.ic v(x3l.qhi)=0 v(x3l.qhib)={vdd} v(x3l.qlo)=0 v(x3l.qlob)={vdd}
vhi3l  x3l.hi  0 dc 0
vhib3l x3l.hib 0 dc {vdd}
vlo3l  x3l.lo  0 dc {vdd}
vlob3l x3l.lob 0 dc 0
vbp3l x3l.sump_g x3l.sump dc 0 ac 0.5
vbn3l x3l.sumn_g x3l.sumn dc 0 ac -0.5
iip3l 0 x3l.sump_g dc 0 ac 0
iin3l 0 x3l.sumn_g dc 0 ac 0
lsp3l x3l.sump msp3l 1g
rsp3l msp3l vsum 10meg
lsn3l x3l.sumn msn3l 1g
rsn3l msn3l vsum 10meg
bsv3l sv3l 0 v='(v(op3l)+v(on3l))/2-v(vcm)+v(x3l.xota.vbn1)'
lsv3l sv3l ms3l 1g
rsv3l ms3l x3l.xota.cmc 10meg
icm3l 0 x3l.xota.cmc dc 0 ac 0 pulse(0 4.8u 20n 0.2n 0.2n 0.8n 1)
clp3l op3l 0 1p
cln3l on3l 0 1p

* reltol 1e-4 keeps the solver error inside the 1% band of the 20 mV steps
.options method=gear itl4=100 reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-14 gminsteps=0 rshunt=1e12 num_threads=1

.end
