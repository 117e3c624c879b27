*******************************************************************************
* capnet1.spice
* Stage 1 flip-around capacitors and switches
*******************************************************************************

* 125 fF units, C_S = 6 units, C_F = 2 units, gain 1 or 4, so that both sides
* and both capacitors can share one centroid in a 4 x 4 array. Bottom-plate
* sampling: the top plates leave vsum on the early phase pe, the inputs open on
* ps about 2 ns later.
* In amplify C_F flips to the output and C_S goes to vcm (hi) or to the
* output as well (lo). Transmission gates are sized for about 3 ns of tracking
* time constant at ss_cold mid-rail, input switch widths follow their capacitors.

.subckt capnet1 inp inn sump sumn outp outn vcm vsum ps psb pe pa pab hi hib lo lob vdda vssa

* positive side capacitors, top plate on the summing node
xcs1p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs2p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs3p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs4p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs5p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs6p sump  bsp   cap_cmim w=9.1u l=9.1u
xcf1p sump  bfp   cap_cmim w=9.1u l=9.1u
xcf2p sump  bfp   cap_cmim w=9.1u l=9.1u

* positive side sampling
xnisp   inp   ps   bsp   vssa sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpisp   inp   psb  bsp   vdda sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xnifp   inp   ps   bfp   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpifp   inp   psb  bfp   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xntp   sump  pe   vsum  vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* positive side amplify
xnfbp   bfp   pa   outp  vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpfbp   bfp   pab  outp  vdda sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnhip   bsp   hi   vcm   vssa sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xphip   bsp   hib  vcm   vdda sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xnlop   bsp   lo   outp  vssa sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xplop   bsp   lob  outp  vdda sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u

* negative side capacitors, top plate on the summing node
xcs1n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs2n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs3n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs4n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs5n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs6n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcf1n sumn  bfn   cap_cmim w=9.1u l=9.1u
xcf2n sumn  bfn   cap_cmim w=9.1u l=9.1u

* negative side sampling
xnisn   inn   ps   bsn   vssa sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpisn   inn   psb  bsn   vdda sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xnifn   inn   ps   bfn   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpifn   inn   psb  bfn   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xntn   sumn  pe   vsum  vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* negative side amplify
xnfbn   bfn   pa   outn  vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpfbn   bfn   pab  outn  vdda sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnhin   bsn   hi   vcm   vssa sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xphin   bsn   hib  vcm   vdda sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xnlon   bsn   lo   outn  vssa sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xplon   bsn   lob  outn  vdda sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u

* output reset while the OTA idles
xnrst   outp  ps   outn  vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprst   outp  psb  outn  vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends capnet1
