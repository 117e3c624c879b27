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
of commit a106f45. Every figure comes from the schematic: transistor-level
SPICE of every block, estimated wire loads and the exponent RTL in Icarus
through d_cosim. Stage 1 is drawn and passes its own DRC, LVS, coupling check
(0.120 fF against 0.3 fF) and planted layout fault. The whole-circuit runs now
simulate its extracted netlist in place of its schematic. With it the function
bench has no wrong sample at tt and ss_cold, but one at ff_hot (-9.77 mV at
gain 32, 3.0% off), and the other rows have not been run again
(signoff/pending). The full table is
[doc/results.md](doc/results.md).

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt, wrong samples | 0 | 0 | tt | met |
| function, wrong samples | 0 | 0 | every corner | met |
| function_unresolved (the project's own row) | 0 strobes | 0 | every corner | met |
| gain_e0 | 0.8% | 0.057% | ss_cold sample 2 | open: no run at ss_hot sample 3 (no operating point) |
| gain_e1 | 0.8% | 0.59% | ss_cold sample 3 | open: as gain_e0 |
| gain_e2 | 0.8% | 1.07% | tt sample 3, ff_hot sample 3 | open: as gain_e0, over the limit on the pair that stage 2 amplifies, and that pair left its segment at ff_hot sample 1 |
| gain_e3 | 0.8% | 0.24% | ff_hot sample 3 | open: as gain_e0 |
| gain_e4 | 0.8% | 0.34% | ss_hot sample 1 | open: as gain_e0, and a level left its segment at ff_hot samples 1 and 3 |
| gain_e5 | 0.8% | 0.54% | tt sample 3 | open: as gain_e0 |
| ramp_peak | 100% FS | 98.80% | tt sample 3 | met |
| ramp_exponent | 1 step | 1 step | every run | met |
| sine_peak | 100% FS | 98.28% | tt sample 3 | met |
| sine_exponent | 1 step | 1 step | every run | met |
| noise (estimate from .noise plus kT/C) | 180 uVrms | 165.0 uVrms | ff_hot | met |
| ripple, input-referred | 100 uV peak | 8.63 uV peak | ss_cold sample 3 | open: ss_cold sample 1 stopped on a time step of 1e-20 s |
| power | 1.6 mW | 0.972 mW | tt | met |
| stability_dm | 60 deg | 66.3 deg | ff_hot | met |
| stability_cm | 45 deg | 63.2 deg | ss_cold | met |
| startup | 5 us | 0.596 us | tt | met |
| window_margin (the project's own row) | 0 mV | 25.6 mV | ss_hot | met |
| window_register (the project's own row) | 0 ns | 110.8 ns | ss_cold | met |
| cross_coupling of the drawn stage 1 (signoff/stage1.toml) | 0.3 fF | 0.120 fF | extracted | met |
| model_agreement, logic and flow rows | | | | not built yet |

The main curves of the tt runs of the whole run are in doc/function_tt.png and
doc/ramp_tt.png (schematic).

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The run of
this revision ends with SIGNOFF OPEN: the rows and parts listed in
`signoff/pending` are not met or not built yet, each with its reason. The
whole run took 90 minutes (5413 s) on 8 cores, over the 75 minutes that the
project allows.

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
