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
 CODE ─▶ sictock_bias  ├─ vbp, kick ───▶│ sictock_core  │              │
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
| CODE2..CODE0 | input | loop-gain code, static, nominal 100 |
| CLK | output | 8 kHz, 50% duty, low until READY |
| READY | output | rises on the eighth osc edge after a release or a supply ramp with PD low |

## Results

Every figure below comes from one run of `make test` (the CI check) on a clean clone of
commit d1fa639, on 2026-12-24. The bias and the core were simulated from their extracted
layouts and the other blocks from their schematics, so `signoff` labels the macro's rows
"met on the schematic" (it says "met" only where every cell is drawn). bias_startup is also
held on the extracted bias alone in signoff/bias.toml, and
reset_per_cycle on the extracted core in signoff/core.toml, both SIGNOFF PASS. Where a row
runs at fewer corners the cells are empty: the specification sets those at tt, and the
power-cycle and dip cases run at ss_cold and fs_hot. The rows after trip_margin are the
project's own (design review cases DR1, DR5, DR7, DR9, FC1, FC2, FC10 and PC3).

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Bench |
|---|---|---|---|---|---|---|---|
| clk_typical | 7.2 to 8.8 kHz | 7.961 |  |  |  |  | wake |
| clk_every_corner | 45 to 55 % | 50 | 50 | 50 | 50 | 50 | wake |
| clk_corners | none (stretch) kHz | 7.961 | 6.541 | 9.613 | 7.902 | 7.993 | wake |
| ready_time | at most 1000 us | 455.7 | 556.8 | 378.1 | 452 | 468.3 | wake |
| first_period | at most 5 % | 0.07086 | 0.06369 | 0.05657 | 0.1189 | 0.02264 | wake |
| drift | at most 1000 ppm/C | 335.3 | 345.6 | 316.1 | 369.1 | 341.4 | drift |
| drift_stretch | at most 500 (stretch) ppm/C | 335.3 | 345.6 | 316.1 | 369.1 | 341.4 | drift |
| line_sensitivity | at most 5 %/V | 2.199 | 1.139 | 1.722 | 1.926 | 1.306 | line |
| mismatch_sigma | at most 0.1 (sigma over mean, 30 samples) | 0.0376 |  |  |  |  | mismatch |
| jitter | none (stretch) ppm | 1471 |  |  |  |  | jitter |
| supply_current | at most 120 nA | 72.89 |  |  |  |  | supply |
| supply_current_stretch | at most 60 (stretch) nA | 72.89 |  |  |  |  | supply |
| powerdown_current | at most 3 nA | 0.3458 |  |  |  |  | supply |
| regulator_phase_margin | at least 60 deg | 84.91 | 84.98 | 84.86 | 84.94 | 84.87 | regulator |
| bias_startup | at most 500 us | 264.6 | 328.2 | 191.8 | 300.7 | 188.3 | startup |
| startup_static | at most 0.05 nA | 0.004669 | 0.003536 | 0.008325 | 0.003526 | 0.007555 | startup |
| osc_per_charge | exactly 1 | 1 | 1 | 1 | 1 | 1 | wake |
| charges_to_ready | exactly 8 | 8 | 8 | 8 | 8 | 8 | wake |
| vdig_dip | at most 5 % | 2.768 | 2.505 | 3.209 | 2.509 | 3.186 | wake |
| reset_per_cycle | exactly 1 | 1 | 1 | 1 | 1 | 1 | core |
| ramp_start | at most 2.5 mV | 0.9389 | 1.1 | 0.5219 | 1.058 | 0.8335 | core |
| trip_margin | at least 236 mV | 471.4 | 529.6 | 382 | 436.4 | 484.4 | core |
| ramp_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 | modes_ramp |
| ramp_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 | modes_ramp |
| ramp_period | at most 5 % | 0.06518 | 0.04859 | 0.05441 | 0.1115 | 0.02041 | modes_ramp |
| ramp_vc_step | at most 10 mV | 2.215 | 1.373 | 2.215 | 1.417 | 2.074 | modes_ramp |
| slow_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 | modes_slow |
| slow_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 | modes_slow |
| slow_period | at most 5 % | 0.4831 | 0.1136 | 3.817 | 0.2193 | 1.195 | modes_slow |
| slow_vc_step | at most 10 mV | 3.398 | 3.52 | 3.281 | 3.369 | 3.277 | modes_slow |
| pulse_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 | modes_pulse |
| pulse_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 | modes_pulse |
| pulse_period | at most 5 % | 0.06166 | 0.04874 | 0.05349 | 0.1063 | 0.01914 | modes_pulse |
| pulse_vc_step | at most 10 mV | 2.212 | 1.368 | 2.212 | 1.411 | 2.071 | modes_pulse |
| cycle_charges | exactly 8 |  | 8 |  |  | 8 | modes_cycle |
| cycle_wakes | at most 0 |  | 0 |  |  | 0 | modes_cycle |
| cycle_period | at most 5 % |  | 0.04863 |  |  | 0.02031 | modes_cycle |
| cycle_vc_step | at most 10 mV |  | 1.371 |  |  | 2.169 | modes_cycle |
| filter_pass | 0.4 to 3 us | 0.9 | 1.3 | 0.7 | 1 | 0.9 | modes_filter |
| filter_width | at least 3 us | 6.037 | 11.1 | 3.771 | 9.309 | 4.633 | modes_filter |
| dip_charges | exactly 8 |  | 8 |  |  | 8 | modes_dip |
| dip_wakes | at most 0 |  | 0 |  |  | 0 | modes_dip |
| dip_period | at most 5 % |  | 0.04867 |  |  | 0.02042 | modes_dip |
| dip_vc_step | at most 10 mV |  | 1.384 |  |  | 2.295 | modes_dip |

The whole run took 19 minutes on 8 cores, the three configurations side by side. The
model, the sequencer's bench and its flow have no bench yet and are open, as are the RS
latch, the planted model and logic faults and the datasheet (signoff/pending). The supply
current misses the 60 nA stretch row because IB runs at twice the plan's current so that
the bias settles in time.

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

## Model set

Every figure comes from the kit's continuous models (libs.tech/combined), which `signoff`
loads. With the kit's binned ngspice library (libs.tech/ngspice/sky130.lib.spice), which an
integrator's xschem testbench includes by default, the macro stalls within its first
picoseconds when powered up from 0 V (`make binned`, recorded in doc/design_notes.rst). An
integrator should simulate the macro with the continuous models until that is resolved.

## Drawn cells

| Cell | Size | Area | Picture |
|---|---|---|---|
| sictock_bias | 247.0 x 144.3 um | 35,642 um2 | doc/sictock_bias.png |
| sictock_core | 150.0 x 71.2 um | 10,683 um2 | doc/sictock_core.png |

Both pass Magic's and the kit's KLayout DRC with no error and match in netgen
(signoff/bias.toml and signoff/core.toml). The bias's PMOS array lies along its north edge
and the core's PMOS row along its own north edge, so the core is to be placed mirrored above
the bias for the two to face each other. The macro's own layout is not drawn yet. The pictures are written by `make plots` (scripts/layout_png.py).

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
| make codes | the core bench at every code, tt (make -j4 runs them side by side) |
| make model_drift | the model's CLK from 0 to 70 C at every code, tt |
| make flow | the sequencer's stock OpenROAD flow alone (the flow bench runs the same script) |
| make datasheet | the datasheet's plots and table from the output of the last `make signoff` (installs matplotlib) |
| make leakage | the current of every off clamp and CODE switch against IB, tt and ff_hot |
| make binned | the power-on case with the kit's binned ngspice library |
| make plots | the pictures of the drawn cells (needs KLayout's Python module, PYTHON_EXE) |

`signoff` is the project's sign-off command and a tool this project needs. Its last line is
its verdict, and only SIGNOFF PASS is signed off. Sictock ends SIGNOFF OPEN: what is not met
or not built yet is listed in signoff/pending, which CI prints.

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
