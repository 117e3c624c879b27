* cavrange power bench: analog supply power at 4 MS/s
*******************************************************************************
* power.sp
* Whole circuit, mid-scale sine, supply current over whole cycles
*******************************************************************************

.include harness.spice

vstim vd 0 sin(0 0.25 312.5k)
vsup  vdda 0 dc {vdd}

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1
.tran 1n 3u 0 10n
.save i(vsup) v(voutp) v(voutn)

* cycles 2 to 11, the bias current of the bench included
.meas tran supply_current avg i(vsup) from=500n to=3u
.meas tran vdda_mw param='-supply_current*vdd*1e3'

.end
