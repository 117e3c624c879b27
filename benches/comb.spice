*******************************************************************************
* comb.spice
* Time-step breakpoints across every strobe window
*******************************************************************************

* Each pulse edge is a breakpoint, so ngspice takes steps of 0.1 ns or less
* from 0.5 to 4.9 ns after every external clock edge. Without them it stepped
* over the StrongARM regeneration and flipped decisions. The sources drive
* only their own resistors.

vcomb0  comb0  0 pulse(0 1 123.0n 0.1n 0.1n 0.1n 125n)
rcomb0  comb0  0 1meg
vcomb1  comb1  0 pulse(0 1 123.4n 0.1n 0.1n 0.1n 125n)
rcomb1  comb1  0 1meg
vcomb2  comb2  0 pulse(0 1 123.8n 0.1n 0.1n 0.1n 125n)
rcomb2  comb2  0 1meg
vcomb3  comb3  0 pulse(0 1 124.2n 0.1n 0.1n 0.1n 125n)
rcomb3  comb3  0 1meg
vcomb4  comb4  0 pulse(0 1 124.6n 0.1n 0.1n 0.1n 125n)
rcomb4  comb4  0 1meg
vcomb5  comb5  0 pulse(0 1 125.0n 0.1n 0.1n 0.1n 125n)
rcomb5  comb5  0 1meg
vcomb6  comb6  0 pulse(0 1 125.4n 0.1n 0.1n 0.1n 125n)
rcomb6  comb6  0 1meg
vcomb7  comb7  0 pulse(0 1 125.8n 0.1n 0.1n 0.1n 125n)
rcomb7  comb7  0 1meg
vcomb8  comb8  0 pulse(0 1 126.2n 0.1n 0.1n 0.1n 125n)
rcomb8  comb8  0 1meg
vcomb9  comb9  0 pulse(0 1 126.6n 0.1n 0.1n 0.1n 125n)
rcomb9  comb9  0 1meg
vcomb10 comb10 0 pulse(0 1 127.0n 0.1n 0.1n 0.1n 125n)
rcomb10 comb10 0 1meg
