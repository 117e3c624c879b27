*******************************************************************************
* comparator.spice
* Window comparator with capacitive threshold subtraction
*******************************************************************************

* vref must be tied to vsum, because the PMOS input pair needs a gate level near
* 0.3 V to evaluate fast at 1.08 V.

.subckt comparator vinp vinn tapp tapn vref pe peb strobe q qb vdda vssa

*==============================================================================
* Switch phases
*==============================================================================

* The input gates open on pe itself, slightly before the top plates. The charge
* they inject is sampled, but it is nearly the same on both sides. The taps
* connect only once pe is low and its local complement ped is high.
xpedn    ped      pe       vssa     vssa  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ drives 8 um of tap gates
xpedp    ped      pe       vdda     vdda  sg13_lv_pmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ drives 8 um of tap gates

*==============================================================================
* Sampling capacitors and switches
*==============================================================================

* sampling capacitors
xcsp     topp     botp     cap_cmim w=10u   l=10u                                                              $ 150 fF, 3x the input pair gate
xcsn     topn     botn     cap_cmim w=10u   l=10u                                                              $ 150 fF, 3x the input pair gate

* bottom plate shunts
* Both comparators of a stage share one tap pair, so the one that decides
* first kicks the other through the taps. The shunts damp that kick, but every
* fF here also deepens the tap dip that must settle before the strobe.
xcbp     botp     vssa     cap_cmim w=4.08u l=4.08u                                                            $ 25 fF, kick against tap settling
xcbn     botn     vssa     cap_cmim w=4.08u l=4.08u                                                            $ 25 fF, kick against tap settling

* input transmission gates
xsinpn   botp     pe       vinp     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ mid-rail input at 1.08 V
xsinpp   botp     peb      vinp     vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ mid-rail input at 1.08 V
xsinnn   botn     pe       vinn     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ mid-rail input at 1.08 V
xsinnp   botn     peb      vinn     vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ mid-rail input at 1.08 V

* tap transmission gates
xstapn   botp     ped      tapp     vssa  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 1 ns window onto the taps
xstapp   botp     pe       tapp     vdda  sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ 1 ns window onto the taps
xstann   botn     ped      tapn     vssa  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 1 ns window onto the taps
xstanp   botn     pe       tapn     vdda  sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ 1 ns window onto the taps

* top plate reset
xrstp    topp     pe       vref     vssa  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ minimum, low injection
xrstn    topn     pe       vref     vssa  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ minimum, low injection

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
* dp and dn have no reset of their own. They discharge through the PMOS pair
* to one threshold above ground, the same way after either decision.
xlpp     outp     outn     dp       vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ minimum length, regeneration
xlpn     outn     outp     dn       vdda  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ minimum length, regeneration
xlnp     outp     outn     vssa     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ minimum length, regeneration
xlnn     outn     outp     vssa     vssa  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ minimum length, regeneration

* output reset
xrop     outp     strobeb  vssa     vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ 120 ns available
xron     outn     strobeb  vssa     vssa  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ 120 ns available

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

* set and reset, outn high sets q
xsetq    q        setb     vdda     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ overrides the keeper
xrstq    qb       resetb   vdda     vdda  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ overrides the keeper

* keeper
xkqn     q        qb       vssa     vssa  sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ weak, loses to the set device
xkqp     q        qb       vdda     vdda  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ drives 10 fF
xkqbn    qb       q        vssa     vssa  sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ weak, loses to the reset device
xkqbp    qb       q        vdda     vdda  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ drives 10 fF

.ends comparator
