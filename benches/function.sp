* cavrange function bench: one level per segment and sign, gain 32 after full scale
*******************************************************************************
* function.sp
* Whole circuit, 0.625 FS / 2^e inputs, gain 32 after +/-0.98 FS
*******************************************************************************

.include harness.spice
.include stimulus/function.spice

* three warm-up cycles before reset is released, because at ss_cold the first
* samples after the operating point are not yet right
.param rst_release=850n
vsup vdda 0 dc {vdd}

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1
.tran 1n 6.03u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.s1) v(xdut.s2)
+ v(xdut.xs1.xcmph_outp) v(xdut.xs1.xcmph_outn)
+ v(xdut.xs1.xcmpl_outp) v(xdut.xs1.xcmpl_outn)
+ v(xdut.xs2.xcmph.outp) v(xdut.xs2.xcmph.outn)
+ v(xdut.xs2.xcmpl.outp) v(xdut.xs2.xcmpl.outn)
+ v(xdut.xs3.xcmph.outp) v(xdut.xs3.xcmph.outn)
+ v(xdut.xs3.xcmpl.outp) v(xdut.xs3.xcmpl.outn)

.control
set rshunt=1e12 num_threads=1
* Where gmin and source stepping both fail, the operating point comes from a
* transient in which every source ramps up from zero over 1 us.
optran 1 1 1 10n 2u 1u
set wr_singlescale
set wr_vecnames
run
rusage tranpoints traniter trantime
wrdata function.txt v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.s1) v(xdut.s2)
+ v(xdut.xs1.xcmph_outp) v(xdut.xs1.xcmph_outn)
+ v(xdut.xs1.xcmpl_outp) v(xdut.xs1.xcmpl_outn)
+ v(xdut.xs2.xcmph.outp) v(xdut.xs2.xcmph.outn)
+ v(xdut.xs2.xcmpl.outp) v(xdut.xs2.xcmpl.outn)
+ v(xdut.xs3.xcmph.outp) v(xdut.xs3.xcmph.outn)
+ v(xdut.xs3.xcmpl.outp) v(xdut.xs3.xcmpl.outn)
.endc

.end
