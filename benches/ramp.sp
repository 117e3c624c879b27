* cavrange ramp bench: slow staircase over the input range
*******************************************************************************
* ramp.sp
* Whole circuit, points beside every segment edge, both signs
*******************************************************************************

.include harness.spice
.include stimulus/ramp.spice

.param rst_release=850n
vsup vdda 0 dc {vdd}

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1
.tran 1n 6.53u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)

.control
set rshunt=1e12 num_threads=1
* Where gmin and source stepping both fail, the operating point comes from a
* transient in which every source ramps up from zero over 1 us.
optran 1 1 1 10n 2u 1u
set wr_singlescale
set wr_vecnames
run
rusage tranpoints traniter trantime
wrdata ramp.txt v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
.endc

.end
