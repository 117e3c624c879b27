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
time point, 300 to 400 points a cycle. The arch estimate was 2 to 4.5 s. The
benches now run with the trapezoidal method, reltol 1e-3, vntol 100 uV (10 uV
in the gain and ripple benches) and a 10 ns step limit, which gives about 8.5 s
a cycle at tt, and the ripple and window records were shortened (30 and 48
cycles). The gain bench could not keep reltol 1e-4: a two-cycle trial took 53 s
of CPU a cycle, so a 73-cycle record at 12 corner and seed points would need
about 13 CPU hours.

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

**Stage 2 declines inside its window (open).** In the gain bench at tt the
gain-16 pair (19.5 mV, 78 mV at the stage 2 input) took exponent 3 in all three
mismatch samples, and the ramp at tt, sample 2, took exponent 1 at -62.4 mV, a
shortfall of 2. Both mean that a stage 2 comparator judged an input well inside
its window to be outside. The function bench, with no ripple and no mismatch,
took the right exponent for 19.5 mV at all four corners. The comparator's own
testbench shows a threshold shrink of 4 to 5 mV at tt and 7.4 mV at ss_cold
from the tap dip at the strobe, which does not explain a 20 mV shift. The cause
is not found yet, so the gain_e4 and range rows stay open.

**Window bench bisection (open).** At every corner the window bench returned all
six trip points at the ends of their brackets, with the same margin of -4.7 mV
to the last digit. Its record shows the decisions falling on both sides of the
trial levels, and the same control loop gives the right trip points when the
decisions come from ideal sources, so the fault lies in how the loop reads the
paused transient. It is not found yet, and the row stays open.

**Common-mode phase margin moved with rshunt (open).** The stability bench gave
46.5 deg at tt for ota3 in its high-gain setting before rshunt = 1e12 was added
to it, and 59.0 to 65.4 deg over the corners after. The shunt cannot act at the
crossover near 10 MHz, so the operating point that the testbench servo sets on
node cmc differs between the two runs. The bench's figure needs a check against
a transient step of the common-mode loop.
