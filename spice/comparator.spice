*******************************************************************************
* comparator.spice
* Window comparator with capacitive threshold subtraction
*******************************************************************************

* vref must be tied to vsum, because the PMOS input pair needs a gate level near
* 0.3 V to evaluate fast at 1.08 V.

* Each gate carries two equal capacitors, cs on the input and ct on the swapped
* tap, while pe is high. When pe falls the gates float first, then the input
* and tap switches open, and then each pair's bottom plates are shorted, which
* leaves about 0.45 (T - vin) across the gates. From then to the decision the
* comparator touches no net that its partner touches, so the partner's kick
* cannot reach it through the shared taps, and the charge that the input and
* tap switches inject drops out. Own tap pairs would double the ladder current
* or its impedance, and a preamplifier needs static current that the budget
* does not hold.

.subckt comparator vinp vinn tapp tapn vref pe strobe q qb vdda vssa

*==============================================================================
* Switch phases
*==============================================================================

* delayed copies of pe: gates float, then inputs and taps open, then shorts
xpedn    ped      pe       vssa     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ input and tap PMOS, 8 um, next stage
xpedp    ped      pe       vdda     vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ input and tap PMOS, 8 um, next stage
xpe2n    pe2      ped      vssa     vssa  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ input and tap NMOS and short PMOS, 40 um
xpe2p    pe2      ped      vdda     vdda  sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ input and tap NMOS and short PMOS, 40 um
xpe3n    pe3      pe2      vssa     vssa  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ short NMOS, 32 um
xpe3p    pe3      pe2      vdda     vdda  sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ short NMOS, 32 um

*==============================================================================
* Sampling capacitors and switches
*==============================================================================

* input and threshold capacitors, equal so that the trip is at vin = T
xcsp     topp     botp     cap_cmim w=8.16u l=8.16u                                                            $ 100 fF, gain C / (2 C + Cg), about 0.45
xcsn     topn     botn     cap_cmim w=8.16u l=8.16u                                                            $ 100 fF, gain C / (2 C + Cg), about 0.45
xctp     topp     bttp     cap_cmim w=8.16u l=8.16u                                                            $ 100 fF, matches cs
xctn     topn     bttn     cap_cmim w=8.16u l=8.16u                                                            $ 100 fF, matches cs

* gate reset, opens at the sampling instant
xrstp    topp     pe       vref     vssa  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ minimum, low injection
xrstn    topn     pe       vref     vssa  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ minimum, low injection

* input transmission gates
xsinpn   botp     pe2      vinp     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track
xsinpp   botp     ped      vinp     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track
xsinnn   botn     pe2      vinn     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track
xsinnp   botn     ped      vinn     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track

* tap transmission gates, swapped: the positive gate's ct takes tapn
xstapn   bttp     pe2      tapn     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track
xstapp   bttp     ped      tapn     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track
xstann   bttn     pe2      tapp     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track
xstanp   bttn     ped      tapp     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 120 ns to track

* bottom plate shorts, one across each pair
xshsn    botp     pe3      botn     vssa  sg13_lv_nmos w=16u   l=0.13u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u  $ settles before the strobe at ss_cold
xshsp    botp     pe2      botn     vdda  sg13_lv_pmos w=16u   l=0.13u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u  $ settles before the strobe at ss_cold
xshtn    bttp     pe3      bttn     vssa  sg13_lv_nmos w=16u   l=0.13u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u  $ same as the input pair's short
xshtp    bttp     pe2      bttn     vdda  sg13_lv_pmos w=16u   l=0.13u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u  $ same as the input pair's short

*==============================================================================
* StrongARM latch, PMOS input
*==============================================================================

* strobe complement
xstbn    strobeb  strobe   vssa     vssa  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives tail and resets
xstbp    strobeb  strobe   vdda     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives tail and resets

xtail    tail     strobeb  vdda     vdda  sg13_lv_pmos w=6u    l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  $ integration current, speed

* input pair
xinp     dp       topp     tail     vdda  sg13_lv_pmos w=16u   l=0.35u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u  $ 5.6 um2, offset
xinn     dn       topn     tail     vdda  sg13_lv_pmos w=16u   l=0.35u as=5.44p  ad=5.44p  ps=32.68u pd=32.68u  $ 5.6 um2, offset

* cross-coupled pairs
xlpp     outp     outn     dp       vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ minimum length, regeneration
xlpn     outn     outp     dn       vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ minimum length, regeneration
xlnp     outp     outn     vssa     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ minimum length, regeneration
xlnn     outn     outp     vssa     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ minimum length, regeneration

* output reset and drain equalizer
* dp and dn are shorted while the strobe is low. Left to discharge through the
* PMOS pair alone they stopped about 40 mV apart, on the side of the last
* decision, which moved the next trip point by about 20 mV in a block
* testbench with ideal phase sources.
xrop     outp     strobeb  vssa     vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ 120 ns available
xron     outn     strobeb  vssa     vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ 120 ns available
xeqd     dp       strobeb  dn       vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum, 120 ns to equalize

*==============================================================================
* Output latch
*==============================================================================

* The latch must not load outp and outn directly, because its gates load them
* differently in each held state and the held decision then shifts the next
* one by several mV. The inverters see the same state after every reset.
xsetbn   setb     outn     vssa     vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ small load on outn
xsetbp   setb     outn     vdda     vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ small load on outn
xrstbn   resetb   outp     vssa     vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ small load on outp
xrstbp   resetb   outp     vdda     vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ small load on outp

* set-reset latch of two NAND gates, outn high sets q. Neither side fights a
* keeper, so q and qb settle one gate after the StrongARM output.
xsqp1    q        setb     vdda     vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ sets q
xsqp2    q        qb       vdda     vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ holds q
xsqn1    q        setb     sq       vssa  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ series pair
xsqn2    sq       qb       vssa     vssa  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ series pair
xrqp1    qb       resetb   vdda     vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ sets qb
xrqp2    qb       q        vdda     vdda  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ holds qb
xrqn1    qb       resetb   rq       vssa  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ series pair
xrqn2    rq       q        vssa     vssa  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ series pair

.ends comparator
