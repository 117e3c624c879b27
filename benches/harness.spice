*******************************************************************************
* harness.spice
* Whole-circuit sources, loads and device under test
*******************************************************************************

.include ../spice/cavrange.spice
.include comb.spice

* defaults for a run by hand, signoff sets its own
.param vdd=1.2 vddd=1.2
.param fs=0.5 vicm_shift=0 rst_release=100n

* Every source but the clocks starts at supply_start of its value and reaches
* it after supply_ramp. Only the startup bench starts them from zero.
.param supply_start=1 supply_ramp=1u

* clocks, 4 MHz, 5 ns gaps, 1 ns edges, through 1 kOhm
vphi1 phi1_src 0 pulse(0 {vdd} 2n 1n 1n 119n 250n)
vphi2 phi2_src 0 pulse(0 {vdd} 127n 1n 1n 119n 250n)
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* digital supply and reset
vddd  vddd 0 pwl(0 {supply_start*vddd} {supply_ramp} {vddd})
vrst  rst_src 0 pwl(0 0 {rst_release} 0 {rst_release+1n} {vddd})
rrst  rst_src rst_n 1k

* bias current and mantissa reference, about vdda/2
iref  vdda ibias pwl(0 {supply_start*10u} {supply_ramp} 10u)
vrefp vrefp_src 0 pwl(0 {supply_start*(vdd/2+fs/2)} {supply_ramp} {vdd/2+fs/2})
vrefn vrefn_src 0 pwl(0 {supply_start*(vdd/2-fs/2)} {supply_ramp} {vdd/2-fs/2})
rrefp vrefp_src vrefp 100
rrefn vrefn_src vrefn 100

* differential input from the stimulus node vd, through 1 kOhm
vicm  icm 0 pwl(0 {supply_start*(vdd/2+vicm_shift)} {supply_ramp} {vdd/2+vicm_shift})
einp  inp_src icm vd 0 0.5
einn  inn_src icm vd 0 -0.5
rinp  inp_src vinp 1k
rinn  inn_src vinn 1k

* device under test and output load
xdut  vinp vinn voutp voutn exp2 exp1 exp0 valid phi1 phi2 rst_n ibias vrefp vrefn vcm vdda 0 vddd 0 cavrange
cloadp voutp 0 1p
cloadn voutn 0 1p
