*******************************************************************************
* cavrange.spice
* Top level: three stages, clocks, references, exponent
*******************************************************************************

.include stage1.spice
.include stage2.spice
.include stage3.spice

.subckt cavrange vinp vinn voutp voutn exp2 exp1 exp0 valid phi1 phi2 rst_n ibias vrefp vrefn vcm vdda vssa vddd vssd

* clocks, bias, thresholds
xclk  phi1 phi2 p1 p1b p1e s1 p2 p2b p2e s2 vdda vssa clockgen
xbias ibias ib1 ib2 ib3 vsum vdda vssa bias
xref  vrefp vrefn t1p t1n t2p t2n t3p t3n vcm vssa thresholds

* pipeline
xs1 vinp vinn o1p o1n vcm vsum t1p t1n ib1 p1 p1b p1e p2 p2b s1 g1 vdda vssa stage1
xs2 o1p  o1n  o2p o2n vcm vsum t2p t2n ib2 p2 p2b p2e p1 p1b s2 g2 vdda vssa stage2
xs3 o2p  o2n  voutp voutn vcm vsum t3p t3n ib3 p1 p1b p1e p2 p2b s1 g3 vdda vssa stage3

* wire load estimates between blocks
cwp1  p1   vssa 100f
cwp1b p1b  vssa 100f
cwp2  p2   vssa 100f
cwp2b p2b  vssa 100f
cwo1p o1p  vssa 30f
cwo1n o1n  vssa 30f
cwo2p o2p  vssa 30f
cwo2n o2n  vssa 30f
cwvcm vcm  vssa 50f

* exponent assembly, run as compiled RTL through d_cosim
aclk  [phi1 phi2 g1 g2 g3] [dphi1 dphi2 dg1 dg2 dg3] cavrange_dana
arst  [rst_n] [drst_n] cavrange_ddig
aexp  [dphi1 dphi2 drst_n dg1 dg2 dg3] [dexp2 dexp1 dexp0 dvalid] null cavrange_exponent
aout  [dexp2 dexp1 dexp0 dvalid] [exp2 exp1 exp0 valid] cavrange_dout

.model cavrange_dana adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cavrange_ddig adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model cavrange_dout dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model cavrange_exponent d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/exponent.vvp"]

.ends cavrange
