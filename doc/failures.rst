.. ============================================================================
.. failures.rst
.. Design failures met, with cause and fix
.. ============================================================================

Design failures
===============

1. Failures and fixes
---------------------

Each failure met while designing is kept here with its cause and its fix, in
the order it was met.

**Summing nodes of the wrong polarity.** The first assembly of the stages tied
capnet's positive summing node to the OTA's positive input. The OTA output
rises with its positive input, so the flip-around loop had positive feedback.
The stages now cross the summing nodes into the OTA (``sumn`` to ``inp``),
which the stage netlists say beside the instance.

**Comparator reference level.** The stage netlists first reset the comparator
top plates to vcm. The PMOS-input StrongARM needs its gates near 0.3 V to
decide fast at 1.08 V, so the reset level is vsum.

**Threshold taps too soft for the comparators.** The first ladder had units of
about 300 Ohm (10 kOhm at the centre taps). Each comparator switches 150 fF of
bottom plate onto its taps 1 ns before the strobe, and the taps had not
recovered by then. The units are now about 41 Ohm (1.3 kOhm at the taps), which
costs 95 uA from the mantissa reference. The taps still dip by 13 mV and are
2 to 3 mV short of their value at the strobe (function run at tt, internal
probes), so the threshold error at the strobe stays open.

**Comparator decision held over from the previous sample.** In the function run
at tt the stage 1 upper comparator resolved +156 mV against a 75 mV threshold to
the side of the previous sample (-312 mV), with -58 mV of the right sign on its
top plates at the strobe. The block alone had passed a preset-latch test with
1 mV. The cause was numerical. The benches had set chgtol to 1e-12, so ngspice
stepped 0.3 to 0.5 ns across a regeneration that takes 20 to 50 ps and left the
StrongARM at its balance point, where the output latch kept its old state. A
standalone pair gave 6 wrong decisions in 18 with those options and none with
tight ones, and the whole circuit none with chgtol 1e-13, at 1.8 times the
iterations. The benches now include a comb of bench-only pulse sources whose
edges are breakpoints every 0.15 ns from 1.1 to 4.6 ns after each external
clock edge, which keeps the strobe windows finely stepped at chgtol 1e-12. On the
function sequence at tt a 0.1 ns comb and a 0.2 ns comb gave every decision
right and a 0.25 ns comb did not; the 0.1 ns comb cost 9.7 s of CPU a cycle
against 14.7 s with chgtol 1e-13 and no comb.
The comparator was also rebuilt with 33 transistors in place of 55, with
isolating inverters ahead of its output latch, because the latch gates had
loaded the StrongARM outputs differently in each held state.

**Operating point at ss_cold.** The whole circuit found no operating point at
ss_cold: gmin stepping, source stepping and the transient fallback all failed.
The OTA common-mode control nodes and the comparator top plates connect to the
rest of the circuit only through capacitors. With rshunt = 1e12 in every bench
the dynamic gmin stepping converges. The shunt discharges a 100 fF top plate with
a 0.1 s time constant, far beyond a 250 ns cycle.

**Input read at the sampling instant itself.** The first function run at tt
counted a gain-32 sample 2.2% off. The input pins carry a kick of about 1.5%
from the sampling switches at the very instant the early phase falls, and the
measurement read the input there. The input is now read 0.5 ns before the
sampling instant, where the pins hold the source level.

**Whole-circuit simulation cost.** A first tt run took about 30 s of CPU for
each 250 ns cycle: 715 PSP transistors at 6 to 7 Newton iterations for each
time point, 300 to 400 points a cycle. The plan's estimate was 2 to 4.5 s. The
records were shortened to fit a whole run (function 17, gain 18, ramp 49, sine
27, ripple 17 cycles, each with three warm-up cycles). The gain bench could not keep reltol
1e-4: a two-cycle trial took 53 s of CPU a cycle. The options that the
transient benches use now are given under the next failure.

**Decisions set by the time step at ff_hot.** With chgtol 1e-12 and a comb
of breakpoints every 0.15 ns from 123.6 ns into each half period, the function
bench at ff_hot took exponent 1 for -78.1 mV and 3 for -19.5 mV. The stage 2
strobe fires at 123.5 ns there, ahead of the comb, and ngspice stepped 54 ps
across a regeneration of about 10 ps. The function bench (16 cycles) was run at
ff_hot under each option set below and compared with a reference run at reltol
1e-4, vntol 1 uV and chgtol 1e-14. Every run used reltol 1e-3, vntol 10 uV and
a 10 ns step limit unless the row says otherwise.

==========================================  ======  ===========  ==================
options                                     points  exponents    held output change
==========================================  ======  ===========  ==================
chgtol 1e-12, comb 0.15 ns from 123.6 ns    6154    2 differ
chgtol 1e-14, no comb                       16696   same         0.020%
chgtol 1e-14, comb 0.15 ns from 123.6 ns    19160   same         0.026%
chgtol 3e-14, no comb                       11741   same         0.025%
chgtol 1e-13, no comb                       7687    same         0.054%
reltol 2e-3, chgtol 1e-14, no comb          13228   same         0.045%
chgtol 1e-12, comb 0.1 ns from 123.2 ns     7980    same         0.065%
same, reltol 5e-4                           8751    same         0.068%
same, reltol 2e-4                           10460   same         0.076%
same, vntol 1 uV                            7996    same         0.065%
chgtol 1e-13, comb 0.1 ns from 123.2 ns     11946   same         0.057%
chgtol 1e-12, comb 0.1 ns from 122.4 ns     8781    same         0.055%
chgtol 1e-12, comb 0.2 ns from 122.4 ns     5595    6 differ
reference                                   36557
==========================================  ======  ===========  ==================

At ss_cold the reference took 37785 points. Against it the comb of 0.1 ns from
122.4 ns gave the same exponents with held outputs up to 0.21% apart (13
samples, 8425 points), chgtol 1e-14 without a comb 0.057% (17108 points), and
the comb with chgtol 1e-13 0.099% (11786 points). A 2 ns step limit with the
comb gave 0.11%. The differences come from the amplify phase of stage 3 at
ss_cold, where the reference settles within 10 uV over the last 40 ns and the
looser runs still move by up to 0.5 mV. Taken as segment slopes, the comb at
chgtol 1e-12 moved the gain errors by up to 0.18 percentage points at ss_cold
(gain 2) and 0.025 at ff_hot, and the comb at chgtol 1e-13 by up to 0.083 at
ss_cold.

No option that a whole run can afford keeps the held outputs within 0.02% of
the reference at ss_cold, and chgtol 1e-14 alone costs 2.3 to 2.7 times the
points, which would put a whole run near 2 hours. The comb with chgtol 1e-12
was chosen first, until a staircase of fixed levels showed that it moves a
trip point by about 20 mV (the window entry below). The benches then took the
comb of 0.1 ns from 122.4 to 127.2 ns, which covers both sampling instants and
every strobe from ff_hot to ss_hot, with gear, reltol 1e-3, abstol 0.1 nA,
vntol 10 uV, chgtol 1e-13, gminsteps 0 and rshunt 1e12. The comb and gminsteps
were changed later (next two entries), and every transient bench now runs
with gear, reltol 1e-3, abstol 0.1 nA, vntol 10 uV, chgtol 1e-13, rshunt 1e12
and the 0.2 ns comb from 123.4 to 127.2 ns. The function bench
prints the count of strobes after which a StrongARM is still unresolved 2 ns
later (row ``function_unresolved``), leaving out the warm-up cycles, in which
the first strobe at ss_hot took 4.5 ns because the pipeline held no input yet.
With the present comparator and OTAs a fresh reference run was made at ff_hot
and ss_cold. Against it the comb at chgtol 1e-13 gave the same exponents, with held
outputs up to 0.045% apart at ff_hot (12654 points against 39041) and 0.083% at
ss_cold (11736 against 40448), leaving out the first sample at ss_cold, which
had not settled in either run (next failure). The held-output agreement stays
open in ``signoff/pending``.

**Breakpoint comb too costly.** The whole run with the 0.1 ns comb from 122.4
to 127.2 ns took 100 minutes. The function bench was run at ff_hot and ss_cold
with cheaper step controls, each at chgtol 1e-13 and without gminsteps 0, and
compared with a reference at reltol 1e-4, vntol 1 uV and chgtol 1e-14 (41336
points at ff_hot, 42903 at ss_cold). The following table gives the points of
each run (16 cycles after the operating point) and the largest difference of a
valid held output from the reference, relative to its own size.

=====================================  ======  =======  ======  =======
step control                           points           held output
-------------------------------------  ---------------  ---------------
                                       ff_hot  ss_cold  ff_hot  ss_cold
=====================================  ======  =======  ======  =======
comb 0.1 ns, 122.4 to 127.2 ns         13356   12458    0.040%  0.054%
comb 0.2 ns, 122.4 to 127.0 ns         10342   9726     0.033%  0.075%
comb 0.2 ns, 123.4 to 126.4 ns         9630    9040     0.025%  0.047%
comb 0.2 ns, 123.4 to 127.2 ns         10055   9409     0.009%  0.055%
no comb                                8155    stopped
=====================================  ======  =======  ======  =======

Every run that finished gave the reference's exponents. These runs and their
reference were made before the comparator's drain equalizer was added, and
no reference has been run since. Without a comb the
ss_cold run stopped at 263 ns on a time step of 1e-20 s. Every latch
regeneration, taken from the strobe to 90% of the supply on |outp - outn|,
held at least five time points with a 0.2 ns comb over the strobes, against
eight with the 0.1 ns comb, and at ss_hot and tt the exponents were again the
same as with the 0.1 ns comb. The Newton iterations fell by 13 to 15%, less
than the points (25 to 28%), because the points that the comb adds in quiet
stretches converge in few iterations. The strobes fire from 123.6 ns (ff_hot)
to 124.8 ns (ss_hot) into the half period, and the slowest latch (ss_cold)
reached 90% of the supply 1.4 ns after its strobe. Every transient bench now
takes the 0.2 ns comb from 123.4 to 127.2 ns. In the window bench at tt it
found the same six trip points as the 0.1 ns comb, with 12% fewer iterations.

Two cheaper settings were refused. With chgtol 1e-12 the window bench at tt
needed 37% fewer iterations, but its stage 1 and stage 2 trip points moved by
1.9 and 2.3 mV. With reltol 2e-3 the function bench needed 12 to 16% fewer
iterations, but its held outputs moved by up to 3.2 mV at gain 32 (1%) at
ff_hot.

With the 0.2 ns comb, gmin stepping, a startup record of 32 cycles, five
bisection rounds in the window bench and a sine of 16 samples, the next whole
``.ci/run`` on a clean clone took 90 minutes (5413 s), of which 83 minutes
were the simulations of the specification's rows and 7 minutes the planted
circuit fault. Each Newton iteration took about 11 ms of CPU in that run
against about 9.5 ms with four runs at a time, so the cut in iterations
(15% from the comb, 13% fewer cycles) was partly lost. The run stays over the
75 minutes allowed.

**First samples wrong at ss_cold.** With the present comparator and OTAs the
function bench at ss_cold put the first valid sample (312.5 mV, two cycles
after the operating point) out at 138 mV with exponent 3, and every later
sample right. The held outputs of the cycles before read 0.1 and 2.5 mV, so the
pipeline had not yet reached its periodic state from the operating point. The
reference run at reltol 1e-4 and chgtol 1e-14 gave the same sample (129.3 mV,
exponent 3), and in both runs the next sample was right. Reset is now released
after three warm-up cycles in the function, gain, ramp, sine and ripple
benches. Settling from the supply ramp itself is the startup row's.

**Operating point lost at ss_cold.** In a whole run five mismatch runs found
no operating point at ss_cold (gain sample 3, ramp sample 2, sine sample 3,
ripple sample 3) and one at tt (ripple sample 2), and one sine run stopped at
2.25 us at ss_hot with a time step of 1e-20 s. All of them ran with gminsteps
0, which goes straight to source stepping, and signoff noted that in runs of
every transient bench the operating point converged only through ngspice's
transient fallback. Without gminsteps 0, ngspice tries dynamic gmin stepping
first. Run with ``signoff sim`` for 0.3 us, the gain, ramp, sine and ripple
benches found an operating point in every one of their three samples at
ss_cold and tt, by gmin stepping or, in four tt runs, by source stepping after
it, and none through the transient fallback. The sine bench at ss_hot, samples
1 and 2, ran through 2.6 us without a stop. Every transient bench now leaves
gminsteps at its default. In the next whole run, though, the gain bench at
ss_hot, sample 3, found no operating point: dynamic gmin stepping, true gmin
stepping, source stepping and the transient fallback all failed. The same
deck failed again with 100 classic gmin steps and 100 source steps, and with
itl1 = 1000 and itl6 = 200. This was the third attempt on the operating point
(after rshunt and gminsteps 0), and it stays open. Starting those runs from a
supply ramp (as the startup bench does) in place of an operating point is the
remaining way, at the cost of longer warm-up.

**Sine bench stopped at a mismatch sample.** At tt, mismatch sample 2, the sine
bench stopped at 8.03 us with a time step of 1e-20 s and no cause named. The
same deck with itl4 = 100 and abstol 1e-10, vntol 10 uV ran to the end. Every
transient bench now uses those options.

**Window bench pauses on a clock edge.** The first window bench paused the
transient at each cycle boundary, 2.5 ns after phi2 falls, to step its input.
Twice the run stopped with a time step of 1e-20 s 1.2 ns before a pause. The
pauses moved into the quiet part of the cycle, and the decisions are now read
while they are held (stage 2 at 115 ns, stages 1 and 3 at 240 ns), because the
second comparator cut releases its decision at the next sampling phase.

**Stage 2 declines inside its window.** In the gain bench at tt the gain-16
pair (19.5 mV, 78 mV at the stage 2 input) took exponent 3 in all three
mismatch samples, and the ramp at tt took exponent 1 at -62.4 mV. At ff_hot a
stage 2 lower comparator with -78.1 mV against T2 = 97.5 mV held 16.8 mV on its
top plates at the strobe and about 6 mV at the latch gates 150 ps later. Both
comparators of a stage switched their bottom plates onto one shared tap pair,
so the partner, deciding at 152 mV of overdrive, pulled the taps down by 8.7 mV
within 150 ps, and the rising tail scaled the gate signal by about 0.6. In a
stage deck with stage 1 driving stage 2, the trip points sat 5.5 mV (ff_hot) to
16 mV (ss_cold) inside the ladder's T2. Two trials failed: a series switch that
cut the taps at the strobe left the bottom plates unsettled, and a local
reference capacitor behind a switch turned the tail's common-mode kick into
about 10 mV of offset through that switch's channel. The comparator now
subtracts its threshold by shorting a capacitor pair on each gate after the
gates float, and touches no shared net from the sampling instant to the
decision. In the same stage deck its stage 2 trip points lie within 0.43 mV of
the ladder's T2 at tt, ff_hot, ss_cold and ss_hot, and the function bench gave
no wrong sample at those corners. The ladder's own T2 is 3.6% below nominal
because of the 100 Ohm reference pins.

**Comparator trip set by the previous decision.** The input-pair drains dp
and dn of the StrongARM had no reset of their own and were left to discharge
through the PMOS pair. In a block testbench that bisected the trip points of
both comparators on the T2 taps, alternating between them with ideal phase
sources, dp and dn stopped about 40 mV apart before the next strobe, on the
side of the last decision, and the trip points moved by +/-23.7 mV with no
mismatch at all. A bench that holds its input near one trip point does not
show it. In the whole circuit the window bench at tt, whose input changes
sign every cycle, found the same six trip points with and without the fix, so
the effect there is below its 1 to 2 mV bisection step. A minimum NMOS now
shorts dp to dn while the strobe is low, and the
trip error with no mismatch fell below 0.08 mV (one bisection step) at tt,
ss_cold and ff_hot. In the same bench with mismatch (16 seeds at tt, both
comparators) the offset is 6.7 mV sigma, against 2.5 mV in the budget. With
mismatch on one group of devices at a time, the input pair gave 4.5 mV and
the cross-coupled pairs 5.5 mV. Larger devices alone would need about 7 times
the input-pair area and 14 times the latch area, which lowers the 0.45
capacitive gain and misses the 2 ns decision at ss_cold (1.92 ns now at
0.5 mV of overdrive), so the offset stays open.

**Window decisions set by chgtol.** A staircase of fixed levels around the
stage 2 lower trip point at tt (stage 1 at gain 4, the first comparator) found
the trip between 22.5 and 23.0 mV at the input with chgtol 1e-14, while with
the breakpoint comb and chgtol 1e-12 every level up to 28 mV (112 mV at stage
2) stayed inside, although no strobe was left unresolved. The function bench,
whose inputs lie far from every threshold, had not shown it. With the present
comparator, and stage 1 from its extracted layout, the same staircase (22 to
28.5 mV in 0.5 mV steps) put the trip
between 24.0 and 24.5 mV with chgtol 1e-14 (22196 points) and with the comb at
chgtol 1e-13 (12963 points), and at 27.5 to 28.0 mV with the comb at chgtol
1e-12 (9130 points). The benches therefore run at chgtol 1e-13.

**Window bench bisection.** At every corner the window bench returned all six
trip points at the ends of their brackets, with the same margin of -4.7 mV to
the last digit. In an ngspice control block, ``>`` on a ``let`` line redirects
that line's output to a file, so ``let inside = v(xdut.g2)[last] > logic``
stored the decision voltage and wrote a file named ``logic``. A decision at its
low level still sits near 0.7 uV, which ``if`` takes as true, so every trial
counted as inside. With ideal decision sources the low level is exactly 0 V,
which hid the fault. Every comparison on a ``let`` line now uses ``gt``, ``lt``,
``ge`` or ``eq``. The rewritten loop reaches stage 2 through stage 1 at gain 4,
since at gain 1 stage 2 sees only levels above T1, and it prints no margin when
a stage ahead took the other gain. At tt, a staircase of 13 fixed levels 0.25 mV
apart put the stage 2 lower trip point at -90.51 +/- 0.13 mV, against -90.64 mV
from the loop with a final bracket of [-90.92, -90.35] mV.

**Common-mode phase margin moved with rshunt.** The stability bench gave
46.5 deg at tt for ota3 in its high-gain setting before rshunt = 1e12 was added
to it, and 59.0 to 65.4 deg over the corners after. The summing nodes had no
DC path in that bench, so leakage and the shunt set the OTA input common mode
(0.40 to 0.78 V in place of 0.30 V). The stability and noise benches now tie
each summing node to vsum through 1 GH, and every summing node reads 0.300 to
0.3005 V at all four corners. The stability bench also injects 3 to 5 fC into
each common-mode control node, and the loops settle to 1% in 47 to 146 ns with
at most 5.7% overshoot (ss_cold, ota1 at unity gain).

**Transient stall with the bench inductors.** A bare 1 GH inductor on a node
that holds only capacitors stopped the stability bench's transient at its first
step (time step too small), also when it followed the AC runs. Each inductor
now has 10 MOhm in series, and the circuit is reset before the transient.

**Noise estimate without the input-pair gate.** The kT/C term had left out the
OTA input-pair gate capacitance. Measured in the noise bench it is 146 fF at
the first ota1, which raises the noise power by 1.16 at ff_hot, so the estimate
reached 175.2 uVrms against 180. ota1 now has a 50 uA tail, a 40 um input pair
and an 800 fF Miller capacitor, and the estimate reads 164.2 uVrms at ff_hot.

**Zero resistor left too large after raising Cc.** With the 800 fF Miller
capacitor the old 3.9 kOhm zero resistor of ota1 gave 97.6 deg at ss_hot and a
settling error of 0.0147% at 120 ns. At 3.1 kOhm the error is 0.0086%.

**ota2 phase margin at ff_hot.** ota2 at unity gain had 57.8 deg at ff_hot
(58.1 deg with the summing nodes tied). Its zero resistor went from 5.2 to
7.3 kOhm, which gives 64.8 deg there and at least 72.8 deg at the other
corners.

**Stage 1 drawn.** The first LVS run found 77 PMOS bodies unconnected, because
pSD had been drawn over the N-well ties, which made them p+ diffusion. Tap
contacts ran off the end of their diffusion (Cnt.h, Cnt.c, M1.c, Cnt.g2), and
Metal5 beside the wide capacitor plates sat 0.3 um away where M5.f asks for
0.6 um. The first array coupled 1.5 fF from one side's bottom plates to the
other side's summing node, through plate edges and the summing lines beside
them. Wider gaps, grounded TopMetal1 strips between the lines and grounded
metal under them brought it to 0.04 fF. An early trial had cut the grounded
Metal5 into pieces that were no longer connected, so the drop in summing-node
capacitance that it showed went onto floating metal and was not real.

**Stage 1 layout too heavily wired.** With the first cut of the layout in the
function bench at tt, the channel wiring (about 100 fF on each summing node,
200 fF on each output, 55 to 65 fF on each comparator gate) slowed the stage 1
comparators by 1.2 to 2.7 ns and three samples went wrong. A compacted layout
with fewer, wider fingers, shared channel tracks at twice the pitch and the
small capacitors placed over their devices halved those loads, but gave 7
wrong samples at tt: every exponent was right, and the held outputs carried an
offset of -1.6 mV referred to the input (-52 mV at gain 32). One pe gate line
ran under both summing tracks and the other under sumn's alone (0.83 fF
apart), and sumn's drop from the array crossed a ps gate line (0.38 fF), about
1.3 fC in all on each 1 pF side. The same extracted netlist with every
capacitance on sump set equal to its mirror on sumn gave no wrong sample,
which confirmed the cause. The summing switches are now drawn mirrored, both
summing drops run clear of both device rows, and any track that crosses one
drop is drawn past the other. Every clock net now couples onto sump and sumn
within 0.01 fF of each other (the gain-switch drives within 0.13 fF), the
output offset is within
0.25 mV at every exponent but one (-0.74 mV at exponent 1), and the function
bench at tt has no wrong sample.

**Extracted stage 1 too slow and wrong at ss_cold.** With the drain
equalizer added, the extracted stage 1 in the function bench gave 5 wrong
samples at ss_cold and 1 at ff_hot (2.3% off at gain 32), and its comparators
took 0.9 to 2.1 ns to resolve at ss_cold against 0.6 to 0.9 ns for the
schematic comparators of stage 3. Their internal nodes ran through the
routing channel (44 fF on outp and outn of one comparator, 30 fF on the
other, up to 18 fF on dp and dn). Each latch is now a local cell with its
internal nodes on short bars (12.2 and 12.6 fF on outp and outn, 8.3 fF on dp
and dn), which cut the slowest decision to 0.63 ns at tt and 1.45 ns at
ss_cold, and left tt and ff_hot with no wrong sample. At ss_cold the inputs of
312 and 156 mV still came out at exponent 3 with held outputs of a few mV,
five samples, although every stage 1 decision had the sign it had at tt.

In those samples both stage 1 outputs stood near 1.02 V through the whole
amplify phase (1.019 and 1.013 V at 995 ns, against 0.705 and 0.392 V with
the schematic), the summing nodes were at 0.62 and 0.90 V, the input pair's
tail at 1.068 V, and the ota1 node cmc at 0.70 V against 0.48 V. The stage
starts from the operating point with its outputs high in both netlists. The
schematic left that state within its first three cycles, but the extracted
stage 1 only at the 78 mV input (gain 4), and fell back into it at the last
312 mV input (gain 1, where the summing nodes follow the output common mode
almost fully). A DC sweep of cmc with the outputs shorted, in which the wiring
plays no part, put the output common mode at vcm for cmc = 0.637 V in the
extracted netlist and 0.477 V in the schematic. The layout had drawn each fold
sink (xnskp, xnskn, 21/4 um) as 2 fingers of 10.5 um, where the schematic has
7 of 3 um. At ss_cold the narrow-width effect then raised each sink from 35.5
to 47.0 uA against its 2 um reference, and the common-mode control had to
deliver 19.7 uA in place of 7.8 uA through xptcp, near the end of its range.
The schematic with the drawn finger counts gave the same 0.637 V, the sinks
alone 0.643 V. The output loads had also been drawn as 2 fingers of 18 um in
place of 24 of 1.5 um, which doubled their current to 182 uA. The layout
script now draws every device that has ng in its schematic with exactly that
many fingers, and the extracted balance point is 0.4765 V. Only the
short-channel switches and the comparator input pairs, which mirror nothing,
are still folded where the schematic has one finger. The function bench then
has no wrong sample at tt and ss_cold.

**Extracted stage 1 offset at ff_hot.** With the finger counts right, the
function bench at ff_hot still had one wrong sample: the held outputs carried
+7.8 mV at gain 32 (0.24 mV at the input), so -9.77 mV came out 3.0% off,
against -0.45 mV for the schematic. In copies of the extracted netlist, every
capacitance on sump set equal to its mirror on sumn brought the offset to
+4.75 mV, and the inputs mirrored as well brought it to -0.47 mV. The inn
track ran beside the pe track for about 227 um (11.9 fF against 0.11 fF onto
inp), and inp beside both comparators' ped tracks (16.2 fF against 5.7 fF),
so the inputs were kicked apart at the sampling instant. The decision block
sat under sumn's drop, where hi and hib coupled 0.15 and 0.095 fF onto sumn
against 0.03 fF onto sump, about 0.08 fC of unbalanced charge over the
amplify phase. The input tracks now keep an empty track on each side, the
decision block starts 3 um past sumn's drop, and the OTA input pair is drawn
with its bars in mirror order, which also balances the fold-node couplings
(4.70 and 4.76 fF). pe couples less than 0.2 fF onto either input, and hi, hib
and g couple onto sump and sumn within 0.022 fF of each other. The function
bench then had no wrong sample at ff_hot, tt and ss_cold (worst error 0.87%,
offset -0.9 mV at gain 32).

**Gain pairs across the two gain-4 paths.** In the mismatch statistics at
ff_hot the segment 2 pair through stage 1 (+/-65 mV, 10 mV below T1) gave
segment errors of up to 1.43% in 5 of 30 samples, with both levels at exponent
2. Sample 18 was run again with the stage decisions saved. The positive level
went through stage 1 at gain 4, and the negative one through stage 1 at gain
1 and stage 2 at gain 4, because the trip point of the stage 1 lower
comparator lay within 65 mV of zero in that sample. A slope across the two
paths mixes their output offsets, so it is no gain. The gain bench now saves
g1, g2 and g3, and a pair gives a slope only when both of its levels took the
same decisions. The levels had sat at 0.625 FS / 2^e, which is 2.0 mV below
T3/16 for segment 5 and 5.0 mV below T2/4 for segment 4, and a level of those
pairs left its segment in 7 and 8 of the 30 samples. Each pair now sits one
spread below the upper threshold of its segment at the stage 1 input, where
the spread is the window budget's 4-sigma offset of that threshold divided by
the gain ahead of its comparator. The segment 2 pair through stage 2 cannot be
placed that way, because T2 - T1 is 22.6 mV against 53 mV of spread, so its
room is shared in proportion to the two spreads. With 30 seeds at ff_hot
(schematic, ``make montecarlo``) the pairs of segments 0, 1, 3 and 4 stayed in
their segments and on one path in every sample (worst errors 0.015, 0.20, 0.39
and 0.58%). In segment 5 a level still left its segment in 4 samples, because
the budget's spread of T3/16 counts the comparator and the OTA ahead of stage 3
only, while ota1's own offset moves that bound by its full value at the
stage 1 input. Segment 2 gave no slope in 17 samples, 16 of them on the pair
through stage 2.

**Operating point by a ramped transient.** A fourth attempt was made on the
gain bench at ss_hot, sample 3. ngspice's transient operating point, which
runs only after gmin and source stepping have failed, now ramps every source
up from zero over 1 us and runs for 2 us (``optran 1 1 1 10n 2u 1u`` in each
transient bench). The deck of the last whole run then found its operating
point this way and ran to the end, with every segment error within 0.8% (at
most 0.64%, segment 5). A run whose operating point converges by gmin or
source stepping never reaches the fallback and is unchanged.

**Comparator offset against the window budget (open).** The comparator's
offset sigma is 6.7 mV at tt, against 2.5 mV in the window budget. In a block
testbench that bisects both comparators on the T2 taps, the input pair alone
gave 3.7 mV sigma (16 seeds) and the cross-coupled pairs alone 5.6 mV (15
seeds, one run stopped on its time step). A 5 mV source in series with one
gate moved the trip point by 2.25, 0.31 and 0.78 mV per mV for the input
device, the NMOS latch device and the PMOS latch device. The input factor is
the inverse of the gate attenuation (0.45 before the strobe, about 0.37 once
evaluation starts). Eight resizes were tried. A longer input pair adds gate
capacitance and raised the factor to 2.6 to 3.0 with 100 fF capacitors, wider
latch devices raised the latch's share, and longer ones slowed regeneration.
The unchanged comparator takes 1.90 ns from strobe to g at ss_cold against
the 2 ns of the plan, and every resize that lowered the predicted offset took
2.14 to 2.34 ns there, for a predicted 3.5 to 4.5 mV at best. Meeting 2.5 mV
needs an offset-cancelled preamplifier ahead of the latch, for which the
power row leaves room (0.97 mW at tt against 1.6 mW), or a larger share of the
5 ns between strobe and amplify phase than the plan gives the comparator.
Neither was built, and the comparator is unchanged.

**Ripple bench stopped at a mismatch sample (open).** The ripple bench at
ss_cold, sample 1, stops at 1.879 us (128.8 ns into the cycle) on a time step
of 1.25e-20 s, and reproduces exactly when run by hand. The run needed 8.6
Newton iterations a time point from its start, against about 4 in other runs.
With 20% hysteresis (0.4 and 0.6 of the supply) in the bridge that hands phi1
and phi2 to the exponent assembly, it ran past that point with 4.0 iterations
a point, and hysteresis on g1 to g3 alone did not help. The same phi1 and phi2
hysteresis in the function bench at ss_cold left every held output within
0.1 mV, but the valid flag rose one cycle earlier and the exponents read with
the held outputs changed, so three samples counted as wrong. The cause of that
change in the logic's timing was not found, so the bridges keep a single
threshold at half the supply.

**Stage 1 comparator trips shifted in the extraction (open).** The first
whole run with the extracted stage 1 found both stage 1 trip points moved the
same way with no mismatch (window bench): +94.6 and -57.3 mV at tt, +83.4 and
-64.7 mV at ss_cold, +87.1 and -61.0 mV at ss_hot and +109.5 and -46.1 mV at
ff_hot, against +75.9 and -75.9 mV with the schematic and a ladder T1 of
75.3 mV. The function bench, whose levels lie far from the thresholds, had no
wrong sample. With mismatch, though, levels near T1 took the other gain-4
path in 11 of the 12 gain runs, the ramp at ff_hot reached 101.6% of full
scale in one sample and fell two exponent steps short in another. A shift of
both trip points the same way acts like an input offset of the comparators
alone, since the stage's own held outputs carry only -0.9 mV at gain 32. The
window bench at tt was then run by hand on copies of the extracted netlist.
Equalizing each comparator's top-to-bottom-plate wiring (5.3 against 1.4 fF
in the upper comparator), equalizing the couplings of ped, pe2 and pe3 onto
the lower comparator's bottom plates (1.8, 3.6 and 1.8 fF against 7.7, 7.0 and
4.1 fF) and removing every wiring capacitance of the stage inputs left the
trip points at +94.6 and -57.3 mV. Removing every wiring capacitance inside
the comparators brought them to +79.6 and -79.6 mV. Removing those of the
latch nodes alone (dp, dn, outp, outn, tail) brought them to +75.9 and
-72.2 mV, and those of the gates alone to +87.1 and -64.7 mV. In each latch
cell outn couples 1.84 fF onto dp but outp only 0.46 fF onto dn, and dn has
2.43 fF to ground against 1.01 fF on dp, so the latch cells as drawn carry a
systematic offset of about 18 mV at tt referred to the input. The cells
have not been redrawn yet.

**Startup settling read across the input's two signs.** In the same run the
startup row gave 7.1 us at every corner, which means never settled, because
the stage 1 output common mode alternated by 3.9 mV (4.3 mV at ff_hot)
between the two signs of the alternating input, and the final drift was taken
over both. That is a settled state that repeats every two cycles, not a
drift. The measurement now takes a final value for odd and even cycles
apart. Read again from the same records, the startup time is 0.47 to 0.60 us
and the final drift below 0.06 mV.

**Run time with the extracted stage 1.** The first whole ``.ci/run`` with the
extracted stage 1 took 100 minutes (5988 s) on 8 cores, against 90 minutes
with the schematic: the extraction holds 275 transistors against 174 in the
schematic, one for each drawn finger, and the CPU time a cycle rose by 4 to
17% over the benches at tt. The run stays over the 75 minutes allowed.

**Merged fingers of the extracted stage 1 (refused).** To cut the run time,
each device's fingers in Magic's extraction were merged into one multi-finger
device with the summed width and junction areas, as the schematic writes
them (275 transistors became 174). On the function bench at tt the Newton
iterations stayed the same (38606 against 38685) and the analysis time fell by
7% (417 against 448 s), but the held outputs moved by up to 0.19 mV at gain 32
(0.06%) and the offsets of the gain-16 and gain-32 pairs by about 0.1 mV,
because the kit's model treats a multi-finger device's junctions and fingers
otherwise than separate instances. The saving did not justify simulating
another netlist than the extraction, so the whole-circuit runs keep Magic's
netlist as signoff extracts it.

**Shorter ripple record and warm-up (refused).** The ripple bench at ss_cold
(three mismatch samples) was read again with fewer samples of the same
records. Its held gain-32 outputs still drift by about 2 mV over the first
eight cycles after reset is released (for example -47.64, -46.69, -46.09 and
-45.80 mV in sample 3), so the fitted ripple grows as the record shortens:
16.4, 21.9, 27.8 and 34.4 uV peak from 14, 12, 10 and 8 samples in sample 3.
The sample of cycle 2 still took exponent 3 for a zero input. Neither the
ripple record nor the three warm-up cycles of the whole-circuit benches can be
cut, and the slow drift, a time constant of about two cycles at the output,
is a candidate for the node that carries charge from one sample to the next.

**Comb narrowed to each corner's strobes (refused).** A comb that started
0.2 ns before the first strobe of the corner simulated (123.4, 123.7 and
124.4 ns into the half period at 1.32, 1.2 and 1.08 V) and spanned 2.2 ns
(3.0 ns at 1.08 V) was compared with the comb over 123.4 to 127.2 ns on the
function bench at tt, ss_cold and ff_hot. Every latch decision and exponent
stayed the same, and the Newton iterations fell by 3.7% at tt, 0% at ss_cold
and 5.6% at ff_hot. The held outputs moved by up to 0.089 mV at tt, 0.055 mV
at ff_hot and 0.33 mV (0.066% of full scale) at ss_cold, where the benches'
step control is already the loosest against a tight reference. No reference
run at reltol 1e-4 and chgtol 1e-14 was made for the narrowed comb, so it was
not taken for a saving of at most a few percent.

**Ramp levels cut to the segment edges.** The ramp held 46 levels: 0.5 mV
either side of the five segment edges, 3 mV either side of the six thresholds
as the stage 1 input sees them, and the two ends at 0.98 FS, both signs, after
three warm-up cycles, 50 cycles a run and about a third of all simulated
cycles. Neither ramp row can fail unless a trip point lies beyond its window
edge, and the worst input is then next to a segment edge, where the edge
points sit. The threshold points showed where each comparator trips, which
the window bench measures by bisection at every corner, and could fail
neither row on their own. They were dropped, which leaves 22 levels and 26
cycles a run. The figures before the cut are those of the whole run of
bb274a4 (at most 99.7% of full scale and 1 step in its 11 runs other than
ff_hot sample 2 and 3); the figures after it are in the pending list and the
datasheet.

**Model bench stage benches at the slow and fast corners.** The model bench
holds each stage in its own feedback network and stretches two of its amplify
phases by 400 ns to separate settling from the static terms. It ran at tt
(0.098 pp between the model and the transistors at gain 32) but stopped at the
other corners. At ss_hot the phase that holds the stage 3 output falls about
0.5 ns after the bench's next cycle starts, so every held output was read one
sample late (a settling term of 996). Holding edges are now looked for from
mid-cycle to mid-cycle and every stage deck runs 10 ns past its last edge. At
ss_cold and ff_hot the extracted stage 1 in its own network then took the
+9.55 mV level, or a zero input after a stretched phase, as outside its
window. Three changes to the warm-up and the clock timing did not help (three
warm-up cycles with an unread cycle after each stretched phase, clock phases
timed as the benches' own sources, six warm-up cycles), and two of them
stopped on a time step of 1.25e-20 s at tt. The cause was the step control:
the stage decks had no breakpoint comb over the strobes, which every
whole-circuit bench has, so ngspice stepped across latch regenerations. With
the same comb (20 breakpoints from 1.4 to 5.2 ns after every falling phase,
stretched ones included) g1 stayed high through the ss_cold deck, and the
bench ran at every corner.

**Model against transistors at gain 32.** With the bench running at every
corner the model read 0.098 pp from the transistors at tt, 0.197 at ss_hot,
0.218 at ss_cold and 0.039 at ff_hot, against 0.1 pp. At ss_cold the stage 1
deck put the stage 1 slope 0.27% low, where the whole circuit, read at stage
2's bottom plates, put it 0.08% low. Both runs began two or three zero cycles
after the operating point, and the stage 1 output offset still moved by 0.15
mV from the third zero cycle to the sixth (0.37, 0.22, 0.14, 0.10 and 0.08 mV
at ss_cold), which is 0.2% of the stage 1 pair. Three attempts are recorded:

==============================================  ======  ======  =======  ======
change (signoff sim of the model bench)         tt      ss_hot  ss_cold  ff_hot
==============================================  ======  ======  =======  ======
comb over the strobes in the stage decks        0.098   0.197   0.218    0.039
clock phases and input steps as the harness     not run 0.195   0.221    not run
five zero cycles in each stage deck, six in     0.010   0.132   0.014    0.017
the whole circuit (ten cycles)
==============================================  ======  ======  =======  ======

After five zero cycles the stage 1 deck gave a slope 0.006% high at ss_cold,
and the whole circuit after six 0.008% high, so the figures at tt, ss_cold and
ff_hot now meet the row. At ss_hot the stage decks still read each stage's
slope low against the whole circuit (stage 1 -0.052% against 0.000%, stage 2
-0.116% against -0.058%, stage 3 -0.055% against -0.033%, the whole circuit
read at the bottom plates of the next stage). Held outputs without any
stretched phase gave the same stage 1 and stage 2 slopes within 0.003%, and
the clock and vcm wire loads of the top level and a stage 3 on stage 1's
clocks moved the stage 1 slope by at most 0.001%, so neither the stretch nor
the clock edges explain it. The stage decks drive stages 2 and 3 from a stiff
source with their decision held, which the whole circuit does not. The row
stood in the pending list with 0.132 pp at ss_hot, and later 0.113 pp, until
the larger Miller capacitors of the stability repair brought it to 0.091 pp
(Differential phase margin read too high).

**Flow bench under a parallel make.** Once the test target ran the unit
tests and both sign-off configurations side by side under ``make -j3``, the
whole run of 2dc16a5 failed: the flow bench's call of the stock flow inherited
the outer make's jobs through MAKEFLAGS, and the flow's own make stopped with
no rule for 2_1_floorplan.sdc, so every flow row had no value. The same bench
under ``signoff sim`` with MAKEFLAGS set to -j3 failed in the same way. The
flow script now clears MAKEFLAGS, MFLAGS and MAKELEVEL for the flow's make,
and under the same MAKEFLAGS it gave the figures of the serial run (setup and
hold slack 19.14 and 0.552 ns slow, 19.58 and 0.179 ns fast).

**Start-up record cut to 5 us.** The start-up bench ran 8 us (32 cycles) for
a settling time of 0.47 to 0.60 us after the supply ramp, because each node's
final value is the mean over the last 2 us. The records of the whole run of
2dc16a5 were cut at earlier ends and measured again. At 5 us every corner gave
the same settling time to 0.1 ns and a final-span drift of at most 0.29 mV,
against 2 mV. At 4.5 us the drift was 1.18 mV, and at 4 us it passed 2 mV and
the figure became the whole record. The bench now runs 5 us (20 cycles).

**Held output kept part of the previous sample.** The function bench's
levels each held about 312.5 mV, so no held output followed a much larger
one, and the gain bench puts 0 V before every level. With the gain-32 level
after +/-0.98 FS added to the function bench, four samples were wrong at tt
(worst 2.41%) and at ss_hot (worst 4.96%). Hand runs of the whole circuit with
+/-7 mV after +/-0.49 V and after 0 V put the share of the previous output at
0.15% in stage 1, 0.12% in stage 2 and 0.05% in stage 3 at tt, 1.5% of the
previous held output in all. Each OTA had its outputs shorted while its stage
sampled, but not its first-stage outputs o1p and o1n. The output step pulled
these apart through the Miller capacitors (336 mV after +0.49 V, 6 mV after
0 V, at tt) and nothing brought them back, so the driver currents through the
short still held the stage 1 output 90 mV apart. The cascodes held the fold
nodes 10 mV apart as the summing nodes were released, and the input pair's
gate-drain capacitance carried that into the next sample. A transmission gate
from o1p to o1n on the sampling phase of every OTA removed it. At 1/4 um it
left o1p and o1n 15 mV apart at the end of sampling at ss_cold, where they sit
near 0.49 V, and at 4/4 um 0.015 mV. The function bench (signoff sim) then
gave no wrong sample at the four corners (worst 0.15% at tt, 0.28% at ss_hot,
0.17% at ss_cold, 0.16% at ff_hot), and the gain bench at ss_hot gave a
memory figure of 0.50 to 0.51 mV in its three mismatch samples, where it had
read 13.7 and 14.3 mV. In hand runs at ss_cold and ff_hot, 0.3 to 0.6 mV of
shift remains with the same sign after either full-scale sample, inside the
1 mV of the memory row.

**Gain run stopped at the main phase edge at ss_cold.** With the OTAs'
first-stage reset, the gain bench at ss_cold, mismatch sample 2, stopped at
878.787 ns (128.8 ns into the cycle) on a time step of 1.25e-20 s with no
cause named, as the ripple bench had once at the same point of its cycle.
There the clock generator starts the main phase p2, which turns on the gain
switches of stages 1 and 3 and the top-plate, output and first-stage resets
of stage 2 together, 1 ns after a late g1 has settled. The last 13 points
before the stop took 10,000 Newton iterations. Run by hand to 880 ns, the same
deck ran through without the exponent assembly's bridges and d_cosim, and
with the first-stage resets left out of ota2 and ota3, so the stop depends on
the path that the steps take. A second comb of breakpoints every 0.2 ns from
128.2 to 130.4 ns, over the main phase rising at every corner, let the deck
run through, and the gain bench at ss_cold then ran in all three samples. On
the function bench it left every exponent unchanged and moved the held
outputs by at most 0.17 mV at ss_cold and 0.06 mV at ff_hot, for 1.5% more
Newton iterations at ss_cold. In the whole run that followed, the model bench
under the planted stage 3 capacitor fault stopped in its stage 3 deck at
ss_hot on the same step, 4.05 ns into the run, with the trouble named at the
enable gate of phase 1 in the clock generator. The stage decks had breakpoints
only after each falling phase, and the step had grown to 0.27 ns as that gate
switched. The stage decks now take the same breakpoints from 1.2 to 3.4 ns
after each phase starts to rise.

**Differential phase margin read too high.** The stability bench read each
differential loop gain as the voltage ratio across a series source between
the summing node and the OTA gates, and simulated ota1 from its schematic
with 60 fF of estimated wiring on each output. The ratio is the loop gain only
when the gate side is high impedance against the capacitor network, and the
input pairs' gate capacitance is a sizeable share of each network. The bench
now opens each stage (stage 1 as extracted) between its summing nodes and its
OTA gates, injects a series voltage and then a shunt current at the same
break, and combines them (T = (Tv Ti - 1)/(Tv + Ti + 2)), with the next
stage's capacitors and comparators and the top level's 30 fF of wire as load.
It read 50.99 deg for ota1 at unity gain at ff_hot (the voltage ratio alone
59.30) and 58.39 at tt, and 57.45 for ota2 at unity gain at ff_hot, where the
old bench gave 66.33 as its worst. All six cases in one deck found no
operating point at ss_hot, so each runs alone. The first cut of the command
also set vdd to 1.2 V after the corner's header had set it, so its first
figures were at 1.2 V at every corner; the deck now leaves vdd to the header
and the command refuses a deck that sets it. Sweeps of the stage decks
placed the zero of each Miller branch near the unity-gain crossover and raised
the capacitor: ota1 975 fF with 4.7 kOhm (was 800 fF and 3.1 kOhm), ota2
370 fF with 10.4 kOhm (was 350 fF and 7.3 kOhm). In those sweeps (stage
decks at 1.2 V), 5.2 kOhm with 860 to 1010 fF moved ota1's crossover at
ss_cold from 56 to 90 MHz and its margin there fell from 67.4 to 61 to 64 deg,
while a capacitor large enough to give the margin alone cost more gain-4
bandwidth. With stage 1
redrawn by its script and extracted, ota3 at unity gain was then the worst,
63.73 deg at ff_hot, and at the crossed corner ss_cold_bcs it read 59.23 deg,
so ota3 took 435 fF with 6.3 kOhm (was 400 fF and 5.2 kOhm). The worst margin
is now 66.08 deg (ota2 at unity gain, ff_hot), with ota1 at unity gain 66.60
at ff_hot and ota3 70.00 (signoff sim of the stability bench at every corner),
and 65.50 deg at the crossed corners (ota3, ss_cold_bcs). The gain-4 crossover
of stage 1 at ss_hot went from 11.3 to 9.7 MHz, and the function bench at
ss_hot gave no wrong sample, worst 0.30% (0.29% before). The model bench then
read 0.091 pp at ss_hot against the transistors (0.113 before), and 0.005,
0.062 and 0.014 pp at tt, ss_cold and ff_hot, inside the 0.1 pp of row
``model_agreement``. At ff_hot, in three mismatch samples each, the ramp's
peak fell to at most 98.24% of full scale (100.03% in sample 3 before) and
each gain-16 pair gave its slope (0.07% at most, where samples 1 and 3 gave
none before); the held gain-32 output moved by at most 0.67 mV (row
``memory``, 0.63 before). The whole run of ec8befa that followed found the
lower trip of stage 1 moved from -59.1 to -96.4 mV at tt (window bench, no
mismatch) with the stage 1 that the layout script drew anew around the larger
capacitors, which changes the path that each level near T1 takes; it was not
traced further. In that run the ramp peaked at 98.26% (ss_cold sample 1) and
segment 2's pair for stage 2's path gave no slope in 11 of 12 runs. The common-mode
step that closes the bench then stopped on its first step in case 1h at
ss_cold: with every strobe low the comparators' NAND latches hold, and the
operating point had left those of the loading comparators midway (0.589 V on
both sides). Each case now sets them with an .ic line for the transient.

**Stage 1 decision close to its amplify phase (open).** The crossed corners
were run with the window and start-up benches added to the function,
stability and noise benches (``make crossed`` at 97e1739, extracted stage 1,
no mismatch). Every row held there. The window bench now also times each
decision against the rise of its stage's amplify phase. At ss_cold_bcs stage
1's decision g1 settled 4.24 ns after its strobe and only 0.64 ns before pa,
and a copy of the bench at ss_cold, run by hand with the phases saved, gave
0.32 ns, as did the whole run of d5cd72c (0.79 ns at ss_hot). The plan asks
for 1 ns with an input within 10 uV of the trip point, which would take
longer still to resolve. g1 came 3.0 to 4.5 ns after s1 at
ss_cold even with 100 mV of overdrive, so the delay is in the path after the
StrongARM, not in its regeneration: minimum inverters, NAND gates and window
gates drive the channel wiring of the drawn stage 1 (design review D2).
Stages 2 and 3, from their schematics, led by 2.8 ns or more. Fix: not made.
The output latch and decision gates must be sized for their wiring, which
moves the drawn latch cells whose couplings already shift the trip points
(stage1_comparator_trips), so it goes with the comparator cell redrawn; the
case stands in signoff/pending as decision_timing. While this was measured,
the bench's decision timing was found to count changes in its warm-up
cycles, where a decision leaves the operating point's state; at ss_cold one
such change of g2, 7.67 ns after a strobe, would have been reported as the
slowest decision. Changes before the first trial are no longer timed. That
also moves row ``window_register``: its least figure was 114.94 ns at ss_hot,
set by such a warm-up change, and is 118.27 ns at ss_cold in the whole run
of d5cd72c, whose records read with the warm-up included give 114.94 ns again.

**Run time of the whole sign-off.** The whole ``.ci/run`` of commit 478e7a3 on
a clean clone with an empty HOME took 6900 s (115 minutes) on 8 cores and
ended green (SIGNOFF OPEN for cavrange, SIGNOFF PASS for stage 1): 6282 s for
the specification's benches, 544 s for the planted faults, the rest for the
unit tests and the stage 1 configuration. signoff starts the runs in the order
of the rows, so the window bench, whose rows are the project's own and come
last, ran at the end with half the cores idle. Two cuts followed, neither
verified by a second whole run. The window bisection was cut from five rounds
to four (35 to 29 cycles a run); on all four corners the trip points moved by
at most 2.3 mV, the smallest margin went from 15.5 to 13.7 mV (ff_hot) and the
register margin stayed at 114.9 ns (ss_hot). The unit tests and the stage 1
configuration now run beside the cavrange run. A list schedule of the
recorded run times gave no gain from running more simulations than cores. The whole run of f1b8f4c, with the start-up record cut to 5 us, the
model bench's pair after six zero cycles and the flow mended, took 6101 s
(102 minutes) on a clean clone: 5031 s for the specification's benches and
1061 s for the planted faults, which now run the model bench at four corners
under the stage 3 capacitor fault. The whole run of ec8befa took 3466 s (58 minutes):
2859 s for the specification's benches and 560 s for the faults. Its runs took
about the same Newton iterations for each cycle as those of f1b8f4c (2228
against 2189 on the gain bench) at half the CPU time for each (12.4 against
24.8 s), so the host, not the work, made the difference.
