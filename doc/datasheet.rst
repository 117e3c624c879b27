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
mismatch samples a corner, are in the README's table and in Results of the
last signoff run, from the ``signoff run`` of a whole ``.ci/run`` on a clean
clone of commit bb274a4. It is the first whole run with the extracted stage 1
in every whole-circuit bench; the noise and stability benches use the
schematics of the OTAs and capacitor networks. The function rows hold at every
corner with no strobe left unresolved. Every sine sample lay at or below 98.0%
of full scale with an exponent at most one below the ideal, and the ripple was at
most 16.4 uV peak referred to the input. Segment gains 1 and 2 lay within
0.29% in all 12 runs, and gains 8, 16 and 32 within 0.75% where a slope was
taken. The drawn stage 1, though, moves both of its comparators' trip points
the same way (+94.6 and -57.3 mV at tt, +109.5 and -46.1 mV at ff_hot, against
T1 = 75.3 mV, window bench with no mismatch). With mismatch a level of a gain-4
pair then took the other gain-4 path in 11 of 12 runs, the gain-8 and gain-16
pairs at ff_hot sample 3 did the same, and the ramp at ff_hot reached 101.6% of
full scale in sample 2 and fell two exponent steps short in sample 3. The
gain-32 pair lost its segment at tt and ff_hot, sample 1, where an input
offset of about 2 mV moves T3/16. These rows stay open in the pending list.
Hand runs on copies of the extraction trace the trip-point shift to the drawn
latch cells, whose output-to-opposite-drain couplings differ (1.84 against
0.46 fF), and the cells are not redrawn yet (Design failures).
``make montecarlo`` (30 seeds at ff_hot, outside CI, schematic, Mismatch
statistics) gave at most 6.6 uV of ripple, gains 1, 2, 8 and 16 within 0.58%
in every sample, no gain-32 slope in 4 samples and no gain-4 slope in 17.

.. image:: ramp_tt.png

The plot above shows the ramp at tt, mismatch sample 1 (extracted stage 1,
whole run of bb274a4).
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

Each whole-circuit bench was timed in the whole run of bb274a4 at tt (first
mismatch sample where the row has samples), from ngspice's own counters, with
eight runs sharing the eight cores. The following table gives the points,
Newton iterations and CPU seconds for each clock cycle.

========  ======  ======  ==========  =====
bench     cycles  points  iterations  CPU s
========  ======  ======  ==========  =====
function  17      598     2260        26.5
gain      19      584     2200        25.5
ramp      50      575     2150        20.4
sine      20      607     2320        22.4
ripple    18      563     2105        22.4
startup   32      562     2120        22.8
window    35      603     2273        23.9
========  ======  ======  ==========  =====

The power bench (12 cycles) prints no counters. Every transient bench uses
gear, reltol 1e-3, abstol 0.1 nA, vntol 10 uV, chgtol 1e-13, rshunt 1e12 and a
comb of breakpoints every 0.2 ns over each strobe window (Design failures).
The simulations of that run took 5525 s (92 minutes), the planted circuit
fault 441 s, and the whole ``.ci/run`` 100 minutes (5988 s) on 8 cores, over
the 75 minutes allowed. The run before, with the stage 1 schematic, took
90 minutes. The extracted stage 1 has 275 transistors against 174 in its
schematic, because every finger is extracted as a device of its own.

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
