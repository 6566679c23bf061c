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

Every figure below is from the schematics, simulated in ngspice 45 by `signoff run
signoff/sictock.toml` on commit 9075d3e (the full sign-off run of 2026-12-24), at the corner
named. None is from an extracted layout or from the model, which do not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| CLK frequency | 7.2 to 8.8 kHz at tt | 8.39 kHz | 6.53 kHz | 10.57 kHz | wake |
| CLK duty | 45 to 55% | 50.0% | 50.0% | 50.0% | wake |
| READY after release, later of two releases | at most 1000 us | 417 us | 547 us | 327 us | wake |
| First CLK period against settled | at most 5% | 0.033% | 0.028% | 0.029% | wake |
| Drift over 0 to 70 C, box method | at most 1000 ppm/C (stretch 500) | 286 | 380 | 75 | drift |
| Line sensitivity, steeper 0.2 V segment | at most 5 %/V | 1.11 | 1.55 | 2.01 | line |
| Mismatch sigma over mean, 30 samples | at most 10% | 3.1% | | | mismatch |
| Supply current running | at most 120 nA (stretch 60) | 71.7 nA | | | supply |
| Supply current in power-down | at most 3 nA | 0.32 nA | | | supply |
| Regulator phase margin | at least 60 deg | 85.3 | 85.4 | 85.2 | regulator |
| Bias start-up to 2% | at most 500 us | 218 us | 277 us | 171 us | startup |
| Start-up circuit current once running | at most 0.05 nA | 0.0019 | 0.0016 | 0.0039 | startup |
| Period jitter, an estimate from .noise | none (stretch) | 1472 ppm | | | jitter |
| Osc edges per full charge | exactly 1 | 1 | 1 | 1 | wake |
| Full charges from release to READY | exactly 8 | 8 | 8 | 8 | wake |
| VDIG dip in a settled cycle | at most 5% | 2.7% | 2.4% | 3.2% | wake |
| Reset pulses per core cycle | exactly 1 | 1 | 1 | 1 | core |
| VC at the start of a ramp | at most 2.5 mV | 0.65 mV | 0.71 mV | 0.85 mV | core |
| First gate's trip above VREF | at least 236 mV | 481 mV | 533 mV | 408 mV | core |

The last six rows are the project's own (design review, DR1, DR5, DR7 and DR9). The rows of
the model, the sequencer's bench and its flow have no bench yet and are open, as are the
layout, the planted faults and the crossing runs (signoff/pending). The supply current
misses the 60 nA stretch row because IB runs at twice the plan's current so that the bias
settles in time (doc/design_notes.rst).

The whole sign-off run took 7 min 18 s on 8 cores (38 min 49 s of CPU). Within it, one wake
run of 3.3 ms took 335 s at tt, 304 s at ss_cold and 436 s at ff_hot, and one mismatch sample
of 0.6 ms took about 12 s.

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
