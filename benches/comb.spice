*******************************************************************************
* comb.spice
* Time-step breakpoints across every strobe window
*******************************************************************************

* Each pulse edge is a breakpoint, so ngspice restarts with steps of 20 ps or
* less every 0.2 ns from 123.4 to 127.2 ns into each half period. The strobes
* fire from 123.6 ns (ff_hot) to 124.8 ns (ss_hot), and every latch reaches
* 90% of the supply within 1.4 ns of its strobe, so each regeneration lies
* inside the comb. At chgtol 1e-12 the truncation control alone stepped across
* regenerations, and without a comb a run at ss_cold stopped on a time step of
* 1e-20 s. The sources drive only their own resistors.
*
* A second comb from 128.2 to 130.4 ns covers the main phase rising at every
* corner (128.7 ns at ff_hot to 130.0 ns at ss_hot), where the gain switches,
* the top-plate and output resets all turn on. Without it a gain run at
* ss_cold stopped there on a time step of 1.25e-20 s with no cause named.

vcomb0  comb0  0 pulse(0 1 123.4n 0.2n 0.2n 0.2n 125n)
rcomb0  comb0  0 1meg
vcomb1  comb1  0 pulse(0 1 124.2n 0.2n 0.2n 0.2n 125n)
rcomb1  comb1  0 1meg
vcomb2  comb2  0 pulse(0 1 125.0n 0.2n 0.2n 0.2n 125n)
rcomb2  comb2  0 1meg
vcomb3  comb3  0 pulse(0 1 125.8n 0.2n 0.2n 0.2n 125n)
rcomb3  comb3  0 1meg
vcomb4  comb4  0 pulse(0 1 126.6n 0.2n 0.2n 0.2n 125n)
rcomb4  comb4  0 1meg
vcomb5  comb5  0 pulse(0 1 128.2n 0.2n 0.2n 0.2n 125n)
rcomb5  comb5  0 1meg
vcomb6  comb6  0 pulse(0 1 129.0n 0.2n 0.2n 0.2n 125n)
rcomb6  comb6  0 1meg
vcomb7  comb7  0 pulse(0 1 129.8n 0.2n 0.2n 0.2n 125n)
rcomb7  comb7  0 1meg
