*******************************************************************************
* bias.spice
* Bias mirrors and summing-node reference
*******************************************************************************

.subckt bias ibias ib1 ib2 ib3 vsum vdda vssa

* reference branch
xmref  ibias ibias vssa  vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long L for output resistance, since the NMOS Early voltage is low

* OTA bias sinks, 10 uA each
xmo1   ib1   ibias vssa  vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo2   ib2   ibias vssa  vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo3   ib3   ibias vssa  vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS side for the summing-node reference
xmsn   pgate ibias vssa  vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd   pgate pgate vdda  vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmps   vsum  pgate vdda  vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vsum = 10 uA x 30 kOhm, near 0.3 V
xrs1   vsum  rmid  vssa  rppd w=0.5u l=29u
xrs2   rmid  vssa  vssa  rppd w=0.5u l=29u

* decoupling, 2 pF, absorbs the top-plate reset charge
xcs1   vsum  vssa  cap_cmim w=26u l=26u
xcs2   vsum  vssa  cap_cmim w=26u l=26u

.ends bias
