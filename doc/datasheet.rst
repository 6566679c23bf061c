Sictock wake-up timer
=====================

Sictock is an always-on wake-up timer for SKY130, delivered as a hard macro for a wearable
sensor chip. It gives an 8 kHz clock (CLK) from a 16 kHz current-mode relaxation oscillator,
draws about 69 nA from a single 1.6 to 2.0 V supply, and has a power-down input (PD) and a
READY flag. There is no resistor in the timing path. One bias current IB from a resistorless
self-biased reference charges the timing capacitor, biases the comparator and sets the PTAT
reference VREF, so the period C VREF / IB rests on mobility and a PTAT ratio.

Block diagram
-------------

::

   VDD ──┬─────────────────┬────────────────────┬──────────────────────────┐
         │                 │                    │                          │
     LG ─▶ sictock_bias ───┼─ vbp, kick ───────▶ sictock_core ◀─ FT      │
   PD ──▶ sictock_pdfilt ──▶ pdi, pdib to every block (reference pair,    │
         │                 │                     comparator, first gate,   │
         │                 └─ vbp, vbn ─┐        MIM capacitor, reset)     │
         │                              ▼         │ trip_b      ▲ rst      │
         │                  sictock_vreg          ▼             │          │
         │                  (replica gate) ─vdig─▶ sictock_clkgen (RS latch,
         │                                        minimum width, pulse gates)
         │                                          │ pulse, pulse_b       │
         │                                          ▼                      │
         │                                   sictock_lshift (vdig to VDD) ─┘
         │                                          │ osc, 16 kHz
         │                                          ▼
         └─────────────────────────────────▶ sictock_seq ──▶ READY, CLK (8 kHz)

The reference (sictock_bias) and the oscillator core (sictock_core) are drawn and extracted.
The regulator, clock-form generator, level shifter and PD filter are schematics with
estimated wire loads, and the sequencer is the Yosys netlist of rtl/sictock_seq.sv on the
kit's standard cells, simulated from their extracted layouts.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.6 to 2.0 V
   * - VSS
     - ground
     -
   * - PD
     - input
     - Power-down, active high. Filtered before every block (see Power-down).
   * - LG3 to LG0
     - input
     - Loop-gain trim of the reference, static, changed only in power-down. Nominal 1000
       (8).
   * - FT7 to FT0
     - input
     - Frequency trim of the timing capacitor, static, changed only in power-down. Nominal
       in benches/trim.inc (see Trim pins).
   * - CLK
     - output
     - 8 kHz, 50% duty. Low until READY.
   * - READY
     - output
     - High from the eighth oscillator cycle after a PD release or a supply ramp with PD
       low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.6
     - 1.8
     - 2.0
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - CLK and READY load (as simulated)
     -
     - one inv_1 and 50 fF
     -
     - 
   * - PD, LG and FT drive (as simulated)
     -
     - inv_2 from VDD
     -
     -

Electrical characteristics
--------------------------

The table and the plots below come from one run of ``make test`` (the CI check) on a clean
clone of commit 9ee4167, on 2026-12-25, at the nominal codes, from whose output ``make
datasheet`` wrote them (scripts/datasheet.py). The macro rows simulate the whole macro with the drawn
bias and core extracted, the regulator, clock-form generator, level shifter and PD filter as
schematics, and the sequencer's netlist on the kit's extracted cells. The start-up rows
simulate the extracted bias with its real loads. The model row compares the Verilog-A model
with that macro.

.. include:: datasheet_table.rst

The minimum and maximum are taken over the five corners of the table below. The typical
figure is at tt. A single entry means the specification sets the figure at tt alone. The
netlist column says what was simulated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.6 V
     - 0 C
     - capacitance high
   * - ff_hot
     - ff
     - 2.0 V
     - 70 C
     - capacitance low
   * - sf_cold
     - sf
     - 1.6 V
     - 0 C
     - typical
   * - fs_hot
     - fs
     - 2.0 V
     - 70 C
     - typical

The spread of CLK over the corners comes from the MIM capacitor's corner (about 11% high at
ss_cold and low at ff_hot) and from IB, which follows process and temperature. The
temperature slope is nearly the same at every corner.

.. figure:: datasheet_drift.png

   CLK against temperature at the five process corners, each at its own supply (drift
   bench).

.. figure:: datasheet_line.png

   CLK against VDD at the five corners, each at its own temperature (line bench).

.. figure:: datasheet_mismatch.png

   CLK of the fixed-seed mismatch samples at tt, nominal code, untrimmed (mismatch bench).

Wake-up sequence
----------------

While PD is high every block is off, the timing capacitor is held discharged and the
sequencer is reset. When PD falls, the reference starts through its kick, and the core is
held for a few microseconds more (hold) so that nothing charges the capacitor before the bias
has settled. The core then runs, and the sequencer counts rising osc edges. READY rises on
the eighth edge, and CLK toggles on every osc edge after it, so it is an exact divide-by-two
and its first period is within 0.2% of the settled one. A supply ramp with PD held low gives
the same sequence, counted from the start-up.

.. figure:: datasheet_wake.png

   Wake bench at tt: VDD ramps with PD high, PD is released, and VC, osc, READY and CLK
   follow.

Power-down
----------

PD passes the filter cell sictock_pdfilt before any block. A PD pulse shorter than 0.7 us is
ignored at every corner, so READY stays high and no CLK period moves. A pulse of 1.3 us or
more restarts the macro at every corner, holding every block in power-down for at least
3.8 us, and READY then comes on the eighth full charge. Between the two widths the outcome
depends on the corner, but it is always one of the two. In power-down the macro draws about
0.38 nA at tt.

Restarts
--------

Three things restart the macro: a PD release, a supply ramp or a return of the supply after
a dip with PD low, and a stop of the reference into its zero-current state with the supply
steady. A stop that leaves vbn charged, such as vbp alone held at VDD for 5 us, is not
re-armed: the kick does not fire, and the clock stays stopped for longer than 500 us with
READY high. A self-biased
reference also has a state with no current, and a disturbance that takes IB to zero could
leave it there. In that state the re-arm device of the start-up lifts its memory and the
kick fires within a few microseconds, and the bias is back within 2% of its current 87 to
431 us later at LG 0 over the five corners (restart bench, bias extracted, alone with its
loads). The kick also holds the core and resets the sequencer, as at a supply ramp, so READY
falls and then follows eight full charges. That last step was not simulated on the whole
macro from the dead state.

Trim pins
---------

LG3..LG0 set the loop gain of the reference: N = 17 + LG units of its NMOS mirror, so IB,
the frequency and the temperature drift move with the code. At tt the least drift is at
LG 11, three codes above the nominal LG = 1000 (8) (table below). FT7..FT0 add units of one MIM cell to the timing capacitor: FT6..FT0
switch 64 to 1 units, FT7 a coarse group and a second set of fine units, so CLK spans 0.55 to
1.5 times its nominal value with no step above 0.7%. Both are static pins, changed only in
power-down. Every figure of this datasheet is at the nominal codes, untrimmed. The
two-temperature production read that sets LG and FT for a part is not part of this release.

The tables below are ``make trim_table``: CLK at 0, 27 and 70 C at every LG code (nominal
FT), and CLK at 27 C against FT (nominal LG), on the macro at tt with the bias and core
extracted. The slope is the end-point slope from 0 to 70 C over the 27 C frequency, and the
drift is the box method's.

.. include:: datasheet_trim.rst

Verilog-A model
---------------

The oscillator has an event-free Verilog-A model, model/sictock_osc.va, which ``make model``
compiles with OpenVAF into build/model/sictock_osc.osdi. Load it in ngspice with
``pre_osdi`` and instantiate it as ``Nosc vdd vss pd osc sictock_osc`` with a
``.model sictock_osc sictock_osc``. pd is a logic-level input that holds the oscillator
reset while high, and osc swings from vss to vdd with one pulse a charge of C. The default
parameters are the tt values. The model is continuous: the timing capacitor, the
comparator node vcomp, the comparator gate, vref and the pair gate are its states, the latch
is a bistable smooth step with hysteresis, and the reset has its own conductance and minimum
width. osc is the 16 kHz oscillator, so CLK is half its frequency.

The model bench takes every parameter from block runs at the corner, on the extracted bias
and core: IB, VREF and the comparator's slope factors from the blocks at their operating
point, the trip, the reset width, the discharge and the running levels from the core and its
generator on a ramp of VC driven at IB / C, and the capacitances from the core's devices at
those levels. It then runs the model and the transistor macro, whose CLK alone it uses, and
compares CLK. The model's CLK is
within the model_agreement figure of the table above of the transistors' at every corner.
The bench fits the model at the LG and FT codes of its run, and fits the temperature terms
about the corner's own temperature, so the model is not yet meant to predict the drift.

Model set
---------

Every figure comes from the kit's continuous models (libs.tech/combined), which the
sign-off tool loads. With the kit's binned ngspice library (libs.tech/ngspice/sky130.lib.spice),
which an xschem testbench includes by default, the macro stalls in its first picoseconds when
powered up from 0 V (``make binned``). Simulate the macro with the continuous models.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - sictock_bias
     - 102.8 x 121.4 um
     - 12,508 um2
   * - sictock_core
     - 253.6 x 80.0 um
     - 20,298 um2

.. figure:: sictock_bias.png

   The reference, drawn in Magic (``make plots``).

.. figure:: sictock_core.png

   The oscillator core (``make plots``).

Both cells are free of DRC errors in Magic and in the kit's KLayout deck, and match their
schematics in netgen. The macro's own layout, with the regulator, clock-form generator,
level shifter, PD filter and sequencer, is not drawn yet.
