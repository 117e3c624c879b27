*******************************************************************************
* decision.spice
* Window logic and gain-switch drivers
*******************************************************************************

* g is high when the input lies inside the window (qhi = 1: below +T, qlob = 1:
* not below -T). hi and lo gate the amplify phase, and since g only changes at
* the strobe, while pa is low, the two drives never overlap.

.subckt decision qhi qlob pa g hi hib lo lob vdda vssa

* window AND
xnwp  gb   qhi  vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnwq  gb   qlob vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnwa  gb   qhi  nw   vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnwb  nw   qlob vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgip  g    gb   vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgin  g    gb   vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* high-gain drive, hib loads PMOS gates of about 60 um
xhp1  hib  pa   vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhp2  hib  g    vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhn1  hib  pa   nh   vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xhn2  nh   g    vssa vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xhip  hi   hib  vdda vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xhin  hi   hib  vssa vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* low-gain drive
xlp1  lob  pa   vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp2  lob  gb   vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xln1  lob  pa   nl   vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xln2  nl   gb   vssa vssa sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlip  lo   lob  vdda vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xlin  lo   lob  vssa vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends decision
