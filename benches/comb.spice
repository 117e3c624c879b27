*******************************************************************************
* comb.spice
* Time-step breakpoints across every strobe window
*******************************************************************************

* Each pulse edge is a breakpoint, so ngspice steps 0.15 ns or less from 1.1
* to 4.6 ns after every external clock edge, where the strobes fire and the
* StrongARMs regenerate. Without them it stepped over the regeneration and
* flipped decisions. The sources drive only their own resistors.

vcomb0 comb0 0 pulse(0 1 123.6n 0.15n 0.15n 0.15n 125n)
rcomb0 comb0 0 1meg
vcomb1 comb1 0 pulse(0 1 124.2n 0.15n 0.15n 0.15n 125n)
rcomb1 comb1 0 1meg
vcomb2 comb2 0 pulse(0 1 124.8n 0.15n 0.15n 0.15n 125n)
rcomb2 comb2 0 1meg
vcomb3 comb3 0 pulse(0 1 125.4n 0.15n 0.15n 0.15n 125n)
rcomb3 comb3 0 1meg
vcomb4 comb4 0 pulse(0 1 126.0n 0.15n 0.15n 0.15n 125n)
rcomb4 comb4 0 1meg
vcomb5 comb5 0 pulse(0 1 126.6n 0.15n 0.15n 0.15n 125n)
rcomb5 comb5 0 1meg
