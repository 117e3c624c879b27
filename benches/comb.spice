*******************************************************************************
* comb.spice
* Time-step breakpoints across every strobe window
*******************************************************************************

* Each pulse edge is a breakpoint, so ngspice restarts with steps of 20 ps or
* less every 0.2 ns over the strobes of the corner simulated and the
* regenerations after them. The strobes fire 123.6 to 123.7 ns into the half
* period at 1.32 V (ff_hot), 123.9 to 124.0 ns at 1.2 V (tt) and up to 124.8 ns
* at 1.08 V (ss_cold, ss_hot), where the slowest latch reaches 90% of the
* supply 1.77 ns after its strobe. The comb starts 0.2 ns before the first
* strobe and spans 2.2 ns, 3.0 ns at 1.08 V, where the last pulse moves out
* past the others. At chgtol 1e-12 the truncation control alone stepped across
* regenerations, and without a comb a run at ss_cold stopped on a time step of
* 1e-20 s. The sources drive only their own resistors.

.param comb_start = {vdd > 1.26 ? 123.4n : (vdd > 1.14 ? 123.7n : 124.4n)}
.param comb_last  = {vdd > 1.14 ? comb_start : comb_start + 2.4n}

vcomb0  comb0  0 pulse(0 1 {comb_start}      0.2n 0.2n 0.2n 125n)
rcomb0  comb0  0 1meg
vcomb1  comb1  0 pulse(0 1 {comb_start+0.8n} 0.2n 0.2n 0.2n 125n)
rcomb1  comb1  0 1meg
vcomb2  comb2  0 pulse(0 1 {comb_start+1.6n} 0.2n 0.2n 0.2n 125n)
rcomb2  comb2  0 1meg
vcomb3  comb3  0 pulse(0 1 {comb_last}       0.2n 0.2n 0.2n 125n)
rcomb3  comb3  0 1meg
