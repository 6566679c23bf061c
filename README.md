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
are extracted. There is no Verilog-A model yet.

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
       │                              reset and minimum width          │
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

RESULTS_TABLE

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
(signoff/bias.toml and signoff/core.toml). Their PMOS arrays face each other on the north
edge of each cell. The pictures are written by `make plots` (scripts/layout_png.py).

## Use

The main job builds the netlists and runs the wake and supply benches at tt, printing the CLK
frequency, the READY time and the supply current:

    make run

The tests build everything from source, run the Python tests and run `signoff run` on every
configuration in signoff/:

    make test

Both install the Python packages they import (numpy, pytest) from PyPI. They need the chip
machine's tools on PATH: ngspice 45, xschem, Yosys, Magic, netgen and `signoff`, with sky130A
under PDK_ROOT.

Runs kept outside CI, with their results in doc/design_notes.rst:

| Target | What it runs |
|---|---|
| make crossings | each block's shortest bench at the crossings of the ranges, and the wake bench at ss and ff, 1.6 V, 70 C |
| make codes | the core bench at codes 000 and 111, tt |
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
| synth/, scripts/seq2spice.py | Yosys mapping to sky130_fd_sc_hd and the SPICE netlist of the sequencer |
| benches/ | ngspice testbenches |
| layout/ | Magic scripts of the drawn bias and core |
| sictock_measure/ | period, duty, READY, drift, line, supply, core, modes and jitter measurements run as post scripts, and the start-up bench's command |
| tests/ | tests of the measurements and of the sequencer netlister; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list; signoff/once the runs kept outside CI |
| doc/ | the design review and the design notes |
