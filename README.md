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

The last run of `make test` (the CI check) on a clean clone of commit 9ee4167, on 2026-12-25
with an empty HOME, passed: signoff/bias.toml, signoff/core.toml and signoff/sictock.toml
each ended SIGNOFF PASS, and the four planted faults were caught. The table is printed by
`python3 scripts/datasheet.py --results build/signoff/sictock/spec` from that run. The bias
and the core were simulated from their extracted layouts and the other blocks from their
schematics, so `signoff` labels the macro's rows "met on the schematic". The drift and line
benches run at reltol 1e-4.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| clk_typical | at least 7.2 and at most 8.8 kHz | 8.003 |  |  |  |  |
| clk_every_corner | at least 45 and at most 55 % | 50 | 50 | 50 | 50 | 50 |
| clk_corners | none (stretch) kHz | 8.003 | 6.435 | 9.834 | 7.989 | 7.966 |
| ready_time | at most 1000 us | 500.6 | 620.2 | 413 | 489.6 | 522.9 |
| first_period | at most 5 % | 0.009124 | 0.01804 | 0.02607 | 0.04204 | 0.01221 |
| drift | at most 1000 ppm/C | 104.2 | 136.3 | 78.57 | 130.3 | 75.69 |
| drift_stretch | at most 500 (stretch) ppm/C | 104.2 | 136.3 | 78.57 | 130.3 | 75.69 |
| line_sensitivity | at most 5 %/V | 0.997 | 1.203 | 0.7297 | 1.146 | 0.9072 |
| mismatch_sigma | at most 0.1 | 0.02692 |  |  |  |  |
| jitter | none (stretch) ppm | 1433 |  |  |  |  |
| supply_current | at most 120 nA | 69.29 |  |  |  |  |
| supply_current_stretch | at most 60 (stretch) nA | 69.29 |  |  |  |  |
| powerdown_current | at most 3 nA | 0.3827 |  |  |  |  |
| regulator_phase_margin | at least 60 deg | 85.38 | 85.44 | 85.33 | 85.39 | 85.34 |
| bias_startup | at most 500 us | 224.5 | 414.4 | 293.1 | 406 | 396.4 |
| startup_static | at most 0.05 nA | 0.00649 | 0.005153 | 0.01039 | 0.005145 | 0.00965 |
| model_agreement | at most 3 % | 1.039 | 0.812 | 2.316 | 0.8457 | 1.474 |
| logic_bench | at most 0 | 0 |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |
| flow_violations | at most 0 | 0 |  |  |  |  |
| setup_slack | at least 0 ns | 999.8 |  |  |  |  |
| hold_slack | at least 0 ns | 0.227 |  |  |  |  |
| model_clk_typical | at least 7.2 and at most 8.8 kHz | 7.92 |  |  |  |  |
| osc_per_charge | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| charges_to_ready | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| vdig_dip | at most 5 % | 3.375 | 3.373 | 3.506 | 3.158 | 3.697 |
| reset_per_cycle | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| ramp_start | at most 2.5 mV | 1.132 | 1.252 | 0.4412 | 1.695 | 0.04164 |
| trip_margin | at least 236 mV | 475 | 531.7 | 401.7 | 440.1 | 492.6 |
| ft_range_bottom | at least 1.5 | 1.769 | 1.851 | 1.695 | 1.761 | 1.782 |
| ft_range_top | at most 0.55 | 0.515 | 0.5009 | 0.5306 | 0.5169 | 0.5126 |
| ft_step | at most 0.7 % | 0.5655 | 0.6454 | 0.6653 | 0.612 | 0.5672 |
| ft_ramp_start | at most 2.5 mV | 0.7645 | 0.922 | 0.1273 | 1.26 | 0.1985 |
| lg_low_end | at least 0 ppm/C | 521.8 |  |  |  |  |
| lg_high_end | at least -1000 and at most 0 ppm/C | -112.3 |  |  |  |  |
| ramp_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| ramp_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| ramp_period | at most 5 % | 0.002274 | 0.01219 | 0.02951 | 0.03636 | 0.01499 |
| ramp_vc_step | at most 10 mV | 2.158 | 1.29 | 2.199 | 1.38 | 2.026 |
| slow_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| slow_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| slow_period | at most 5 % | 0.2468 | 0.04417 | 2.381 | 0.1356 | 0.5622 |
| slow_vc_step | at most 10 mV | 3.755 | 3.666 | 3.995 | 3.993 | 3.606 |
| pulse_charges | exactly 8 | 8 | 8 | 8 | 8 | 8 |
| pulse_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| pulse_period | at most 5 % | 0.005827 | 0.01347 | 0.02913 | 0.0378 | 0.01414 |
| pulse_vc_step | at most 10 mV | 2.153 | 1.283 | 2.196 | 1.373 | 2.023 |
| step_wakes | at most 0 | 0 | 0 | 0 | 0 | 0 |
| step_period | at most 5 % | 0.2312 | 1.006 | 0.8378 | 1.043 | 1.415 |
| cycle_charges | exactly 8 |  | 8 |  |  | 8 |
| cycle_wakes | at most 0 |  | 0 |  |  | 0 |
| cycle_period | at most 5 % |  | 0.01393 |  |  | 0.01495 |
| cycle_vc_step | at most 10 mV |  | 1.283 |  |  | 2.023 |
| filter_pass | at least 0.4 and at most 3 us | 0.9 | 1.3 | 0.7 | 1 | 0.9 |
| filter_width | at least 3 us | 6.037 | 11.1 | 3.771 | 9.309 | 4.633 |
| dip_charges | exactly 8 |  | 8 |  |  | 8 |
| dip_wakes | at most 0 |  | 0 |  |  | 0 |
| dip_period | at most 5 % |  | 0.01392 |  |  | 0.01389 |
| dip_vc_step | at most 10 mV |  | 1.283 |  |  | 2.172 |

The supply current misses the 60 nA stretch row, and the nominal LG is three codes below the
least drift on the extracted macro: both stand in signoff/pending with the items not built
yet.

## CI time

The run above took 42 minutes 44 seconds on 8 cores and 279.6 CPU-minutes (user and system
time of the whole `make test`), over the 200 CPU-minute budget: on a 2-core machine it would
take about 140 minutes, over CI's 120-minute limit. This stands in signoff/pending. The
table gives each bench's time per corner in seconds, read from the run folders' file times by
`python3 scripts/bench_times.py build/signoff/sictock/spec` (each ngspice run is
single-threaded, so with at most one job a core this is its CPU time). signoff/bias.toml took
8.3 CPU-minutes and signoff/core.toml 7.7 by the same reading, and the planted faults 217 s
and 5 s of wall time as `signoff` prints them. The same benches on the same circuits took up
to 20% more in the run of bd33ddb (the wake bench 63.1 CPU-minutes there, 51.9 here), and a
later whole run on a clean clone of d273118, which gave the same figure in every row of the
table above, took 52 minutes 48 seconds and 349.0 CPU-minutes (wake 67.2), so the cost of
one run varies by a quarter on this machine. The drift and line benches at
reltol 1e-4 cost about 40% more than at the default (design notes, Benches), and the model
bench's driven-ramp block run about 15 s a corner.

| Bench | ff_hot | fs_hot | sf_cold | ss_cold | tt | all, min |
|---|---|---|---|---|---|---|
| drift | 367 | 233 | 235 | 244 | 282 | 22.7 |
| flow |  |  |  |  | 63 | 1.0 |
| ft | 274 | 214 | 186 | 159 | 227 | 17.7 |
| jitter |  |  |  |  | 3 | 0.1 |
| lg_ends |  |  |  |  | 166 | 2.8 |
| line | 113 | 94 | 88 | 82 | 87 | 7.7 |
| logic |  |  |  |  | 1 | 0.0 |
| mismatch |  |  |  |  | 844 | 14.1 |
| model | 149 | 137 | 140 | 119 | 137 | 11.4 |
| modes_cycle |  | 554 |  | 436 |  | 16.5 |
| modes_dip |  | 489 |  | 466 |  | 15.9 |
| modes_filter | 22 | 18 | 20 | 20 | 24 | 1.7 |
| modes_pulse | 732 | 595 | 661 | 551 | 693 | 53.9 |
| modes_ramp | 296 | 260 | 259 | 238 | 229 | 21.4 |
| modes_slow | 396 | 366 | 273 | 208 | 271 | 25.2 |
| regulator | 1 | 1 | 1 | 1 | 1 | 0.1 |
| startup | 27 | 35 | 30 | 49 | 31 | 2.9 |
| supply |  |  |  |  | 292 | 4.9 |
| wake | 757 | 647 | 596 | 505 | 609 | 51.9 |
| all |  |  |  |  |  | 271.7 |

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

A supply step of 0.4 V in 100 ns that returns 20 us later, with PD low and READY high, leaves
READY high and moves no CLK period by more than 5% (modes_pulse bench, rows step_wakes and
step_period). The step goes up from 1.6 V and back at the 1.6 V corners, down from 2.0 V and
back at the 2.0 V corners, and from 1.6 to 2.0 V and back at 1.8 V. A step that is held for a
CLK period or more moves a CLK period by more than 5% at tt and ff_hot, while READY stays
high.

From its zero-current state (vbp at VDD, vbn and vg at VSS), with the supply steady and PD
low, the start-up re-arms itself and the bias is back within 500 us at every corner (restart
bench in signoff/bias.toml). A stop that leaves vbn charged, such as vbp alone held at VDD
for 5 us, is not re-armed: the kick does not fire, and the clock stays stopped longer than
that with READY high.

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
its verdict, and only SIGNOFF PASS is signed off. In the last whole run bias.toml,
core.toml and sictock.toml each ended SIGNOFF PASS (see Results). What the project still
holds open is listed in signoff/pending, which CI prints.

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
