*******************************************************************************
* capnet3.spice
* Stage 3 flip-around capacitors and switches
*******************************************************************************

* 250 fF units, C_S = C_F = 1 unit, gain 1 or 2. Bottom-plate sampling: the top plates
* leave vsum on the early phase pe, the inputs open on ps about 2 ns later.
* In amplify C_F flips to the output and C_S goes to vcm (hi) or to the
* output as well (lo). Transmission gates are sized for about 3 ns of tracking
* time constant at ss_cold mid-rail, input switch widths follow their capacitors.

.subckt capnet3 inp inn sump sumn outp outn vcm vsum ps psb pe pa pab hi hib lo lob vdda vssa

* positive side capacitors, top plate on the summing node
xcs1p sump  bsp   cap_cmim w=12.9u l=12.9u
xcfp  sump  bfp   cap_cmim w=12.9u l=12.9u

* positive side sampling
xnisp   inp   ps   bsp   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpisp   inp   psb  bsp   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnifp   inp   ps   bfp   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpifp   inp   psb  bfp   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xntp   sump  pe   vsum  vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* positive side amplify
xnfbp   bfp   pa   outp  vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpfbp   bfp   pab  outp  vdda sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnhip   bsp   hi   vcm   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xphip   bsp   hib  vcm   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnlop   bsp   lo   outp  vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xplop   bsp   lob  outp  vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* negative side capacitors, top plate on the summing node
xcs1n sumn  bsn   cap_cmim w=12.9u l=12.9u
xcfn  sumn  bfn   cap_cmim w=12.9u l=12.9u

* negative side sampling
xnisn   inn   ps   bsn   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpisn   inn   psb  bsn   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnifn   inn   ps   bfn   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpifn   inn   psb  bfn   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xntn   sumn  pe   vsum  vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* negative side amplify
xnfbn   bfn   pa   outn  vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpfbn   bfn   pab  outn  vdda sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xnhin   bsn   hi   vcm   vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xphin   bsn   hib  vcm   vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnlon   bsn   lo   outn  vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xplon   bsn   lob  outn  vdda sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output reset while the OTA idles
xnrst   outp  ps   outn  vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xprst   outp  psb  outn  vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends capnet3
