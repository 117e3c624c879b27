*******************************************************************************
* comparator.spice
* Window comparator with capacitive threshold subtraction
*******************************************************************************

* vref must be tied to vsum, because the PMOS input pair needs a gate level near
* 0.3 V to evaluate fast at 1.08 V.

.subckt comparator vinp vinn tapp tapn vref pe peb strobe q qb vdda vssa

*==============================================================================
* Break-before-make switch phases
*==============================================================================

* The input switches are released from pe itself, two gates late, so the top
* plates are always open before the bottom plates leave the input.

* local pe complement, minimum inverter
xpeinvn  pelb     pe       vssa   vssa  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xpeinvp  pelb     pe       vdda   vdda  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u

* input switch enable, NOR(pelb, tapdone), sized for the TG gate load
xinorn1  inon     pelb     vssa   vssa  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xinorn2  inon     tapdone  vssa   vssa  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xinorp1  inorm    tapdone  vdda   vdda  sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u  pd=5.48u
xinorp2  inon     pelb     inorm  vdda  sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u  pd=5.48u

xinbn    inonb    inon     vssa   vssa  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xinbp    inonb    inon     vdda   vdda  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u  pd=3.08u

* input switch fully off, minimum inverter
xindn    indone   inonb    vssa   vssa  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xindp    indone   inonb    vdda   vdda  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u

* tap switch enable, NOR(pe, indone)
* Sized up so the taps are connected early and settle before the strobe.
xtnorn1  tapon    pe       vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xtnorn2  tapon    indone   vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xtnorp1  tnorm    indone   vdda   vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xtnorp2  tapon    pe       tnorm  vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xtapbn   taponb   tapon    vssa   vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xtapbp   taponb   tapon    vdda   vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* tap switch fully on, minimum inverter
xtapdn   tapdone  taponb   vssa   vssa  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xtapdp   tapdone  taponb   vdda   vdda  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u

*==============================================================================
* Sampling capacitors and switches
*==============================================================================

* sampling capacitors, about 100 fF for offset against gate loading
xcsp     topp     botp     cap_cmim w=8.1u l=8.1u
xcsn     topn     botn     cap_cmim w=8.1u l=8.1u

* bottom plate shunts, about 50 fF
* They absorb the common-mode charge that the input pair pulls at the strobe,
* which the unequal tap switch resistances would otherwise turn into a
* differential error. More capacitance slows tap settling and raises the
* common-mode sensitivity.
xcbp     botp     vssa     cap_cmim w=5.7u l=5.7u
xcbn     botn     vssa     cap_cmim w=5.7u l=5.7u

* input transmission gates, 119 ns to settle
xsinpn   botp     inon     vinp   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xsinpp   botp     inonb    vinp   vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsinnn   botn     inon     vinn   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xsinnp   botn     inonb    vinn   vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* tap transmission gates, low resistance against the ladder
xstapn   botp     tapon    tapp   vssa  sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xstapp   botp     taponb   tapp   vdda  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xstann   botn     tapon    tapn   vssa  sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xstanp   botn     taponb   tapn   vdda  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* top plate reset, minimum size for low charge injection
* The PMOS half barely conducts at vsum but cancels part of the NMOS clock
* feedthrough.
xrstpn   topp     pe       vref   vssa  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xrstpp   topp     peb      vref   vdda  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xrstnn   topn     pe       vref   vssa  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xrstnp   topn     peb      vref   vdda  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u

*==============================================================================
* StrongARM latch, PMOS input
*==============================================================================

* strobe complement, drives tail and resets
xstbn    strobeb  strobe   vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xstbp    strobeb  strobe   vdda   vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* tail, half the pair width
xtail    tail     strobeb  vdda   vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* input pair, 2.8 um2 each for offset
xinp     dp       topp     tail   vdda  sg13_lv_pmos w=8u   l=0.35u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xinn     dn       topn     tail   vdda  sg13_lv_pmos w=8u   l=0.35u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* cross-coupled pairs, minimum length for regeneration speed
xlpp     outp     outn     dp     vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xlpn     outn     outp     dn     vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xlnp     outp     outn     vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xlnn     outn     outp     vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* reset to ground, 120 ns available
xrdp     dp       strobeb  vssa   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xrdn     dn       strobeb  vssa   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xrop     outp     strobeb  vssa   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xron     outn     strobeb  vssa   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*==============================================================================
* Output SR latch
*==============================================================================

* Inverters isolate the StrongARM outputs, because the latch gates load them
* differently in each held state and that load shows up as offset.
* outn rises when topp is above topn and sets q.
xsetbn   setb     outn     vssa   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xsetbp   setb     outn     vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xrstbn   resetb   outp     vssa   vssa  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xrstbp   resetb   outp     vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* q = NAND(setb, qb), sized for 10 fF
xqp1     q        setb     vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xqp2     q        qb       vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xqn1     q        setb     qm     vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xqn2     qm       qb       vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* qb = NAND(resetb, q), sized for 10 fF
xqbp1    qb       resetb   vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xqbp2    qb       q        vdda   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xqbn1    qb       resetb   qbm    vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xqbn2    qbm      q        vssa   vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends comparator
