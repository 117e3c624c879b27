*******************************************************************************
* capnet2.spice
* Stage 2 flip-around capacitors and switches
*******************************************************************************

* 125 fF units, C_S = 3 units, C_F = 1 unit, gain 1 or 4. Bottom-plate sampling: the top plates
* leave vsum on the early phase pe, the inputs open on ps about 2 ns later.
* In amplify C_F flips to the output and C_S goes to vcm (hi) or to the
* output as well (lo). Transmission gates are sized for about 3 ns of tracking
* time constant at ss_cold mid-rail, input switch widths follow their capacitors.

.subckt capnet2 inp inn sump sumn outp outn vcm vsum ps psb pe pa pab hi hib lo lob vdda vssa

* positive side capacitors, top plate on the summing node
xcs1p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs2p sump  bsp   cap_cmim w=9.1u l=9.1u
xcs3p sump  bsp   cap_cmim w=9.1u l=9.1u
xcfp  sump  bfp   cap_cmim w=9.1u l=9.1u

* positive side sampling
xnisp   inp   ps   bsp   vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpisp   inp   psb  bsp   vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnifp   inp   ps   bfp   vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpifp   inp   psb  bfp   vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xntp   sump  pe   vsum  vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* positive side amplify
xnfbp   bfp   pa   outp  vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpfbp   bfp   pab  outp  vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnhip   bsp   hi   vcm   vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphip   bsp   hib  vcm   vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnlop   bsp   lo   outp  vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xplop   bsp   lob  outp  vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* negative side capacitors, top plate on the summing node
xcs1n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs2n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcs3n sumn  bsn   cap_cmim w=9.1u l=9.1u
xcfn  sumn  bfn   cap_cmim w=9.1u l=9.1u

* negative side sampling
xnisn   inn   ps   bsn   vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpisn   inn   psb  bsn   vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnifn   inn   ps   bfn   vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpifn   inn   psb  bfn   vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xntn   sumn  pe   vsum  vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* negative side amplify
xnfbn   bfn   pa   outn  vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpfbn   bfn   pab  outn  vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnhin   bsn   hi   vcm   vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphin   bsn   hib  vcm   vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnlon   bsn   lo   outn  vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xplon   bsn   lob  outn  vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* output reset while the OTA idles
xnrst   outp  ps   outn  vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xprst   outp  psb  outn  vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends capnet2
