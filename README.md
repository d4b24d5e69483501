# Sulith

Sulith is a column of eight self-biased adaptive logarithmic photoreceptors for an always-on vision
sensor, on SKY130 at 1.8 V. Each receptor's amplifier is biased by a mirror of the column's summed
photocurrent plus a small floor from an on-chip pA reference, so the column draws 3.1 nA with 10 pA
on every receptor (idle bench, tt, in the sign-off run below) and its speed follows the light.
A test port lets a production tester check every receptor's transient gain without light: test legs
replace the photocurrent, a small capacitor steps each receptor's feedback node, and the selected
output reaches the tester through an analog mux and a two-stage Miller buffer into 10 pF.

```
 light ──► PD[i] ──► receptor[i] ──► VO[i] ─────────────────────────────► next stage
            ▲   ▲        │  ▲  ▲                                   │
   VTG ─────┘   │        │  │  └── TSTEP (Ct into VFB)              │
                │   VS ◄─┘  └── VB, VC     receptor x 8             │
                │   │           ▲                                   ▼
                │   └─► bias ───┘  (Mb, bias filter, Cb, clamp)   mux8 ──► buffer ──► AOUT (10 pF)
                │        ▲ slowbias: pA reference for Ib0 and the slow elements
   IREF ──► testbias ──► test legs, buffer bias          EN[7:0] ─┘        ▲ TE
   TE, SEL ──► test_ctrl (3-bit Gray counter, one-hot decode) ─────────────┘
```

## Results

The table is the one that `signoff run signoff/sulith.toml` wrote for this version of the design
(`build/signoff/sulith/spec/table.md`), over the corners tt, ss_cold and ff_hot. The core (the eight
receptors and the shared bias) is drawn by `layout/core.py` and simulated from its extracted netlist
(Magic, capacitance only) in every column bench. slowbias, testbias, mux8, the buffer and the logic
(the kit's transistor-level cells) stay schematics, which is why signoff reports each row "on the
schematic". The model row compares the Verilog-A model (`doc/model.rst`) with the extracted core at
each corner, the logic rows run the RTL and the synthesised netlist in Icarus, and the flow rows
come from the test logic routed by the kit's stock OpenROAD flow. The two stretch rows gate nothing,
and the last four rows are the project's own: the uniform 1 pA scene, the bare junction area under
the met5 shield (read from the layout), the supply at every corner and a check that the idle bench's
supply split adds up. `doc/datasheet.rst` is the datasheet, with the production-test procedure, and
`signoff/pending` lists the design items still open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column supply current, buffer off, each receptor at 10 pA (transistors) | at most 10 | 3.1172 | nA | tt | 3.1172 | 3.1172 | met on the schematic |
| Transient gain 5 ms after a 20% step, backgrounds 10 pA to 100 nA (extracted) | at least 0.25, at most 0.6 | 0.29303 | V/e-fold | ff_hot ibg=1e-11 | 0.29303 | 0.52571 | met on the schematic |
| Overshoot on a 20% step, backgrounds 10 pA to 100 nA (extracted) | at most 25 | 9.7531 | % | ff_hot ibg=1e-11 | -0.75541 | 9.7531 | met on the schematic |
| No limit cycle: output ripple 4 to 5 ms after each 20% step (extracted) | at most 10 | 0.065895 | mV | ff_hot ibg=1e-07 | 0.00053377 | 0.065895 | met on the schematic |
| Upper -3 dB corner at 10 pA (extracted) | at least 300 | 387.11 | Hz | ss_cold | 387.11 | 893.87 | met on the schematic |
| Input-referred noise, 1 Hz to the -3 dB corner at 10 pA, over the photocurrent's shot noise (.noise, extracted) | at most 2 | 1.4624 | x shot | ff_hot | 1.4152 | 1.4624 | met on the schematic |
| Output distance from its adapted level 3 s after a supply ramp, 10 pA (extracted) | at most 50 | 3.1623 | mV | tt | 1.2328 | 3.1623 | met on the schematic |
| Test-mode step through mux and buffer, photodiode dark, against Ct/Cf (transistors) | at most 20 | 7.9396 | % | ff_hot | 6.316 | 7.9396 | met on the schematic |
| Test buffer phase margin, unity gain into 10 pF (transistors) | at least 55 | 78.869 | deg | ff_hot | 78.869 | 81.869 | met on the schematic |
| Whole column, eight backgrounds from 1 pA to 100 nA, gain of every receptor (typical) | at least 0.25, at most 0.6 | 0.35099 | V/e-fold | tt ilo=1e-12 | 0.35099 | 0.48645 | met on the schematic |
| Whole column, eight backgrounds from 10 pA to 100 nA, gain of every receptor | at least 0.25, at most 0.6 | 0.31794 | V/e-fold | ss_cold ilo=1e-11 | 0.31794 | 0.49675 | met on the schematic |
| Whole column, 10 pA to 100 nA, over a fixed-seed mismatch run (typical) | at least 0.25, at most 0.6 | 0.34271 | V/e-fold | tt ilo=1e-11 sample 5 | 0.34271 | 0.49439 | met on the schematic |
| Overshoot on a 20% step of the whole column's mixed scene, 10 pA to 100 nA | at most 25 | 4.6923 | % | ss_cold ilo=1e-11 | 0.41224 | 4.6923 | met on the schematic |
| Verilog-A model against the transistors on transient gain, parameters from this corner's block runs | at most 10 | 9.222 | % | ss_cold | 6.549 | 9.222 | met on the schematic |
| Self-checking bench of the test logic against its model | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Test logic through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup or hold slack of the routed test logic, slow corner, 5% derate | at least 0 | 1.0334 | ns | tt | 1.0334 | 1.0334 | met |
| Worst setup or hold slack of the routed test logic, fast corner, 5% derate | at least 0 | 0.2104 | ns | tt | 0.2104 | 0.2104 | met |
| Adapted-output spread across the column, untrimmed, 10 pA (mismatch, typical) | at most 20 | 8.1026 | mV | tt sample 2 | 3.6296 | 8.1026 | met on the schematic (stretch) |
| Overshoot on a 20% step at 100 nA | at most 10 | 7.0604 | % | ff_hot ibg=1e-07 | -0.75541 | 7.0604 | met on the schematic (stretch) |
| Transient gain 5 ms after a 20% step, all eight receptors at 1 pA (typical) | at least 0.25, at most 0.6 | 0.33681 | V/e-fold | tt ibg=1e-12 | 0.33681 | 0.36769 | met on the schematic |
| Junction area of the drawn core under no met5, every net but PD (layout) | at most 0 | 0 | um2 | tt | 0 | 0 | met |
| Column supply current, buffer off, each receptor at 10 pA, every corner (extracted) | at most 10 | 9.5387 | nA | ff_hot | 2.5943 | 9.5387 | met on the schematic |
| Supply split of the idle bench against the column's own supply current, every corner (extracted) | at most 1 | 0.028545 | % | tt | 0.0045331 | 0.028545 | met on the schematic |

![Response of receptor 0 to a 20% step of all eight receptors, extracted core, tt](doc/response.png)

The plot comes from `make sim` (the step bench at tt, extracted core).

The drawn core is 35.0 x 324.4 um: the bias block at one end, a dummy row at each end and the eight
receptor cells at a 35 um pitch, all under a met5 light shield. `signoff run signoff/core.toml` checks it alone (zero DRC errors in
KLayout and Magic, an LVS match, and the row core_gain on the extracted core at the three corners).
`doc/layout.rst` describes the drawing.

![Drawn core, lying down, bias block on the right](doc/core_layout.png)

## Use

    make            # gm/ID tables, the logic netlist and the compiled model, from source
    make test       # pytest, the core's layout, then signoff run on every configuration in
                    # signoff/, then signoff/pending

`make layout` draws the core into `build/gds/core.gds`, and `make layout-png` renders
`doc/core_layout.png` from it with KLayout's Python module. `make sim` runs the step bench at typical
and plots the receptors' response into `doc/response.png`. `make blocks` repeats the block runs and
`make crossings` the runs at the crossings of the specification's ranges, both recorded in
`doc/blocks.rst`. `make tester` repeats the testmode bench at the tester's logic levels and
tolerances (`doc/blocks/tester.rst`). `make model` compiles `model/receptor.va` with OpenVAF, and `make staircase` runs
the model alone on five decades of background (`doc/model.rst`). `make logic-bench` runs the logic's
self-checking bench and reset test, and `make flow` takes the logic through the stock OpenROAD flow
for sky130hd and times it at the slow and fast corners with a 5% derate (about 1.5 minutes on one
thread, outputs in `build/flow`). `make datasheet` renders the datasheet's table and curves from the
last sign-off run. `make sim`, `make staircase` and `make datasheet` need matplotlib.

The sign-off tool `signoff` is a tool this project needs (it is on the machine's PATH). It judges the
benches against the specification's locked limits in `signoff/sulith.limits.toml` (the column) and
`signoff/core.limits.toml` (the drawn core). Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: receptor, bias, slowbias, core, testbias, mux8, buffer, column |
| rtl/ | test_ctrl.sv and its Yosys script and SPICE writer |
| model/ | the Verilog-A model, its block-run decks and parameter fit, and the staircase |
| flow/ | the OpenROAD flow script, its settings and constraints, and the slack and violation reports |
| benches/ | the sign-off decks, the photodiode model and the tester rig; blocks/ holds block runs and logic/ the logic's testbenches |
| sizing/ | the gm/ID table generator (`make sizing`) |
| layout/ | the gdstk script of the core and its picture generator |
| tools/ | measurement code (step figures, block runs, plots) |
| tests/ | pytest tests of the measurement code; cases/ holds inputs written here, faults/ the planted faults |
| doc/ | datasheet, model notes, design review table, design-failure notes, block-run records, the layout notes |
| signoff/ | the configuration, the locked limits and the pending list |

The machine image provides ngspice 45, Yosys (with read_slang), OpenVAF, Icarus Verilog, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and `signoff`;
`.ci/run` installs make, numpy, pytest and gdstk.
