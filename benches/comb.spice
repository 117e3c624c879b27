*******************************************************************************
* comb.spice
* Time-step breakpoints across every strobe window
*******************************************************************************

* Each pulse edge is a breakpoint, so ngspice restarts with steps of 10 ps or
* less every 0.1 ns from 122.4 to 127.2 ns into each half period. That window
* holds both sampling instants and every strobe and regeneration from ff_hot
* (sampling instant at 122.9 ns) to ss_hot (strobe at 125.0 ns). At chgtol
* 1e-12 the truncation control alone stepped across regenerations. The sources
* drive only their own resistors.

vcomb0  comb0  0 pulse(0 1 122.4n 0.1n 0.1n 0.1n 125n)
rcomb0  comb0  0 1meg
vcomb1  comb1  0 pulse(0 1 122.8n 0.1n 0.1n 0.1n 125n)
rcomb1  comb1  0 1meg
vcomb2  comb2  0 pulse(0 1 123.2n 0.1n 0.1n 0.1n 125n)
rcomb2  comb2  0 1meg
vcomb3  comb3  0 pulse(0 1 123.6n 0.1n 0.1n 0.1n 125n)
rcomb3  comb3  0 1meg
vcomb4  comb4  0 pulse(0 1 124.0n 0.1n 0.1n 0.1n 125n)
rcomb4  comb4  0 1meg
vcomb5  comb5  0 pulse(0 1 124.4n 0.1n 0.1n 0.1n 125n)
rcomb5  comb5  0 1meg
vcomb6  comb6  0 pulse(0 1 124.8n 0.1n 0.1n 0.1n 125n)
rcomb6  comb6  0 1meg
vcomb7  comb7  0 pulse(0 1 125.2n 0.1n 0.1n 0.1n 125n)
rcomb7  comb7  0 1meg
vcomb8  comb8  0 pulse(0 1 125.6n 0.1n 0.1n 0.1n 125n)
rcomb8  comb8  0 1meg
vcomb9  comb9  0 pulse(0 1 126.0n 0.1n 0.1n 0.1n 125n)
rcomb9  comb9  0 1meg
vcomb10 comb10 0 pulse(0 1 126.4n 0.1n 0.1n 0.1n 125n)
rcomb10 comb10 0 1meg
vcomb11 comb11 0 pulse(0 1 126.8n 0.1n 0.1n 0.1n 125n)
rcomb11 comb11 0 1meg
