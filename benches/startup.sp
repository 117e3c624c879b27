* cavrange startup bench: supply ramp with clocks running
*******************************************************************************
* startup.sp
* Whole circuit, every supply ramped in 1 us, 20 cycles
*******************************************************************************

.include harness.spice
.include stimulus/startup.spice

* the analog and digital supplies, bias current, references and input common
* mode all rise together from zero in 1 us
.param supply_start=0 supply_ramp=1u
vsup vdda 0 pwl(0 0 {supply_ramp} {vdd})

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1
.tran 1n 5u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(vcm) v(xdut.vsum) v(xdut.xs1.xota_cmc) v(xdut.xs2.xota.cmc) v(xdut.xs3.xota.cmc)

.control
set rshunt=1e12 num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage tranpoints traniter trantime
wrdata startup.txt v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(vcm) v(xdut.vsum) v(xdut.xs1.xota_cmc) v(xdut.xs2.xota.cmc) v(xdut.xs3.xota.cmc)
.endc

.end
