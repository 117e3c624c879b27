# cavrange

cavrange is a floating-point range extender for the readout chain of a
high-dynamic-range sensor in IHP SG13G2. Three switched-capacitor stages form a
pipelined variable-gain amplifier at 4 MS/s. Each stage compares its own input
with a window and takes its high gain when the input lies inside it, so every
sample leaves with one of six binary gains (1 to 32), a 3-bit exponent and a
held differential output for the chip's 8-bit mantissa converter. The circuit
is hand-written SPICE on sg13_lv devices, cap_cmim and rppd at 1.2 V, and the
exponent assembly is SystemVerilog.

```
 vinp/vinn ──► STAGE 1 ──► STAGE 2 ──► STAGE 3 ──► voutp/voutn (1 pF each side)
  1 kOhm       x1 | x4      x1 | x4      x1 | x2
               window T1    window T2    window T3
                 │ g1          │ g2         │ g3
                 └───────────► EXPONENT ASSEMBLY (SystemVerilog) ──► exp[2:0], valid
 phi1/phi2 ──► CLOCKGEN ──► phases, strobes       ibias ──► BIAS ──► OTAs, vsum
 vrefp/vrefn ──► THRESHOLDS (rppd ladder) ──► T1, T2, T3 taps, vcm
```

## 1. Results

The table below gives the worst figure of each row over the corners (tt,
ss_hot, ss_cold, ff_hot) and, for rows with mismatch, over three fixed-seed
samples a corner, from the `signoff run` of a whole `.ci/run` on a clean clone
of commit bb274a4. It is the first whole run in which stage 1 is its
extracted layout (Magic, capacitance only) and every other block its
schematic, with estimated wire loads and the exponent RTL in Icarus through
d_cosim. The noise and stability benches drive the OTAs and capacitor
networks directly, so their figures come from the schematic. The startup
figure was read again from that run's records by the measurement of the
present revision, which takes the settled state of odd and even cycles apart
(Design failures). The full table, as signoff wrote it, is in
[Results of the last signoff run](doc/results.md).

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt, wrong samples | 0 | 0 | tt | met |
| function, wrong samples | 0 | 0 | every corner | met |
| function_unresolved (the project's own row) | 0 strobes | 0 | every corner | met |
| gain_e0 | 0.8% | 0.030% | ss_cold sample 1 | met |
| gain_e1 | 0.8% | 0.29% | ss_hot sample 3 | met |
| gain_e2 | 0.8% | no slope in 11 of 12 runs | | open: a level of a gain-4 pair took the other gain-4 path |
| gain_e3 | 0.8% | 0.53% in 11 runs | ss_hot sample 1 | open: no slope at ff_hot sample 3 |
| gain_e4 | 0.8% | 0.75% in 11 runs | ss_hot sample 3 | open: no slope at ff_hot sample 3 |
| gain_e5 | 0.8% | 0.75% in 10 runs | ss_hot sample 3 | open: no slope at tt and ff_hot, sample 1 |
| ramp_peak | 100% FS | 101.6% | ff_hot sample 2 | open |
| ramp_exponent | 1 step | 2 steps | ff_hot sample 3 | open |
| sine_peak | 100% FS | 98.01% | tt sample 2 | met |
| sine_exponent | 1 step | 1 step | tt sample 1 | met |
| noise (estimate from .noise plus kT/C, schematic) | 180 uVrms | 165.0 uVrms | ff_hot | met |
| ripple, input-referred | 100 uV peak | 16.4 uV peak | ss_cold sample 3 | met |
| ripple_stretch (no mismatch) | 30 uV peak | 4.28 uV peak | ss_cold | met |
| power | 1.6 mW | 0.982 mW | tt | met |
| stability_dm (schematic) | 60 deg | 66.3 deg | ff_hot | met |
| stability_cm (schematic) | 45 deg | 63.2 deg | ss_cold | met |
| startup | 5 us | 0.60 us | tt | met (records read again, see above) |
| window_margin (the project's own row) | 0 mV | 15.5 mV | ff_hot | met |
| window_register (the project's own row) | 0 ns | 114.9 ns | ss_hot | met |
| cross_coupling of the drawn stage 1 (signoff/stage1.toml) | 0.3 fF | 0.121 fF | extracted | met |
| model_agreement, logic and flow rows | | | | not built yet |

The drawn stage 1 shifts both of its comparators' trip points the same way,
to +94.6 and -57.3 mV at tt and +109.5 and -46.1 mV at ff_hot against a T1 of
75.3 mV (window bench, no mismatch). In the gain runs the levels of gain-4,
gain-8 and gain-16 pairs that gave no slope went through stage 1 at the other
gain, as those trip points predict. The paths of the ramp misses were not
traced. Hand runs on copies of the extraction trace the shift to the drawn
latch cells, whose cross-couplings between each output and the opposite drain
differ (1.84 against 0.46 fF); they are not redrawn yet. The main curves of the
tt runs are in doc/function_tt.png and doc/ramp_tt.png.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The run
of bb274a4 ended with SIGNOFF FAIL, because its pending list did not yet name
the gain and ramp rows that the extracted stage 1 missed, and the startup row
failed on its measurement. The present revision lists those rows in
`signoff/pending` and carries the corrected measurement, so its run should end
with SIGNOFF OPEN, but it has not been run whole. The run took 100 minutes (5988 s) on
8 cores, over the 75 minutes that the project allows.

## 2. Set-up and use

The project needs the tools of the machine image it was built on: ngspice 45
with its d_cosim and Icarus shim, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command (read
`signoff help`). Python packages come from `requirements.txt`.

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, compiles the RTL, runs the whole circuit at tt and prints each sample's input, exponent and held output |
| `make test` | runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make budget` | prints the error, noise, window and power budgets and the thresholds |
| `make tables` | writes the gm/ID and delay tables of sg13_lv_nmos and sg13_lv_pmos to `build/tables` |
| `make stimulus` | writes the generated input sequences in `benches/stimulus` |
| `make layout` | draws the stage 1 core into `build/layout/stage1.gds` |
| `make picture` | draws `doc/stage1_layout.png` from that layout with the kit's layer colours (needs the klayout module, as in `$PYTHON_EXE`) |
| `make montecarlo` | runs the ripple and gain benches with 30 fixed seeds at their worst corner and writes `doc/montecarlo.rst` (outside CI) |
| `make crossed` | runs the function, stability and noise benches at corners that cross the specification's ranges (outside CI) |
| `make logic` | runs the Icarus testbench and reset test of the exponent assembly and prints failures and unknown outputs |
| `make flow` | takes the exponent assembly through the stock OpenROAD flow into `build/flow` and prints slack, derate, route violations and cell area at the slow and fast corners |

## 3. Interface

The top cell `cavrange` (spice/cavrange.spice) has the ports below.

| port | direction | description |
|---|---|---|
| vinp, vinn | in | input, 0.5 V peak differential full scale, common mode vcm |
| voutp, voutn | out | held output, valid at the falling edge of phi2 |
| exp2, exp1, exp0, valid | out | exponent e = 2 g1 + 2 g2 + g3 and valid flag, on vddd |
| phi1, phi2 | in | two-phase non-overlapping clock, 4 MHz, 5 ns gaps |
| rst_n | in | reset of the exponent assembly |
| ibias | in | 10 uA bias current |
| vrefp, vrefn | in | mantissa reference, vrefp - vrefn = 0.5 V about vdda/2 |
| vcm | out | common-mode reference, the decoupled centre tap of the ladder |
| vdda, vssa, vddd, vssd | supply | analog and digital supplies |

## 4. Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the parent levels stage1 to stage3 and cavrange |
| rtl/ | exponent assembly |
| layout/ | gdstk script of the drawn stage 1 core, and the script that draws its picture |
| benches/ | ngspice decks of the sign-off benches and their generated stimulus |
| cavrange/ | budget, gm/ID tables, stimulus generator and the measurement code the benches call |
| signoff/ | sign-off configurations (cavrange and the drawn stage 1), the copy of the locked limits, the crossed-corner configuration and the pending list |
| doc/ | design review table and design failures |
| tests/ | unit tests of the measurement code, with their cases, and the planted faults |
| tests/logic/ | self-checking Icarus testbench of the exponent assembly |
| flow/ | stock flow settings, constraints and timing script of the exponent assembly |
