* cavrange gain bench: segment gain from opposite level pairs
*******************************************************************************
* gain.sp
* Whole circuit, level pairs one ripple period apart
*******************************************************************************

.include harness.spice
.include stimulus/gain.spice

.param rst_release=850n
* 10 mV at 500 kHz on the analog supply, one period of 8 cycles between the
* two levels of a pair, so that an additive error cancels in each slope
vsup vdda 0 dc {vdd} sin({vdd} 10m 500k)

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1
.tran 1n 9.03u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3)

.control
set rshunt=1e12 num_threads=1
* Where gmin and source stepping both fail, the operating point comes from a
* transient in which every source ramps up from zero over 1 us.
optran 1 1 1 10n 2u 1u
set wr_singlescale
set wr_vecnames
run
rusage tranpoints traniter trantime
wrdata gain.txt v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3)
.endc

.end
