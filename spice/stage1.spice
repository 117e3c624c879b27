*******************************************************************************
* stage1.spice
* Stage 1: OTA, capacitor network, window and decision
*******************************************************************************

.subckt stage1 inp inn outp outn vcm vsum tp tn ib ps psb pe pa pab strobe g vdda vssa

* amplifier
xcap  inp inn sump sumn outp outn vcm vsum ps psb pe pa pab hi hib lo lob vdda vssa capnet1
* the OTA is non-inverting from inp to outp, so the summing nodes cross
xota  sumn sump outp outn vcm ib ps psb pa pab vdda vssa ota1

* window comparators, the lower one with its taps swapped
xcmph inp inn tp tn vsum pe strobe qhi qhib vdda vssa comparator
xcmpl inp inn tn tp vsum pe strobe qlo qlob vdda vssa comparator
xdec  qhi qlob pa g hi hib lo lob vdda vssa decision

.ends stage1
