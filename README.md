# Sictock

Sictock is an always-on wake-up timer for a wearable medical sensor chip, built as a SKY130
hard macro. It delivers an 8 kHz clock (CLK) from a 16 kHz current-mode relaxation
oscillator, draws at most 120 nA from one 1.8 V supply, and has a power-down pin (PD) and a
READY flag. One bias current IB from a resistorless self-biased reference feeds the PTAT
reference pair, the current-mode comparator and the timing capacitor, so the period rests on
mobility and a PTAT ratio rather than on a resistor. The oscillator follows U. Denier,
"Analysis and Design of an Ultralow-Power CMOS Relaxation Oscillator", IEEE Transactions on
Circuits and Systems I, August 2010, sections II and III.

This is the first cut: every block is at transistor level, and the whole macro runs in
ngspice at the three corners. Nothing is drawn yet.

## Block diagram

```
 VDD ──┬───────────────┬────────────────┬───────────────┬──────────────┐
       │               │                │               │              │
 CODE ─▶ sictock_bias  ├─ vbp, kick ───▶│ sictock_core  │              │
 PD ───▶ IB, J N       │                │ ref pair,     │              │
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
| PD | input | high stops every block; must be high while VDD ramps |
| CODE2..CODE0 | input | loop-gain code, static, nominal 100 |
| CLK | output | 8 kHz, 50% duty, low until READY |
| READY | output | rises on the eighth osc edge after PD falls |

## Results

All figures are from the schematics (no layout is drawn yet). The run that made each is
named in the last column. Rows that are not met stand in signoff/pending with their best
figure.

RESULTS_TABLE

## Use

The main job builds the netlists and runs the wake and supply benches at tt, printing the CLK
frequency, the READY time and the supply current:

    make run

The tests build everything from source, run the Python tests and run `signoff run` on every
configuration in signoff/:

    make test

Both install the Python packages they import (numpy, pytest) from PyPI. They need the chip
machine's tools on PATH: ngspice 45, xschem, Yosys, and `signoff`, with sky130A under
PDK_ROOT.

`signoff` is the project's sign-off command and a tool this project needs. Its last line is
its verdict, and only SIGNOFF PASS is signed off. This first cut ends SIGNOFF OPEN: what is
not met or not built yet is listed in signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/src/*.cir | device lists of the five leaf cells, with the reason for each size |
| xschem/*.sch | the leaf cells as xschem schematics, typed out from xschem/src by scripts/spice2sch.py |
| spice/sictock.spice | the macro top, hand-written |
| rtl/sictock_seq.sv | the wake-up sequencer |
| synth/, scripts/seq2spice.py | Yosys mapping to sky130_fd_sc_hd and the SPICE netlist of the sequencer |
| benches/ | ngspice testbenches, one for each bench of the plan |
| sictock_measure/ | period, duty, READY, drift, line, supply, core and jitter measurements run as post scripts |
| tests/ | tests of the measurements and of the sequencer netlister; tests/cases holds their inputs |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
