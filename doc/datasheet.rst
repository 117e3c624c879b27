.. ============================================================================
.. datasheet.rst
.. cavrange range extender datasheet
.. ============================================================================

cavrange datasheet
==================

1. Design
---------

cavrange is a three-stage switched-capacitor pipelined variable-gain amplifier
at 4 MS/s in IHP SG13G2. Each stage is a flip-around network around a fully
differential two-stage Miller OTA. On its sampling phase both capacitors track
the stage input with bottom-plate sampling, the top plates held at vsum (about
0.3 V). On its amplify phase the feedback capacitor flips to the OTA output and
the sampling capacitor goes to vcm for the high gain or to the output for the
gain of 1. Two window comparators watch each stage's own input. Each gate of
their StrongARM pair carries one capacitor on the input and one on a ladder
tap, and the two are shorted once the gates float at the sampling instant, so
the pair sees a share of T - vin. Their held decision sets the capacitor
configuration before the amplify phase. The exponent
e = 2 g1 + 2 g2 + g3 leaves with the held output of the same sample.

The stages are given in the following table.

=====  ======  ======  ======  =====  ================  ===========
stage  C_S     C_F     unit    gains  window            threshold
=====  ======  ======  ======  =====  ================  ===========
1      750 fF  250 fF  125 fF  1, 4   15.6 to 125 mV    78.1 mV
2      375 fF  125 fF  125 fF  1, 4   62.5 to 125 mV    101.6 mV
3      250 fF  250 fF  250 fF  1, 2   125 to 250 mV     195.3 mV
=====  ======  ======  ======  =====  ================  ===========

The thresholds are ratios of the mantissa reference, taken from a ladder of 128
equal rppd units between vrefp and vrefn (20, 26 and 50 units about the centre).
They are set by the window budget of ``python3 -m cavrange.budget``. The ladder
draws 95 uA from the reference, and the 100 Ohm source resistance of each
reference pin in the benches lowers the ladder span, and with it every
threshold, by 3.6%.

2. Timing
---------

The clock generator derives, for each phase k, the early phase pke (its falling
edge is the sampling instant of every stage on that phase), the main phase pk
(falling about 2 ns later), their complements, and the strobe sk, which rises
about 1 ns after pke falls. The figures below were read from the clock
generator's own testbench with its estimated loads (schematic).

======================================  ======  =======  ======  ======
delay                                   tt      ss_cold  ff_hot  ss_hot
======================================  ======  =======  ======  ======
phi falling to pke falling              0.63    1.01     0.44    0.98
pke falling to pk falling               2.07    2.92     1.67    3.34
pke falling to sk rising                0.96    1.32     0.77    1.56
pke falling to the other phase rising   5.87    6.25     5.72    6.49
======================================  ======  =======  ======  ======

All delays are in ns. The exponent assembly registers g1 and g3 on the falling
edge of phi2 and g2 on the falling edge of phi1, about half a period after
their strobes, and updates exp and valid on the falling edge of phi2 that
samples the held output of the same sample, 1.5 cycles after it was taken.

3. Blocks
---------

The blocks and their figures are listed below. Each figure comes from the
block's own testbench (schematic, tt unless stated), outside the project's
benches.

==========  ================================================  ==================================
block       contents                                          figures
==========  ================================================  ==================================
ota1..3     folded-cascode first stage, PMOS input, Miller    A0 worst 74.4 dB (ota2, ss_hot,
            second stage with rppd zero, SC CMFB; ota1 has    output at +/-0.25 V); ota1 0.344
            a 50 uA tail and an 800 fF Miller capacitor       mW, offset sigma 0.69 mV (20 seeds)
capnet1..3  flip-around C_S and C_F, transmission gates       sized for about 3 ns at ss_cold
comparator  two capacitor pairs on each gate, shorted after     stage 2 trips within 0.55 mV of
            the gates float; PMOS StrongARM with its drains   the ladder's T2 at four corners;
            shorted between strobes, NAND latch               g within 0.94 ns (tt), 1.92 ns
                                                              (ss_cold, 0.5 mV); offset sigma
                                                              6.7 mV (16 seeds, both instances)
decision    window AND, gated drivers of the gain switches
thresholds  128 rppd units of about 41 Ohm, vcm tap 5.4 pF    taps 78.1, 101.6, 195.3 mV
bias        NMOS mirrors from ibias, vsum from 30 kOhm rppd   vsum 0.32 V
clockgen    early and main phases, strobes, main complements  see section 2
==========  ================================================  ==================================

4. Results
----------

The figures of every row, worst over the four corners and three fixed-seed
mismatch samples a corner, are in the README's table and in
``doc/results.md``, from the ``signoff run`` of a whole ``.ci/run`` on a clean
clone of commit a106f45, with every figure from the schematic. The function
rows hold at every corner with no strobe left unresolved. Every ramp and sine
sample lay within 98.8% of full scale with an exponent at most one below the
ideal, in all 12 runs of each. Where a gain run gave a figure, the segment gain
errors lay within 0.59%, except the gain-4 pair that stage 2 amplifies
(86.5 mV), which was 1.07% off at tt and ff_hot in sample 3. At ff_hot, samples
1 and 3, one level of the gain-4 or gain-16 pair left its segment, because the
comparator offset (sigma 6.7 mV) and the OTA offsets ahead of stages 2 and 3
use up the window margins. The gain bench at ss_hot, sample 3, found no
operating point, and the ripple bench at ss_cold, sample 1, stopped at 1.88 us
on a time step of 1e-20 s, so the gain and ripple rows stay open in
``signoff/pending``. Where the ripple bench ran, the ripple was at most
8.6 uV peak referred to the input. ``make montecarlo`` (30 seeds at ff_hot,
outside CI, ``doc/montecarlo.rst``) gave at most 6.6 uV of ripple and gain 1
and 2 errors within 0.2%, but in 13 of the 30 samples a level of the gain-4
pairs left its segment, and likewise in 1, 8 and 7 samples at gains 8, 16 and
32, so the window margins at ff_hot do not hold with mismatch.

.. image:: ramp_tt.png

The plot above shows the ramp at tt, mismatch sample 1 (schematic, whole run).
Every exponent lies at its ideal value or one below it, and the output over
2^e follows the input.

4.1 Crossed corners
~~~~~~~~~~~~~~~~~~~

The shortest bench of each block was run once, outside CI, at four corners
that cross the specification's ranges (``make crossed``, configuration
``signoff/crossed/cavrange_crossed.toml``). Fast and hot at 1.08 V
(ff_hot_low) and fast and cold at 1.08 V (ff_cold_low) take the fast passives,
while ss_cold_bcs and ff_hot_wcs set the passives against the transistors. The
following table gives the figures of that run (schematic, nominal devices,
``signoff sim`` of the function, stability and noise benches on the present
circuits and step control, made before the whole run of this revision). An
earlier run at commit ea6b44b, before the comparator's drain equalizer and with
the 0.1 ns comb, gave the same figures to the digits of the table, except
0.49% for the worst output error at ss_cold_bcs.

=====================  ===========  ===========  ===========  ===========  ======
figure                 ff_hot_low   ff_cold_low  ss_cold_bcs  ff_hot_wcs   limit
=====================  ===========  ===========  ===========  ===========  ======
function, wrong        0 of 13      0 of 13      0 of 13      0 of 13      0
worst output error     0.97%        0.69%        0.50%        0.64%        2%
unresolved strobes     0            0            0            0            0
stability_dm (deg)     67.3         72.7         69.7         74.9         60
stability_cm (deg)     66.4         65.1         57.0         71.9         45
noise (uVrms)          166.5        153.7        166.6        150.5        180
=====================  ===========  ===========  ===========  ===========  ======

No block stopped working and no row was missed at these corners, so none was
added as a row.

5. Simulation cost
------------------

Each whole-circuit bench was timed in the whole run at tt (first mismatch sample
where the row has samples), from ngspice's own counters, with eight runs
sharing the eight cores. The following table gives the points, Newton
iterations and CPU seconds for each clock cycle.

========  ======  ======  ==========  =====
bench     cycles  points  iterations  CPU s
========  ======  ======  ==========  =====
function  17      582     2184        24.5
gain      19      580     2178        24.4
ramp      50      568     2125        19.0
sine      20      596     2272        19.1
ripple    18      557     2073        21.4
startup   32      547     2045        20.4
window    35      584     2183        23.0
========  ======  ======  ==========  =====

The power bench (12 cycles) prints no counters. Every transient bench uses
gear, reltol 1e-3, abstol 0.1 nA, vntol 10 uV, chgtol 1e-13, rshunt 1e12 and a
comb of breakpoints every 0.2 ns over each strobe window (doc/failures.rst).
The simulations of that run took 4975 s (83 minutes) and the whole
``.ci/run`` 90 minutes (5413 s) on 8 cores, over the 75 minutes allowed. The CPU
time a Newton iteration was about 11 ms in that run against about 9.5 ms in runs
of four at a time, so eight runs on eight cores do not scale fully.

6. Stage 1 layout
-----------------

Stage 1 (ota1, capnet1, both comparators and the decision block) is drawn by
``layout/stage1.py`` in gdstk, from the kit's device shapes, and checked by
``signoff run signoff/stage1.toml``: KLayout DRC, netgen LVS against the stage 1
netlists and Magic capacitance extraction. The 16 capacitor units of both sides
form one common-centroid array inside a ring of dummies, each side in two
opposite quadrants, and the summing lines run on TopMetal1 between grounded
shields. The summing switches and summing tracks are drawn mirror-symmetric,
so that every clock net (pe, ps, psb, pa, pab) couples onto sump and sumn
within 0.01 fF of each other. The decision block keeps clear of the summing
drops, so hi, hib and g couple onto sump and sumn within 0.022 fF of each
other. The input tracks keep an empty track on each side, so pe couples less
than 0.2 fF onto either input, and the OTA input pair is drawn in mirror
order. Each
comparator's latch is a local cell on both sides of its well gap, whose
internal nodes (outp, outn, dp, dn) run on short bars of equal length and never
enter the routing channel. The extracted coupling from one side's bottom plates
to the other side's summing node is 0.121 fF against a limit of 0.3 fF (row
``cross_coupling``). Every device that has ng in its schematic is drawn with
exactly that many fingers, because the narrow-width effect sets the ratio of a
mirror whose fingers are wider than its reference's. The core measures
89782 um2 and extracts to 275 transistors (174 in the schematic, because
fingers are extracted as separate devices). A planted slip in the script, one
C_F unit drawn on the sampling side, is caught by LVS.

.. image:: stage1_layout.png

The picture above is drawn by ``make picture`` from the layout. The following
table gives the extracted wiring of the main nets, every
capacitance on the net summed, in fF.

========================  =========
net                       extracted
========================  =========
sump, sumn                60.1, 61.0
outp, outn                128.3, 131.8
hi, hib                   49.0, 69.8
lo, lob                   41.5, 66.5
comparator gates          23.7 to 41.3
latch outp, outn          12.1 to 12.6
latch dp, dn              8.2 to 8.3
========================  =========

The whole-circuit benches simulate the extracted stage 1, with the top-level
wire load on o1p and o1n lowered from 90 to 30 fF because the extraction
holds stage 1's own wiring. The extraction first gave 5 wrong function
samples at ss_cold, because ota1's fold sinks were drawn with wider fingers
than the schematic's, and then one at ff_hot, because the input tracks and
the decision block coupled unevenly onto the two sides (Design failures).
With both mended, the function bench run alone with the extracted stage 1
had no wrong sample at tt, ss_hot, ss_cold and ff_hot.
