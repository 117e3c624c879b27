*******************************************************************************
* ota1.spice
* Stage 1 fully differential Miller OTA
*******************************************************************************

* outp rises with inp, so the feedback capacitor of outp returns to inn.

.subckt ota1 inp inn outp outn vcm ib ps psb pa pab vdda vssa

* bias from ib
xpbias  ib     ib     vdda   vdda  sg13_lv_pmos w=24u l=2u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u                  $ gm/ID 12, 10 uA, mirror reference
xpm1    vbn1   ib     vdda   vdda  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                        $ one finger, 3.3 uA
xnb1    vbn1   vbn1   vssa   vssa  sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                          $ sink finger
xpm2    vbn2   ib     vdda   vdda  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                        $ one finger, 3.3 uA
xnb2    vbn2   vbn2   vssa   vssa  sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u                        $ output-load finger
xpm3    vnc    ib     vdda   vdda  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                        $ one finger, 3.3 uA
xnbc    vnc    vnc    vssa   vssa  sg13_lv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u                      $ low density, sets the fold node
xnm4    vpc    vbn1   vssa   vssa  sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                          $ sink finger
xpbc    vpc    vpc    vdda   vdda  sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u                          $ low density, cascode headroom

* input pair and tail
xptail  tail   ib     vdda   vdda  sg13_lv_pmos w=120u l=2u ng=15 as=40.8p ad=40.8p ps=250.2u pd=250.2u               $ 50 uA
xpinp   foldp  inp    tail   tail  sg13_lv_pmos w=40u l=0.5u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u                  $ gm/ID 18, offset and noise
xpinn   foldn  inn    tail   tail  sg13_lv_pmos w=40u l=0.5u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u                  $ gm/ID 18, offset and noise

* folded cascode
xnskp   foldp  vbn1   vssa   vssa  sg13_lv_nmos w=21u l=4u ng=7 as=7.14p ad=7.14p ps=46.76u pd=46.76u                  $ gm/ID 10, 35 uA, offset
xncsp   o1p    vnc    foldp  vssa  sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                          $ 10 uA
xpcsp   o1p    vpc    srcp   vdda  sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u                       $ 10 uA
xptfp   srcp   ib     vdda   vdda  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                        $ one finger, 3.3 uA
xptcp   srcp   pcm    vdda   vdda  sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                        $ 6.7 uA, common-mode control
xnskn   foldn  vbn1   vssa   vssa  sg13_lv_nmos w=21u l=4u ng=7 as=7.14p ad=7.14p ps=46.76u pd=46.76u                  $ gm/ID 10, 35 uA, offset
xncsn   o1n    vnc    foldn  vssa  sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u                          $ 10 uA
xpcsn   o1n    vpc    srcn   vdda  sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u                       $ 10 uA
xptfn   srcn   ib     vdda   vdda  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u                        $ one finger, 3.3 uA
xptcn   srcn   pcm    vdda   vdda  sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                        $ 6.7 uA, common-mode control

* output stage
xpdrp   outp   o1p    vdda   vdda  sg13_lv_pmos w=36u l=0.5u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u              $ gm/ID 10, 90 uA
xnldp   outp   vbn2   vssa   vssa  sg13_lv_nmos w=36u l=1u ng=24 as=12.24p ad=12.24p ps=88.32u pd=88.32u               $ 90 uA
xccp    zp     outp   cap_cmim w=25.5u l=25.5u                                                                         $ 975 fF, unity-gain margin with the drawn parasitics
xrzp    o1p    zp     vssa  rppd w=0.5u l=9u b=0 m=1                      $ 4.7 kOhm, zero near the unity-gain crossover
xpdrn   outn   o1n    vdda   vdda  sg13_lv_pmos w=36u l=0.5u ng=4 as=12.24p ad=12.24p ps=74.72u pd=74.72u              $ gm/ID 10, 90 uA
xnldn   outn   vbn2   vssa   vssa  sg13_lv_nmos w=36u l=1u ng=24 as=12.24p ad=12.24p ps=88.32u pd=88.32u               $ 90 uA
xccn    zn     outn   cap_cmim w=25.5u l=25.5u                                                                         $ 975 fF, unity-gain margin with the drawn parasitics
xrzn    o1n    zn     vssa  rppd w=0.5u l=9u b=0 m=1                      $ 4.7 kOhm, zero near the unity-gain crossover

* first-stage reset
* o1p and o1n are shorted with the outputs while the stage samples. With the
* output short alone the Miller capacitors left them apart by a share of the
* last output, which unbalanced the fold nodes as the summing nodes were
* released and carried that share into the next sample.
xo1rn   o1p    ps     o1n    vssa  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                         $ o1 near 0.49 V at ss_cold
xo1rp   o1p    psb    o1n    vdda  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                         $ o1 near 0.84 V at ff_hot

* common-mode control of stage 1
* The output common mode is returned to stage 1 through this mirror, because
* the extra inversion is needed for negative feedback around both stages.
xncm    pcm    cmc    vssa   vssa  sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u                     $ 6.7 uA, sink density
xpcm    pcm    pcm    vdda   vdda  sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u                        $ short channel keeps the mirror pole high

* output common-mode feedback
* The refresh caps hold vcm - vbn1 while ps is high and join the sensing caps
* while pa is high, so cmc settles near vbn1 with the outputs at vcm.
xcs2p   outp   cmc    cap_cmim w=6.32u l=6.32u                                                                         $ 60 fF, sensing
xcr2p   a2p    b2p    cap_cmim w=6.32u l=6.32u                                                                         $ 60 fF, refresh
xsa2pn  a2p    ps     vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsa2pp  a2p    psb    vcm    vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xsb2pn  b2p    ps     vbn1   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsb2pp  b2p    psb    vbn1   vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xsc2pn  a2p    pa     outp   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsc2pp  a2p    pab    outp   vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xsd2pn  b2p    pa     cmc    vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsd2pp  b2p    pab    cmc    vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xcs2n   outn   cmc    cap_cmim w=6.32u l=6.32u                                                                         $ 60 fF, sensing
xcr2n   a2n    b2n    cap_cmim w=6.32u l=6.32u                                                                         $ 60 fF, refresh
xsa2nn  a2n    ps     vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsa2np  a2n    psb    vcm    vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xsb2nn  b2n    ps     vbn1   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsb2np  b2n    psb    vbn1   vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xsc2nn  a2n    pa     outn   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsc2np  a2n    pab    outn   vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch
xsd2nn  b2n    pa     cmc    vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                     $ minimum switch
xsd2np  b2n    pab    cmc    vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ minimum switch

.ends ota1
