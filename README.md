# Sictock

Sictock is an always-on wake-up timer for a wearable medical sensor chip, built as a SKY130
hard macro. It delivers an 8 kHz clock (CLK) from a 16 kHz current-mode relaxation
oscillator, draws at most 120 nA from one 1.8 V supply, and has a power-down pin (PD) and a
READY flag. One bias current IB from a resistorless self-biased reference feeds the PTAT
reference pair, the current-mode comparator and the timing capacitor, so the period rests on
mobility and a PTAT ratio rather than on a resistor. The oscillator follows U. Denier,
"Analysis and Design of an Ultralow-Power CMOS Relaxation Oscillator", IEEE Transactions on
Circuits and Systems I, August 2010, sections II and III.

Every block is at transistor level. The reference (sictock_bias) and the oscillator core
(sictock_core) are drawn in Magic, checked with netgen and simulated from their extracted
layouts. The regulator, clock-form generator, level shifter and PD filter are simulated from
their schematics, and the sequencer from its Yosys netlist on the kit's cells, whose layouts
are extracted. An event-free Verilog-A model of the oscillator (model/sictock_osc.va, compiled
by OpenVAF) takes its parameters from block runs at each corner and is compared with the
transistors. The sequencer has a self-checking bench around that model and a reset test in
Icarus, and goes through the stock OpenROAD flow on sky130hd (flow/).

The datasheet is doc/datasheet.rst.

## Block diagram

```
 VDD ──┬───────────────┬────────────────┬───────────────┬──────────────┐
       │               │                │               │              │
   LG ─▶ sictock_bias  ├─ vbp, kick ───▶│ sictock_core  ◀─ FT         │
 PD ─▶ sictock_pdfilt ─▶ pdi, pdib to every block      │              │
       │               └─ vbp, vbn ─┐   │ comparator,   │              │
       │                            ▼   │ first gate,   │              │
       │                 sictock_vreg   │ MIM, reset    │              │
       │                 replica gate,  └──┬───────▲────┘              │
       │                 5T OTA, MOS cap   │trip_b │rst                │
       │                     │ vdig        ▼       │                   │
       │                     └──────▶ sictock_clkgen (vdig)            │
       │                              RS latch and minimum width       │
       │                                 │ pulse, pulse_b              │
       │                                 ▼                             │
       │                              sictock_lshift (vdig to VDD) ────┘
       │                              (quiet until run from the core)
       │                                 │ osc, 16 kHz
       │                                 ▼
       └────────────────────────────▶ sictock_seq (kit cells)
                                         │
                                         ▶ READY, CLK (8 kHz)
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| PD | input | high stops every block, through a filter (see Power-down and supply events) |
| LG3..LG0 | input | loop-gain trim, static, changed only in power-down, nominal 1000 (8) |
| FT7..FT0 | input | frequency trim of the timing capacitor, static, changed only in power-down, nominal in trim.inc |
| CLK | output | 8 kHz, 50% duty, low until READY |
| READY | output | rises on the eighth osc edge after a release or a supply ramp with PD low |

## Results

Every figure below comes from one run of `make test` (the CI check) on a clean clone of
commit 0341ac3, on 2026-12-24, with an empty HOME. The bias and the core were simulated from
their extracted layouts and the other blocks from their schematics, so `signoff` labels the
macro's rows "met on the schematic" (it says "met" only where every cell is drawn).
bias_startup is also held on the extracted bias alone in signoff/bias.toml, and
reset_per_cycle on the extracted core in signoff/core.toml. All three configurations ended
SIGNOFF PASS, and the four planted faults were each caught (faults check). Where a row runs at
fewer corners the cells are empty: the specification sets those at tt, the logic and flow
rows bear on no corner, and the power-cycle and dip cases run at ss_cold and fs_hot. The
table is printed by `python3 scripts/datasheet.py --results build/signoff/sictock/spec`, and
the rows after model_clk_typical are the project's own (design review cases DR1, DR5, DR7,
DR9, FC1, FC2, FC10 and PC3). The datasheet (doc/datasheet.rst) gives the same run as
minimum, typical and maximum, with plots.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| clk_typical | at least 7.2 and at most 8.8 kHz | 7.965 |  |  |  |  |
| clk_every_corner | at least 45 and at most 55 % | 50 | 50 | 50 | 50 | 50 |
| clk_corners | none (stretch) kHz | 7.965 | 6.544 | 9.622 | 7.905 | 8 |
| ready_time | at most 1000 us | 455.5 | 556.6 | 377.8 | 451.8 | 467.9 |
| first_period | at most 5 % | 0.07108 | 0.06391 | 0.05689 | 0.119 | 0.02323 |
| drift | at most 1000 ppm/C | 315.8 | 353.5 | 352.3 | 355.6 | 288.3 |
| drift_stretch | at most 500 (stretch) ppm/C | 315.8 | 353.5 | 352.3 | 355.6 | 288.3 |
| line_sensitivity | at most 5 %/V | 1.798 | 1.183 | 2.478 | 0.99 | 1.024 |
| mismatch_sigma | at most 0.1 | 0.03675 |  |  |  |  |
| jitter | none (stretch) ppm | 1471 |  |  |  |  |
| supply_current | at most 120 nA | 73.47 |  |  |  |  |
| supply_current_stretch | at most 60 (stretch) nA | 73.47 |  |  |  |  |
| powerdown_current | at most 3 nA | 0.3458 |  |  |  |  |
| regulator_phase_margin | at least 60 deg | 85.17 | 85.25 | 85.11 | 85.2 | 85.12 |
| bias_startup | at most 500 us | 264.6 | 328.2 | 191.8 | 300.7 | 188.3 |
| startup_static | at most 0.05 nA | 0.004669 | 0.003536 | 0.008325 | 0.003526 | 0.007555 |
| model_agreement | at most 3 % | 2.083 | 1.463 | 2.942 | 1.42 | 2.834 |
| logic_bench | at most 0 | 0 |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |
| flow_violations | at most 0 | 0 |  |  |  |  |
| setup_slack | at least 0 ns | 999.8 |  |  |  |  |
| hold_slack | at least 0 ns | 0.227 |  |  |  |  |
| model_clk_typical | at least 7.2 and at most 8.8 kHz | 7.799 |  |  |  |  |
| osc_per_charge | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| charges_to_ready | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| vdig_dip | at most 5 % | 3.598 | 3.538 | 3.702 | 3.343 | 3.947 |
| reset_per_cycle | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| ramp_start | at most 2.5 mV | 0.7084 | 1.1 | 0.7634 | 1.083 | 0.2686 |
| trip_margin | at least 236 mV | 474.4 | 529.7 | 389.5 | 435.8 | 481 |
| ramp_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| ramp_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| ramp_period | at most 5 % | 0.06545 | 0.04883 | 0.05416 | 0.1124 | 0.02031 |
| ramp_vc_step | at most 10 mV | 2.216 | 1.373 | 2.215 | 1.415 | 2.074 |
| slow_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| slow_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| slow_period | at most 5 % | 0.4846 | 0.1139 | 3.842 | 0.2201 | 1.204 |
| slow_vc_step | at most 10 mV | 3.398 | 3.521 | 3.281 | 3.367 | 3.277 |
| pulse_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| pulse_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| pulse_period | at most 5 % | 0.0618 | 0.0487 | 0.05336 | 0.1072 | 0.01969 |
| pulse_vc_step | at most 10 mV | 2.212 | 1.368 | 2.212 | 1.41 | 2.071 |
| cycle_charges | exactly 8 |  | 8 |  |  | 8 |
| cycle_wakes | at most 0 |  | 0 |  |  | 0 |
| cycle_period | at most 5 % |  | 0.04896 |  |  | 0.02071 |
| cycle_vc_step | at most 10 mV |  | 1.371 |  |  | 2.169 |
| filter_pass | at least 0.4 and at most 3 us | 0.9 | 1.3 | 0.7 | 1 | 0.9 |
| filter_width | at least 3 us | 6.037 | 11.1 | 3.771 | 9.309 | 4.633 |
| dip_charges | exactly 8 |  | 8 |  |  | 8 |
| dip_wakes | at most 0 |  | 0 |  |  | 0 |
| dip_period | at most 5 % |  | 0.04877 |  |  | 0.02078 |
| dip_vc_step | at most 10 mV |  | 1.384 |  |  | 2.295 |

The whole run took 23 minutes on 8 cores, the three configurations side by side. The model
runs slow at every corner and meets model_agreement with little margin at the hot corners
(2.94% at ff_hot). The supply current misses the 60 nA stretch row because IB runs at twice
the plan's current so that the bias settles in time. That and the stall with the kit's binned
library are the two items of signoff/pending.

## Power-down and supply events

PD passes the filter cell sictock_pdfilt before any block. A PD pulse shorter than 0.7 us is
ignored at every corner: READY stays high and no CLK period moves. A pulse of 1.3 us or more
restarts the macro at every corner. Between the two the outcome depends on the corner, but it
is always one of the two. A restart holds every block in power-down for at least 3.8 to
11.1 us (ff_hot to ss_cold), and READY then comes on the eighth full charge of the timing
capacitor (modes_filter and modes_pulse benches).

A supply ramp with PD held low restarts the macro as a release does (modes_ramp, 10 us, and
modes_slow, 1 ms). After a power cycle to 0 V for 10 us, and after a dip to 0.7 V for 1 ms,
both with PD low, the start-up fires and READY again comes on the eighth full charge
(modes_cycle and modes_dip, at ss_cold and fs_hot). The dip is below the supply range, so
this is behaviour we record and hold by rows, not a limit of the specification.

A supply step of 0.4 V in 100 ns inside the supply range, with PD low and READY high, leaves
READY high and moves no CLK period by more than 5% (modes_pulse bench, rows step_wakes and
step_period). The step goes up from 1.6 V and back at the 1.6 V corners, down from 2.0 V
and back at the 2.0 V corners, and from 1.6 to 2.0 V and back at 1.8 V.

If the reference stops with the supply steady and PD low, its start-up re-arms itself and
the bias is back within 500 us at every corner (restart bench in signoff/bias.toml).

## Model set

Every figure comes from the kit's continuous models (libs.tech/combined), which `signoff`
loads. The macro also runs with the kit's binned ngspice library
(libs.tech/ngspice/sky130.lib.spice), which an integrator's xschem testbench includes by
default, when the supply ramp starts from a small voltage rather than 0 V, for example

    Vdd vdd 0 PWL(0 50m 10u 1.8)

From exactly 0 V, the binned models of large transistors (above about 7 um2 of gate) give
the middle node of two off transistors in series no usable solution, and the run crawls
through its first microsecond or stalls. `.option cshunt=1e-15` avoids it too, but puts
1 fF on every node and moves the period. `make binned` runs the power-on from 50 mV, and
tests/cases/binned_stall/stack.sp is the smallest deck that shows the stall (two off nfets of
W=0.5, L=20 in series on a ramp from 0 V).

## Drawn cells

| Cell | Size | Area | Picture |
|---|---|---|---|
| sictock_bias | 102.8 x 121.4 um | 12,508 um2 | doc/sictock_bias.png |
| sictock_core | 253.6 x 80.0 um | 20,298 um2 | doc/sictock_core.png |

Both pass Magic's and the kit's KLayout DRC with no error and match in netgen
(signoff/bias.toml and signoff/core.toml, which print the areas). The bias's PMOS array lies
along its north edge and the core's PMOS row along its own north edge, so the core is to be
placed mirrored above the bias for the two to face each other. The regulator, clock-form
generator, level shifter and PD filter and the macro's own layout are not drawn yet. The
pictures are written by `make plots` (scripts/layout_png.py).

## Use

The main job builds the netlists and runs the wake and supply benches at tt, printing the CLK
frequency, the READY time and the supply current:

    make run

The tests build everything from source, run the Python tests and run `signoff run` on every
configuration in signoff/:

    make test

Both install the Python packages they import (numpy, pytest) from PyPI. They need the chip
machine's tools on PATH: ngspice 45 with its d_cosim and Icarus bridge, xschem, Yosys, Magic,
netgen, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, and
`signoff`, with sky130A under PDK_ROOT.

Runs kept outside CI, with their results in doc/design_notes.rst:

| Target | What it runs |
|---|---|
| make crossings | each block's shortest bench at the crossings of the ranges, and the wake bench at ss and ff, 1.6 V, 70 C |
| make trim_table | the characterisation table of the trim (trim/lg_table.csv and trim/ft_table.csv): CLK at 0, 27 and 70 C at every LG code and CLK against FT at the nominal LG, on the macro at tt (make -j8 runs the points side by side) |
| make model_drift | the model's CLK from 0 to 70 C at every LG code, tt |
| make flow | the sequencer's stock OpenROAD flow alone (the flow bench runs the same script) |
| make datasheet | the datasheet's plots and table from the output of the last `make signoff` (installs matplotlib) |
| make leakage | the current of every off clamp and trim switch against IB, tt and ff_hot |
| make binned | the power-on case with the kit's binned ngspice library, from a 50 mV supply |
| make plots | the pictures of the drawn cells (needs KLayout's Python module, PYTHON_EXE) |

`signoff` is the project's sign-off command and a tool this project needs. Its last line is
its verdict, and only SIGNOFF PASS is signed off. Each of Sictock's three configurations ends
SIGNOFF PASS. What the project still holds open (a stretch figure and an unexplained stall
with the kit's binned library) is listed in signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/src/*.cir | device lists of the six leaf cells, with the reason for each size |
| xschem/*.sch | the leaf cells as xschem schematics, typed out from xschem/src by scripts/spice2sch.py |
| spice/sictock.spice | the macro top, hand-written |
| rtl/sictock_seq.sv | the wake-up sequencer |
| model/sictock_osc.va | the oscillator's Verilog-A model |
| flow/ | the sequencer's stock OpenROAD flow on sky130hd: configuration, constraints and its driver |
| synth/, scripts/seq2spice.py | Yosys mapping to sky130_fd_sc_hd and the SPICE netlist of the sequencer |
| benches/ | ngspice testbenches, the model bench's decks, and the sequencer's d_cosim and reset testbenches |
| layout/ | Magic scripts of the drawn bias and core |
| sictock_measure/ | period, duty, READY, drift, line, supply, core, modes and jitter measurements run as post scripts, and the start-up, model and logic benches' commands |
| tests/ | tests of the measurements and of the sequencer netlister; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list; signoff/once the runs kept outside CI |
| doc/ | the datasheet with its plots, the design review and the design notes |
| scripts/ | the schematic and sequencer netlisters, the layout pictures and the datasheet's plots and tables |
