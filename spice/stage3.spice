*******************************************************************************
* stage3.spice
* Stage 3: OTA, capacitor network, window and decision
*******************************************************************************

.subckt stage3 inp inn outp outn vcm vsum tp tn ib ps psb pe pa pab strobe g vdda vssa

* amplifier
xcap  inp inn sump sumn outp outn vcm vsum ps psb pe pa pab hi hib lo lob vdda vssa capnet3
* the OTA is non-inverting from inp to outp, so the summing nodes cross
xota  sumn sump outp outn vcm ib ps psb pa pab vdda vssa ota3

* window comparators, the lower one with its taps swapped
xcmph inp inn tp tn vsum pe strobe qhi qhib vdda vssa comparator
xcmpl inp inn tn tp vsum pe strobe qlo qlob vdda vssa comparator
xdec  qhi qlob pa g hi hib lo lob vdda vssa decision

* wire load estimates
cwsp  sump  vssa 10f
cwsn  sumn  vssa 10f
cwop  outp  vssa 40f
cwon  outn  vssa 40f
cwhi  hi    vssa 15f
cwhb  hib   vssa 15f
cwlo  lo    vssa 15f
cwlb  lob   vssa 15f

.ends stage3
