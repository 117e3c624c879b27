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
1 mV. See the second comparator entry below for the cause and the fix.

**Whole-circuit simulation cost.** A first tt run took about 30 s of CPU for
each 250 ns cycle: 715 PSP transistors at 6 to 7 Newton iterations for each
time point, 300 to 400 points a cycle. The arch estimate was 2 to 4.5 s. The
benches now run with the trapezoidal method, reltol 1e-3, vntol 100 uV (10 uV
in the gain and ripple benches) and a 10 ns step limit, which gives about 8.5 s
a cycle at tt, and the ripple and window records were shortened (30 and 48
cycles). The gain bench could not keep reltol 1e-4: a two-cycle trial took 53 s
of CPU a cycle, so a 73-cycle record at 12 corner and seed points would need
about 13 CPU hours.
