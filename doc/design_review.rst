.. ============================================================================
.. design_review.rst
.. Findings of the plan review and their coverage
.. ============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design by readers who had only the specification
and the plan. The table below keeps each finding with its failing case, its
severity, the fix taken and the run or test that covers it. Where the covering
run does not exist yet, or still fails, the finding is open and its row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain two-stage Miller OTA reaches 55 to 61 dB with the kit's NMOS
       Early voltage, so the finite-gain error alone is 1.09% at gain 32.
     - high
     - Cascoded first stage, Miller second stage, summing node at vsum
       (about 0.3 V), A0 target 74 dB.
     - Open-loop AC of ota1 to ota3 (block decks of the OTA design), the gain
       rows. Open: the corner sweep of A0 at the swing edges is not a bench yet.
   * - R2
     - A signal pair at the input common mode against a reference pair at vcm
       moves the stage 1 trip point from 93.75 to 154.5 mV at ss_cold.
     - high
     - Each comparator has its own capacitor pair that is switched from the
       input onto the ladder taps, so one StrongARM pair sees vin - T at the
       common mode of its reset level.
     - Comparator block deck (trip point against input common mode). Open: the
       function and ramp benches at vcm - 50 mV are not run yet.
   * - R3
     - A current-fed ladder and unbudgeted OTA offsets let T2 fall to 67 mV
       at ff_hot and T1 reach 125.3 mV at ss_hot.
     - high
     - Ladder of 128 equal rppd units between vrefp and vrefn, windows and
       thresholds from the Python budget (78.1, 101.6, 195.3 mV).
     - The window bench (row ``window_margin``), at every corner. Its loop
       once compared with ``>``, which ngspice reads as a redirection, and
       returned every trip point at the end of its bracket. With ``gt`` the
       bisection was checked against a staircase at tt (see W2).
   * - R4
     - A coarse ramp and a coherent sine could not see a stage 1 overflow.
     - high
     - Staircase with points 0.5 mV either side of every segment edge (the
       points 3 mV either side of each threshold were later dropped under D7,
       because the window bench measures the trip points), and a sine chosen
       to straddle 125, 31.25 and 15.625 mV.
     - Rows ``ramp_peak``, ``ramp_exponent``, ``sine_peak``,
       ``sine_exponent``, and the planted fault that wires the stage 1
       comparators to the T3 taps (caught by ``function_tt``).
   * - R5
     - A decision resolving at its register edge gave gain 16 with exp 2.
     - medium
     - Every decision is registered half a period after its strobe, exp and
       valid change on the falling edge of phi2.
     - The window bench prints decision arrival against the register edge.
       Inputs within 10 uV of a trip point are not reached by its bisection
       (50 uV final bracket), so this part stays open.
   * - R6
     - Function levels at 0.75 FS/2^e sat on the nominal thresholds.
     - medium
     - Levels at 0.625 FS/2^e, both signs.
     - Row ``function_tt``. Note that 78.1 mV equals T1, where either
       decision of stage 1 gives exponent 2 and the same output.
   * - R7
     - The gain bench ran without supply disturbance.
     - medium
     - 10 mV at 500 kHz on vdda during the gain bench, each pair one ripple
       period (8 cycles) apart (first 312.5 kHz and 64 cycles, changed under
       W8).
     - Rows ``gain_e0`` to ``gain_e5``.
   * - R8
     - 100 uV against 10 mV is exactly 40 dB, with no margin.
     - medium
     - Rejection targets of 46 dB (row) and 51 dB (stretch) in the budget.
     - Row ``ripple``. The per-OTA supply-to-output run is not built yet.
   * - R9
     - The CPU estimate was a floor.
     - medium
     - Points per cycle of the first whole-circuit run are recorded, tight
       tolerances only in the gain bench.
     - Open. The runs cost 28 to 30 s of CPU a cycle with eight runs in
       parallel (datasheet, section 7), and the whole ``.ci/run`` of 478e7a3
       took 115 minutes on 8 cores (see D7).
   * - R10
     - A 24-cycle start-up bench read 4.27 us for a loop that settled at
       6.44 us.
     - medium
     - 60 cycles, final value from the last 2 us, drift of 2 mV at most.
     - Row ``startup``.
   * - Note
     - A 2/4 um transmission gate is 32 kOhm at ss_cold mid-rail.
     - medium
     - Switches sized for a time constant of about 3 ns at ss_cold.
     - The function row at ss_cold.
   * - C1
     - The comparator capacitors reach the ladder taps at the sampling
       instant, so a strobe within 0.3 ns of it may decide on half of
       vin - T, which doubles the effective offset.
     - high
     - The strobe rises about 1 ns after the early phase falls, and the
       0.3 ns limit applies to the skew between the comparator's and the
       stage's sampling instants, which share one early-phase net.
     - Still open. The window bench at every corner (row ``window_margin``),
       whose bisection is not yet trustworthy. The
       comparator's own top-plate switch opens on the stage's early-phase net,
       and the strobe rises 0.96 ns (tt) to 1.56 ns (ss_hot) after it. The
       ladder taps are still 1 to 4 mV short of their value at the strobe, a
       shrink of the window that the bench measures.

2. Findings on the whole circuit
--------------------------------

The first whole circuit was reviewed as drawn, from its netlists, decks and
records and from short runs. The table below keeps each finding in the same
form as above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Function at ff_hot: with chgtol 1e-12 ngspice stepped 54 ps across a
       10 ps regeneration of the stage 2 lower comparator, ahead of the
       breakpoint comb, and took exponent 1 for -78.1 mV.
     - high
     - Breakpoints every 0.2 ns from 123.4 to 127.2 ns into each half period,
       which covers every strobe from ff_hot (123.6 ns) to ss_hot (124.8 ns)
       and every regeneration after it, chgtol 1e-13 in every transient
       bench, and a row on strobes still unresolved 2 ns after they fire. A
       staircase around a stage 2 trip point, and the window bench at tt,
       showed that chgtol 1e-12 moves trip points by one to several mV, where
       1e-13 and 1e-14 agree.
     - Row ``function_unresolved`` at every corner, the option trials, the
       staircase and the window comparison (Design failures). Against a
       reference at reltol 1e-4 and chgtol 1e-14 the exponents agree at
       ff_hot and ss_cold. Open: the held outputs differ from the reference
       by 0.055% at ss_cold, more than the 0.02% asked.
   * - W2
     - Stage 2 lower comparator, -78.1 mV against T2 = 97.5 mV at ff_hot: 16.8
       mV on the top plates at the strobe, about 6 mV at the latch gates
       after the partner pulled the shared taps down by 8.7 mV.
     - high
     - Each comparator gate carries an input and a tap capacitor that are
       shorted after the gates float, so from the sampling instant to the
       decision no comparator touches a net that its partner touches. In a
       stage deck the stage 2 trip points lie within 0.43 mV of the ladder's
       T2 at tt, ff_hot, ss_cold and ss_hot. The window bench's loop compared
       with ``>``, which redirects output in ngspice, and now uses ``gt``.
     - Row ``window_margin`` at every corner. A block testbench that
       alternates between both comparators found the input-pair drains
       holding the last decision (+/-23.7 mV of trip shift), now shorted
       while the strobe is low. Open: the comparator's offset sigma is
       6.7 mV (16 seeds, tt) against the 2.5 mV of the window budget, and
       eight resizes in a block testbench lowered it only at the cost of
       the 2 ns decision time at ss_cold.
   * - W3
     - The stability and noise benches left the summing nodes floating, so
       ota1's input sat at 0.40 to 0.78 V in place of 0.30 V.
     - high
     - Each summing node reaches vsum through 1 GH (with 10 MOhm in the
       stability bench), the benches print each summing-node level, and a
       transient charge step checks each common-mode loop.
     - Rows ``stability_dm``, ``stability_cm`` and ``noise`` at every corner.
   * - W4
     - The startup bench ramped only vdda, with the bias current, references
       and vddd present from t = 0.
     - medium
     - vdda, vddd, the bias current, both references and the input common
       mode rise together in 1 us, and the settling time is taken from the
       stage outputs' common mode, vsum, vcm and the three common-mode
       control nodes.
     - Row ``startup`` at every corner.
   * - W5
     - One 250 fF C_F unit per side cannot share a centroid with its C_S and
       the other side, and a bottom-plate to summing-node coupling moves the
       stage 1 gain by -0.1% per fF.
     - high
     - 125 fF units, 6 + 2 per side, in one 4 x 4 common-centroid array,
       shielded summing nodes.
     - Row ``cross_coupling`` of signoff/stage1.toml: 0.121 fF extracted,
       and a planted layout fault (a C_F unit drawn on the sampling side)
       that LVS catches. Every whole-circuit row runs on the extracted
       stage 1. Open: its comparators' trip points are shifted the same way
       (+94.6 and -57.3 mV at tt against 75.3 mV), traced in hand runs to
       uneven couplings inside the drawn latch cells, and the gain and ramp
       rows miss with mismatch.
   * - W6
     - Three seeds cannot show 3 sigma for ripple (93.4 uV of 100) or gain.
     - medium
     - ``make montecarlo``, 30 seeds of the ripple and gain benches at the
       worst corner, recorded in Mismatch statistics.
     - ``make montecarlo`` at ff_hot, 30 seeds: ripple mean 2.1 uV, worst
       6.6 uV peak, no failure. With each gain pair placed inside its
       segment by the window budget's spreads and both levels held to one
       path, gains 1, 2, 8 and 16 were within 0.58% in every sample. Open:
       gain 32 gave no slope in 4 samples and gain 4 in 17 (comparator and
       OTA offsets against the thresholds).
   * - W7
     - The kT/C term left out the OTA input-pair gate capacitance, about 1.10
       in noise power at ota1.
     - medium
     - The noise bench measures each input pair's gate capacitance and adds
       it (2kT(C + C_gate)/C^2). It measured 146 fF at ota1 (1.16 in power),
       so ota1 got a wider input pair and a Miller capacitor of 800 fF, now
       975 fF (E6).
     - Row ``noise`` at every corner.
   * - W8
     - A whole run took 62 minutes on 8 cores and 7.9 CPU hours before W1
       made the steps finer.
     - medium
     - Gain ripple at 500 kHz with each pair 8 cycles apart (18 cycles in
       place of 74), a ramp of 49 cycles in place of 87, a sine of 16
       samples, a ripple record of 17 cycles, a startup record of 32 cycles,
       five bisection rounds in the window bench, and a comb of 0.2 ns over
       the strobes alone (15% fewer Newton iterations than the 0.1 ns comb).
     - The CPU table of the datasheet and the time of the whole run. Open:
       the whole .ci/run of 478e7a3 on a clean clone took 115 minutes
       against 75 (see D7).

3. Findings on the drawn stage 1 and the revised plan
----------------------------------------------------

The whole circuit with the extracted stage 1 was reviewed from its netlists,
layout script, extraction and runs (D1 to D7), and the plan as revised after
them was checked by arithmetic (E1 to E5). The table below keeps each finding
in the same form as above. Findings that wait for the comparator with a gain
stage and the stage 1 cells are open, and their rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Window bench, extracted stage 1, no mismatch: trips +94.6 and
       -57.3 mV at tt and +109.5 and -46.1 mV at ff_hot against T1 =
       75.3 mV, because outn couples 1.84 fF onto dp against 0.46 fF from
       outp onto dn in each drawn latch.
     - high
     - The comparator drawn as one mirror-symmetric cell routed inside
       itself and instanced twice, a balance figure in signoff/stage1.toml
       (at most 0.1 fF between mirrored couplings), and the systematic trip
       shift printed by the window bench (at most 2 mV).
     - Open: the window bench on the extracted stage 1 at every corner, the
       balance row and the gain rows.
   * - D2
     - Window bench at ss_cold, extracted stage 1: g1 arrives up to 4.59 ns
       after s1 while pa rises 4.92 ns after it, because minimum gates drive
       35 to 76 fF of channel wiring.
     - high
     - Output latch and decision gates inside the comparator cell, sized for
       their loads, and a figure of the time from g settled to pa rising for
       inputs within 10 uV of each trip point (at least 1 ns).
     - Open (decision_timing): the window bench prints the least time from
       a decision change to its amplify phase (decision_lead_min_ns), for
       inputs a few mV from a trip point, not 10 uV; stage 1 leads by 0.64 ns
       at the crossed corner ss_cold_bcs (make crossed at 97e1739), by
       0.32 ns at ss_cold and 0.79 ns at ss_hot (whole run of d5cd72c). The
       gates are not resized.
   * - D3
     - Each comparator routes 15 inner nets through the shared channel, so
       gate wiring of 25 to 41 fF lowers the gate share and the one-sided
       couplings follow the packer (5.28 against 1.38 fF).
     - medium
     - Comparator capacitors in a common-centroid quad over the input pair,
       every comparator net inside the cell, none in the channel.
     - Open: the balance row and the window bench trips at every corner.
   * - D4
     - Comparator offset 6.7 mV sigma at tt (16 seeds) against 2.5 mV, set
       by a gate share below 0.5 with two capacitors on one gate.
     - high
     - A gain stage ahead of the latch: one capacitor a gate with a
       double-tail latch is preferred (E1).
     - Open: the comparator bench with 30 seeds at every corner, the window
       bench, ``make montecarlo``.
   * - D5
     - The two gain-4 paths are 28.5 and 21.2 mV wide at tt, and the
       stage 2 path keeps 1.2 mV after the 4-sigma spreads of its edges.
     - high
     - T1 placed for equal room on both paths, the budget printing each
       path's width against its spread, the gain pairs mid-path.
     - Open: ``make budget``, the gain rows and ``make montecarlo``.
   * - D6
     - Gain bench, no mismatch: each level followed a neighbouring level of
       the same sign, and the held output kept up to 6.4 mV of the previous
       sample at gain 32, so the gain-32 slope read +0.42 to +0.51% where
       levels after 0 V read -0.07 to -0.20%. Two levels sat outside their
       ideal segments.
     - high
     - Every level of a gain pair follows a 0 V sample, every level lies
       inside its ideal segment and is checked against its ideal exponent,
       and the gain bench prints the memory figure (row ``memory``, at most
       1 mV at the output). The source is in E4.
     - The gain rows and row ``memory`` at every corner, and the tests of
       the measurement (a known memory term in both signs, slopes that do
       not move with it).
   * - D7
     - A whole .ci/run took 87 to 100 minutes on 8 cores over 1711 cycles.
     - medium
     - The ripple stretch row judged on the mismatch samples, so its four
       nominal runs are gone, and the ramp cut to the points beside the
       segment edges (50 to 26 cycles a run). The other cuts tried are
       recorded with their figures in Design failures.
     - The wall time of the whole .ci/run, in signoff/pending while it is
       over 75 minutes. Open: 102 minutes for f1b8f4c, with the model bench,
       its fault, the logic and flow benches and a gain bench of 36 cycles
       added and the start-up record cut from 8 to 5 us (Design failures);
       58 minutes for ec8befa on a host that took half the CPU time for each
       Newton iteration, and 46 minutes for d5cd72c on a host faster still
       (9.8 against 24.8 s of CPU for each gain-bench cycle).
   * - E1
     - A static preamplifier loses about half its gain when the latch gates
       step from 24 to 67 fF at the strobe.
     - high
     - One capacitor a gate with a double-tail latch, or a buffered
       preamplifier at least 85% settled at the strobe.
     - Open: the comparator offset row at every corner, the window bench
       timing figures.
   * - E2
     - The ladder reads 3.6% low, so stage 2's lower edge keeps 35.4 mV
       against a 35.5 mV spread and an input just below 15.625 mV leaves
       e = 3 where 5 is ideal.
     - medium
     - Windows worked from the loaded ladder, T2 raised.
     - Open: ``make budget``, the ramp and sine rows, ``make montecarlo``.
   * - E3
     - With the OTA offsets on every path edge the two gain-4 paths keep
       2.3 and 3.8 mV, and a 2 mV trip shift closes both.
     - high
     - OTA offsets on every path edge in the budget, thresholds on a ladder
       of 256 units where 128 cannot place them, pairs mid-path.
     - Open: ``make budget``, the gain rows, ``make montecarlo``.
   * - E4
     - If any stage carried its last output into the next amplify phase, its
       0.02% settling error alone would leave 1.08 mV at the output against
       1 mV.
     - medium
     - Each OTA shorts its first-stage outputs with its outputs while its
       stage samples. Left apart, they kept 0.05 to 0.15% of each stage's
       last output.
     - Rows ``function_tt`` and ``function`` (gain 32 after +/-0.98 FS) and
       row ``memory``, at every corner.
   * - E5
     - The additions of the model bench and the faults against the savings of
       D7 leave a whole run near 88 to 101 minutes before the flow.
     - medium
     - The model bench at the benches' own step control and at most 10
       whole-circuit cycles a corner, faults on the shortest benches, the
       cycles and wall time of every run recorded.
     - The wall time of the whole .ci/run and the cycle table of the
       datasheet. Open: 102 minutes for f1b8f4c, 58 for ec8befa and 46 for
       d5cd72c on faster hosts.
   * - E6
     - The stability bench's voltage ratio overstated each margin; ota1 as
       drawn held 51 deg at unity gain, ff_hot.
     - high
     - Double injection in each stage, stage 1 extracted; larger Miller
       capacitors, zeros near crossover.
     - Row ``stability_dm`` at every corner.
