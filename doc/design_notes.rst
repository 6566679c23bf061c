Design notes
============

These notes keep each design failure met while building Sictock, with its cause and the
fix, and the CPU times that size the benches. Figures name the run that made them and say
whether the bias and core were simulated from their schematics or their extracted layouts.
The regulator, clock-form generator, level shifter and PD filter are schematics everywhere.
"Work deck" means a deck outside the repository that was run once while designing.

Changes to the plan
-------------------

The design departs from the plan in the places below. Each follows from a failure in these
notes.

- The first gate on vcomp sits in the core, as a small nfet to VSS loaded by about 2 IB
  from vbp. Its output trip_b goes to the clock-form generator. The core's ports are
  VDD VSS PD PDB vbp rst trip_b kick run, and the generator's are
  vdig VSS PD trip_b rst pulse pulse_b.
- The regulator senses vdig at its own port fb, tied to vdig in the macro top.
- The bias brings out its start-up kick (port kick). The core stretches it to hold its ramp
  at release, and gives run, which keeps the level shifter (ports VDD VSS PD run in in_b out)
  quiet until the logic rail is up.
- IB is about 5.4 nA at tt, 27 C, twice the plan's. C is four MIM units of 15.73 um a side,
  1.98 pF drawn, with about 0.11 pF more between the plates in Magic's extraction.
- The start-up memory (idle) has its capacitor to VDD, so a supply event with PD low ends in
  a kick, and the sequencer is reset by the inverse of the core's run.
- PD reaches every block through the filter cell sictock_pdfilt.
- Every copy of IB outside the bias is a 36 um2 unit (W=3, L=12) in place of 100 um2.
- The comparator's overhead is 22 to 34% of the period, not 3 to 10%, and C is sized with it.

Core and clock-form generator
-----------------------------

- **First gate with its source on VREF.** The first gate on vcomp was an NMOS copy of MN13
  with its source on VREF, so its trip would equal VG13. At release vcomp rose before VG13,
  the gate worked as a source follower and lifted VREF to 1.1 V, because VREF is only held by
  MN11. Fix: the first gate's source is on VSS. It sits in the core, loaded by a PMOS source
  from vbp, and its output trip_b goes to the clock-form generator.
- **Stacked first gate with a diode.** A second try put a diode under the first gate to lift
  its trip. Its low level was the diode's 0.5 V, which is no logic level. Fix: one small
  device (W=0.42, L=0.5) with a 2 IB pull-up.
- **Pair gate charged by IB alone.** After release the pair gate (25 units) took about
  250 us to reach its level, and VREF and the first periods were wrong meanwhile (core work
  deck, tt). This is the second review's first case. Fix: MIM capacitors from PDB to the
  pair gate and to VG13 lift both near their levels when PDB rises. PD clamps both to VSS,
  so every release starts from the same charge.
- **Comparator overhead.** The period came out 98 us where C VREF / IB gave about 60 us
  (core work deck, tt, C = 1.38 pF). The current-mode comparator leaves VC rising as
  Ut ln(1 + t / tau) past its balance point, with tau = C Ut / IB, and vcomp must charge its
  own capacitance to the trip. Since VREF is only about 4 Ut, this takes 25 to 30% of the
  period whatever C is. The core bench prints it as overhead_pct. Fix: C is sized from the
  whole period, and the first gate's gate area was cut to keep vcomp light.
- **Charge dumped into C at release.** The bias kick drives vbp far down for a few
  microseconds, and the charging source dumped about 1.5 C VREF into C before the first
  ramp, so the first osc edge came 3.8 us after release at tt and READY followed seven real
  charges (wake bench, tt, found by the review of the changes). The wake bench's charge
  count had passed it, because the dump rose from 0 to the peak. A first fix took a flag
  from the start-up's memory node, but that node reaches VDD within the kick itself, since
  the kick drives its charger too, so the dump stayed. A second held VC while the kick was
  on, but vbp stays low for about 2 us after the kick, and the dump moved there. Fix: the
  bias brings out its kick node, the core stretches it by about 4 us (a stack of five long
  pfets into 0.4 pF) into hold, and holds VC and vcomp at VSS while hold is high. The wake
  bench now counts a charge only if its rise takes at least a tenth of a settled ramp,
  which a dump (3.4 us against 60 us) does not. The ramps just after release, while IB
  still overshoots, are genuine cycles and count.
- **Pulse while the logic rail ramps.** With the dump gone, an osc edge still came 5.8 us
  after release at ss_cold (kick work deck). The kick's surge brings vdig up in about 2 us,
  and below the pfet threshold (near 1 V at ss_cold) the generator's nodes float, so
  pulse rose with vdig while pulse_b stayed low. Two fixes: the minimum-width node of that
  generator rested low, as the powered-down rail does, so it needed no pull-up to follow the
  ramp (the RS latch below rests it at vdig, and the same releases pass), and
  the core gives run, the inverse of hold (which covers PD too), which cuts the level
  shifter's set input off until vdig is up. The first edge now comes 31, 46 and 22 us after
  release at tt, ss_cold and ff_hot, each after a genuine ramp (kick work deck). That is far
  beyond the flip-flops' reset recovery, so the release still needs no synchroniser.
- **108 nA in power-down.** The first version of run pulled the stretch node low in
  power-down, against the pfet stack whose gates (the kick) are low then, and the macro drew
  108 nA with PD high (first full sign-off run). Fix: run is a NOR of hold and PD, and the
  stretch node rests high in power-down as the stack wants.
- **vdig dip over 5% at ff_hot.** The reset-stretch device's 3.4 um2 gate moved from the
  receiver's starved output to a node driven from vdig, and the dip at ff_hot rose from 4.6
  to 5.5% (first full sign-off run). Fix: that device is W=0.42, L=2, and the regulator's
  MOS capacitor grew from 168 to 252 um2, which the 4 IB tail still slews up in time now
  that IB is twice the plan's.
- **Clock-form generator leakage.** Output stages at L=0.15 leaked about 4.5 nA from vdig at
  ff_hot, which the regulator had to source (regulator work deck). Fix: L=0.5 throughout.
- **Switched charge on vdig.** A MOS load on the minimum-width node made the generator draw
  1.35 nA from vdig (core work deck, tt). The slow rise of trip_b already holds the reset for
  about 1.5 us, far longer than the discharge of C, so the load was removed (0.94 nA).

RS latch
~~~~~~~~

The clock-form generator sictock_clkgen is an RS latch on vdig. Its output rst drives the
reset switch MN16A/B, and pulse and pulse_b are buffered from its other side for the level
shifter.

.. list-table::
   :header-rows: 1

   * - Net
     - Function
   * - tripped
     - set input, high while trip_b is below the receiver's threshold, that is while vcomp
       is above the trip of the first gate MN17
   * - released
     - inverse of tripped, high once trip_b reports vcomp low again
   * - width
     - minimum-width node, at vdig while the latch is reset, carried near VSS when it sets
       and recharged over the minimum width
   * - rst, rst_b
     - the latch (Q and its inverse)

The latch is two gates, rst_b = NOR(tripped, rst) and rst = NOR(PD, released AND width,
rst_b). A trip sets it: tripped rises, released falls, rst_b falls and rst rises. pulse
follows rst_b through one inverter and strobe through a second, so strobe falls after the
clamp MP11 has turned off and carries width down to about 0.23 V through the 3 x 3 um MIM
capacitor C4. A stack of three always-on pfets (MP12A to MP12C, W=0.42, L=10) then
recharges width. The latch resets once width has passed the reset term's threshold and
released is high, so the reset lasts the longer of the minimum width and the return of
trip_b. PD holds rst low.

While C charges, released and width are both high, so the reset term holds the latch and it
has one stable state. Its memory is used only within the reset: when trip_b returns before
the minimum width has passed, the latch keeps rst high until width is up. No gate draws static
current in either state, and the stack conducts only while width is below vdig. For the
model, the latch sets when vcomp passes the first gate's trip (VREF plus the core bench's
trip_minus_vref_mv) and resets when trip_b has returned and the minimum width has passed.

The minimum width was sized on a work deck that holds vdig at its running level at each
corner (1.12, 1.235 and 0.953 V), loads rst with the core's reset switch and 1.94 pF charged
to 170 mV with 5 nA into it, and pulls trip_b low for 120 ns (200 ns at ff_hot), so the
reset lasts exactly the minimum width. The timer's pfets and the reset switch both take
their drive from vdig, so the two move together across the corners, and the minimum width
stays about 1.25 times the time the switch needs to bring VC to 0.1 mV. The reset in the
running core is set by the return of trip_b and is unchanged by the latch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - minimum width (work deck)
     - 192 ns
     - 157 ns
     - 315 ns
   * - VC from 170 mV to 0.1 mV through MN16A/B (work deck)
     - 155 ns
     - 122 ns
     - 252 ns
   * - VC when the minimum width ends (work deck)
     - -0.10 mV
     - -0.22 mV
     - +0.10 mV
   * - reset width in the core bench, mean of the settled cycles
     - 1.06 us
     - 1.25 us
     - 0.86 us
   * - charge drawn from vdig per cycle (work deck)
     - 70 fC
     - 83 fC
     - 55 fC

On the same work deck the former generator (a receiver, a stretcher and a NOR) held the
reset for only 56, 88 and 33 ns and left VC at 13.8, 0.17 and 85 mV, which is the review's
case FC3. It drew 57, 64 and 44 fC per cycle, so the latch costs 11 to 19 fC more, about
0.2 nA at tt. The supply bench reads 0.6 nA more (below).

The latch changes little in the running macro. The former generator's core figures were run
on the commit before the latch, and its other figures are those of the full run of d1fa639.
The latch's figures in the table below are from single runs of ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Former generator
     - RS latch
     - Run
   * - core period, tt, ss_cold, ff_hot
     - 62.96, 76.46, 51.92 us
     - 62.90, 76.45, 51.89 us
     - ``signoff sim signoff/sictock.toml core --corner CORNER``
   * - VC at the ramp start, tt, ss_cold, ff_hot
     - 0.94, 1.10, 0.52 mV
     - 0.71, 1.10, 0.76 mV
     - same
   * - CLK at tt
     - 7.961 kHz
     - 7.965 kHz
     - ``signoff sim signoff/sictock.toml wake --corner tt``
   * - READY at tt
     - 455.7 us
     - 455.5 us
     - wake bench, tt
   * - CLK at ss_cold and fs_hot
     - 6.541 and 7.993 kHz
     - 6.544 and 8.000 kHz
     - wake bench, ss_cold and fs_hot
   * - vdig dip, tt, ss_cold and fs_hot
     - 2.77, 2.51 and 3.19%
     - 3.60, 3.54 and 3.95%
     - wake bench
   * - regulator phase margin, tt
     - 84.91 deg
     - 85.17 deg
     - ``signoff sim signoff/sictock.toml regulator --corner tt``
   * - supply current, tt
     - 72.89 nA
     - 73.47 nA
     - ``signoff sim signoff/sictock.toml supply --corner tt``
   * - PD pulses at tt, first CLK period and VC step
     - 0.062% and 2.21 mV
     - 0.062% and 2.21 mV
     - ``signoff sim signoff/sictock.toml modes_pulse --corner tt``

Failures met while building it:

- **Latch flipped within one time step.** In the first cut width rested low and rose after
  rst, so the reset term was off through the ramp and the latch was bistable there. The core
  bench at ss_cold gave no figures (``signoff sim signoff/sictock.toml core --corner
  ss_cold``): in one 71 ns step across a trip the solution moved the latch to its set state
  before tripped had risen, rst rose and fell, rose again 140 ns later, and the osc edge fell
  in the same step as the trip. The same deck with a 20 ns maximum step gave one reset per
  cycle, so the flip was numerical. The benches on benches/running.inc keep ngspice's
  default charge tolerance of 10 fC, more than the latch's nodes hold, so such a step is
  accepted. Fix: width rests at vdig and the latch sets it low, so the reset term holds the
  latch through the whole ramp and only the reset state is stable there.
- **Minimum width near the return of trip_b.** With one W=0.42, L=20 pfet and a 4 x 4 um C4
  the minimum width was 377, 296 and 664 ns at tt, ss_cold and ff_hot (work deck), and at
  ff_hot width and released rose together 0.88 us after the set (core work deck), so the
  timer was about to add to the period there, probably because the long device's threshold
  moves more with the corner than vdig does. Fix: L=10 units, 241, 190 and 418 ns.
- **vdig dip.** Recharging width took about 36 fC from vdig in each reset, and strobe's fast
  rise at the reset's end took another step before the clamp returned it, so the dip rose
  from 2.77 to 4.39% at tt and from 3.19 to 4.86% at fs_hot (wake bench). Fix: C4 of 3 x 3 um,
  the reset NOR's pfets at W=0.84 so less gate hangs on width, the timer as three L=10 pfets
  in series, and a weak strobe pull-up (W=0.42, L=2). The dip is 3.60% at tt, 3.54% at
  ss_cold and 3.95% at fs_hot (wake bench).

Core layout
~~~~~~~~~~~

The core is drawn by layout/sictock_core.tcl and checked by its own configuration,
signoff/core.toml, which passes DRC (Magic and the kit's KLayout deck), netgen LVS and the
reset row on the extracted netlist at the five corners. With the FT array the cell is
20,298 um2 (the first cut's core was 10,704 um2). Its wire-load estimates have left the schematic.

- The unit sources from vbp sit in one PMOS row along the top edge of the cell, which must
  abut the bias's PMOS array: a dummy, MP11, MP14A, MP14C, MP14D, MP14B, MP13, MP17 and a
  dummy. The charging source is the common-centroid sequence A C D B. The kick-stretch stack
  and the logic pfets form a second row in the same n-well and guard ring.
- The reference pair is a 7 by 7 array of the W=2, L=10 unit in a p+ guard ring, with MN11 at
  the centre, the 24 MN12 units around it and 24 dummies on the outer ring. MN13 and MN14 sit
  side by side between two dummies in a guard ring of their own above it.
- The FT units are one hand-drawn MIM cell repeated in a 16-row array east of the fixed
  capacitor, one metal3 plate a bit, each column's top plates on one thin metal4 strip. The
  switch pairs stand under their columns, and the FT and AND-gate tracks and the AND gates
  lie above them. The reset switch MN16A/B has its own tap ring over the fixed capacitor's
  VSS plate.
- vcomp is one straight metal2 line from MN14's drain through MN19's drain to the charging
  source, with a short tap on the channel to MN17's gate (7.8 fF extracted).
- Every port is labelled on metal, and so are vc, vref, vcomp, g, vg13 and cs, which the
  benches probe by name.

Failures met while drawing it:

- **Gate mesh broken into columns.** The first script tied the gates of the reference pair
  only between rows of the same column, so LVS found five g nets (``signoff extract
  signoff/core.toml``). Fix: one metal1 strip across the whole array between each pair of
  active rows, clear of the diffusion strips.
- **Stale GDS after a script error.** A Tcl error in the script left the previous GDS in
  build/layout, and ``make layout`` reported success because it only checks that the file
  exists. Fix: the script deletes its GDS before it draws.
- **trip_b coupled to run and PDB.** On adjacent tracks 0.5 um apart, trip_b carried
  10.3 fF to run and 10.6 fF to PDB in the extracted netlist. Fix: a free track on either
  side of it, which brings each below 1 fF.
- **MIM bottom plates too close.** C2 and C3 share PDB but their bottom plates sat 1.0 um
  apart, under capm.2b (1.2 um) and capm.11 (1.34 um). Fix: 2.0 um.
- **Metal3 minimum area.** The vbp and rst tracks have one pin each, and their via pads alone
  fell under 0.24 um2. Fix: every track is at least 1 um long.
- **Row met only on the schematic.** With the other blocks listed as cells with no layout,
  signoff simulated the extracted core but judged the row "met on the schematic" and failed
  it. Fix: signoff/core.toml lists the core alone and includes the other blocks' netlists
  and the kit's standard-cell SPICE through ``[spice] include``. ngspice keeps the first
  definition of a subcircuit, so in that configuration the PD and run inverters and the
  bench's drivers come from the kit's SPICE, not from their extracted layout.
- **MIM plate parasitic.** Magic extracts 23.3 fF between the plates of one 16 x 16 um
  cap_mim_m3_1 as wiring, on top of the device (a single unit extracted alone, work deck).
  Most of it is the metal4-to-metal3 overlap counted through the capacitor's top plate,
  which lies between the two at the metal4's potential and shields them in silicon, so it
  is probably an artefact of the extraction rules. With the four units it adds about 4.5%
  to C. With 16 um units the period at tt was 60.07 us on the schematic with its wire
  estimates and 63.92 us on the extracted core (core bench, tt). Fix: the units are
  15.73 um a side, which gives 62.52 us on the extracted core (CLK 8.00 kHz) and 57.93 us
  on the schematic. If the overlap term is dropped, the units must grow by about 2% a side.

- **CLK 11% low on the first extracted FT array.** With 2.12 um units and 14.2 um fixed
  squares the core period was 63.45 us on the schematic and 70.22 us extracted, CLK 7.13
  kHz at FT 109 (core and ft benches, tt). Magic counts metal4 over a MIM plate as wiring,
  up to 0.8 fF a unit, and the fine plates' traces and the switch fingers loaded the off
  units more. Fix: 0.6 um top-plate contacts and 0.4 um metal4 strips (vc wiring 357 to
  237 fF), and the capacitors resized on the extracted core.
- **Carry step 0.713%.** At FT 127 all fine plates are on and at 128 all are off, and the off
  fine plates, with their longer metal3 traces, loaded vc by about one unit more than the
  off coarse plate, so the step from 127 to 128 was 2.2 units (ft bench, tt, extracted).
  Fix: the coarse group has 127 units.
- **FT range at ff_hot.** With 11.8 um fixed squares range_bottom was 1.497 and range_top
  0.567 at ff_hot (ft bench, extracted), because the comparator's overhead, a quarter of the
  period, does not scale with C and the MIM is 11% low there. Fix: less fixed capacitance
  and larger units.
- **Narrow FT switches.** With the switches narrowed for leakage (see Frequency trim) the
  off units loaded vc far less: CLK at FT 0 rose from 14.11 to 16.20 kHz and at FT 109 to
  8.72 kHz, the step from FT 0 to 1 was 0.665% and VC at the ramp start 2.41 mV at tt (ft
  bench, extracted), with no margin for the other corners. Fix: fixed squares of 12.5 um.
  The switch pairs now stand upright under their columns, and the cell shrank from 21,931
  to 20,298 um2.
- **Ramp start at sf_cold.** With MN16A at W=1.5, L=0.15, VC dipped to -2.54 mV as rst fell
  at sf_cold (ft bench, extracted). Fix: MN16A at W=0.75, which halves its channel charge:
  1.70 mV at sf_cold.
- **A via between grid points.** After the switch ring got shorter, a via1 at an AND gate's
  inverter landed between two 5 nm grid points, Magic rounded the pad and wrote no cut, and
  LVS found every NAND output open. Fix: the via procedure puts every centre on the 5 nm
  grid first.

Bias
----

- **Line 24 %/V.** The nfet unit moves about 11 %/V in weak inversion and MN3's drains
  followed VDD. Fix: an NMOS cascode on vg holds them near 0.25 V. Then MPj's drain still
  followed VDD (2.2 %/V). Fix: MPj as two parallel stacks of two units (1.16 %/V at tt).
- **Loop stuck after a 1 ms ramp.** The kick fired at about 0.9 V, the loop could not hold
  there, and its weak current kept the 0.2 pF memory node charged, so the kick never fired
  again. Fix: a 1 pF memory node, which a loop that weak cannot follow up a 1.8 V/ms ramp.
- **No operating point at ss.** A kick stack of W=0.42, L=20 nfets failed to converge, even
  with uic. Fix: W=0.5.
- **Slow settling, first cut.** With every device a 100 um2 unit, vbn carried about 6.6 pF
  and vbp 4.4 pF, each driven by a diode at IB inside a positive-feedback loop of gain 0.57.
  start_us was 1428, 1632 and 1216 us at tt, ss_cold and ff_hot (startup bench).
- **Slow settling, second cut.** The mirror units outside the bias became 36 um2 (W=3,
  L=12), MPd, MPj and MN4 were built as 2 x 2 of them, and the N mirror became 26 units of
  9 um2 at the nominal code, so MN3 has about MN4's area. start_us fell to 479, 613 and
  370 us. The loop's small-signal time constant was still about 136 us at tt, and the kick
  overshoots (IB 80 to 350 times its final value within 2 us), so the tail comes down from
  above: +47% 100 us after release, +7.5% at 300 us. The wake bench then gave a first CLK
  period 5.5% off at tt.
- **Unit current.** On this kit the W=3, L=12 unit carries 3.51 nA where the W=5, L=20 unit
  carried 2.54 nA at the same gate voltage, although W/L is the same. Fix: the bias's diodes
  are built from the new unit, so vbp and vbn stay the unit's gate voltages at IB.
- **Clamp on vbp during the kick (third attempt, rejected).** A switched pfet diode held vbp
  near 20 IB while the kick was on, so vbn and vg landed close to their levels. A single
  release at ss_cold settled in 54 us, but the landing moved by hundreds of microseconds for
  a 1 um change of width, the kick fired before a slow supply ramp ended (start_us 708, 763
  and 603 us), and PD did not reset the clamp, so a second release was slower than the first.
  The second cut was kept.
- **Twice the current (fourth attempt).** MN1 was cut from 12 to 6 segments and MN2 from 8 to
  4, so IB is 5.5 nA at tt where the plan had 2.5 nA. Every node of the loop then moves
  twice as fast for the same capacitance. start_us is 218 us at tt (startup bench). C was
  resized to 2.1 pF for the same period, and the macro draws about twice the current of the
  plan, still under half of the 120 nA limit. The inversion level of MN1 rose, so mi at the
  nominal code fell from 1.05 to 0.93, which suits the core: the frequency drift at tt fell
  from 360 to 136 ppm/C (drift bench, tt).
- **N as a ratio of two geometries.** The N units were W=1.5, L=6 and the vbn diode 2 x 2
  of W=3, L=12. At a gate voltage of 0.45 V the narrow unit carries 0.81 of the W=3, L=12
  unit's current, and a series pair of L=12 units carries 1.10 times half of one unit, so the
  nominal N of 26 acted as about 19 (device work deck, tt). Fix: the diode is one W=3, L=12
  unit and N is a count of the same unit, 19 at the nominal code. IB is 5.37 nA at tt against
  5.49 nA before, and 2.88 and 10.13 nA at codes 000 and 111 (startup bench, tt). The diode's
  gate area fell from 144 to 36 um2, yet the mismatch sigma stayed at 3.09% (mismatch bench,
  tt, 30 samples). The gate area on vbn rose from 378 to 720 um2, and the release start went
  from 218 to 255 us at tt (startup bench, tt). In the macro CLK moved from 8.39 to
  8.17 kHz, READY came 436 us after release, and the supply current is 72.6 nA (wake and
  supply benches, tt). The regulator's tail units on vbn
  now carry 6.7 nA each at tt against 6.2 nA before, because vbn is set by one unit while
  vbp is still set by a 2 x 2 stack.
- **No kick after a supply dip.** The start-up memory charged a 0.51 pF capacitor to VSS,
  and with PD low it discharged only through junctions. After a dip to 0.7 V for 1 ms the
  kick rose to only 54 mV when VDD returned, and the loop regrew from leakage, settling 776 us
  after the supply was back (supply work deck below, tt). Fix: the memory node idle has its
  capacitor to VDD, so every supply rise carries it up, and an N unit on vbn (MNrun) pulls it
  to VSS only while the loop runs. A skewed inverter reads idle, with its trip near the nfet
  threshold, and the NOR with PD gives kick as before. PD sets idle to VDD through a pfet,
  which re-arms the start-up at every release. Once the loop runs, idle sits at VSS and every
  start-up device is off or has no voltage across it.
- **Kick left unloaded.** The startup bench now loads each kick with a copy of the core's
  stretch stage (an nfet, five long pfets, the PD devices and the 0.4 pF node). With the new
  start-up, start_us is 257, 308 and 222 us and static_na 0.0046, 0.0035 and 0.0075 nA at
  tt, ss_cold and fs_hot (startup bench).
- **Device probes on the extracted bias.** The startup bench takes the start-up's current
  from device probes, which the extracted netlist renumbers, so the first sign-off of the
  drawn bias voided every run. Fix: one probe measure is tried first, and static_na is
  printed only when it succeeds, which it does on the schematic alone.

The supply work deck loads the bias as the startup bench does, kick included, holds PD low
at code 100, and drives three cells: VDD to 0 V for 10 us and back (5 us edges), a dip to
0.7 V for 1 ms and back (5 us edges), and a ramp from 0 V over 1 ms. The start is the last
2% crossing of IB after VDD is back. Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Work deck
     - tt
     - ss_cold
     - fs_hot
   * - Start after 0 V for 10 us
     - 254 us
     - 303 us
     - 219 us
   * - Start after 0.7 V for 1 ms
     - 253 us
     - 303 us
     - 218 us
   * - Start after the 1 ms ramp ends
     - settled before
     - 64 us
     - settled before
   * - idle as VDD returns from 0 V
     - 1.52 V
     - 1.46 V
     - 1.85 V
   * - idle as VDD returns from 0.7 V
     -
     - 0.87 V
     - 0.93 V

The same work deck on the extracted bias (the netlist of ``signoff run signoff/bias.toml``)
gave starts of 323, 322 and 154 us at ss_cold and 182, 181 and 80 us at fs_hot for the three
events, with idle at 0.78 and 1.05 V as VDD returned from 0.7 V.

A supply step inside the range must not restart a running loop. Stepping VDD from 1.6 to
2.0 V in 1 us at fs_hot lifted idle to 0.37 V, and kick stayed below 5 mV (work deck). A
faster or larger rise restarts the macro as a supply event does.

Layout
~~~~~~

The bias is drawn by layout/sictock_bias.tcl as rows of the kit's devices, each group in its
own guard ring, with one m2 track per net above each row, m1 stubs from every terminal, and
m3 trunks in a channel on the west side for nets that leave a row. The ports are labelled on
their trunks. From the north edge, which faces the core's PMOS row, the groups are:

- The PMOS diode, J and K as one row of eleven W=3, L=12 units, D J D J K J D J D between two
  dummies, in an n-tap ring.
- The small pfets (clamp, CODE inverters, the PD set of idle, detector and NOR).
- The 16 x 16 um MIM capacitor of the start-up memory.
- The N units and the vbn diode as a 3 x 13 array with the diode at its centre and every
  other unit in a pair about it, one dummy at each row end, in a p-tap ring.
- MN1 and MN2 segments interleaved in two rows of 1 2 1 2 1 between dummies.
- The small nfets (cascode, MNrun, CODE switches, clamps, detector, NOR and kick stack).

Dummies have gate, source and drain on their rail, so LVS drops them. The cell is 246.9 by
144.2 um (35,642 um2) with 1.87 pF of extracted wiring. ``signoff run signoff/bias.toml``
passes DRC in Magic and the kit's KLayout deck, the netgen match, and the start-up row on the
extracted netlist:

.. list-table::
   :header-rows: 1

   * - Extracted
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - start_us
     - 265
     - 328
     - 192
     - 301
     - 189
   * - ib_na
     - 5.37
     - 4.44
     - 6.71
     - 4.93
     - 6.10

Three DRC failures came up in the first drawn cut. The tap rings carried li only as wide as
their contacts (li.5), so each ring is now 1 um wide with li across it and its tap and m1
contacts on separate halves. The middle row of the N array sat more than 15 um from a tap
(LU.2), so a tap strip now runs between the rows of a ring. The MIM's bottom-plate via2 sat
under the capacitor (capm.8), and now sits beside it.

Regulator
---------

- **Replica at minimum length.** A pfet_01v8 at L=0.15 carries 2.5 nA at only 0.12 V at
  ff_hot, which is its leakage, so the replica set no voltage. Fix: both replica devices at
  L=0.5.
- **DC gain near 40 dB.** Lengthening the pair and mirror from L=4 to L=8 gained 2 dB. The
  nfet in weak inversion keeps gm/gds near 130. We accepted 40 dB.
- **Capacitor between dip and slew.** A larger MOS capacitor that holds the dip under 5%
  against the clock-form generator pushes the slew after release past 150 us at ss_cold.
  A pfet capacitor slewed faster but dipped as much.
- **No place to break the loop.** The OTA's inverting input was vdig inside the cell, so no
  bench could open the loop. Fix: the cell has a sense port (fb), tied to vdig in the macro
  top, and the regulator bench breaks the loop there with an inductor and a capacitor.

Level shifter and sequencer
---------------------------

- **Level shifter leakage.** Minimum-length inputs and output drew 0.25 nA idle at tt.
  Fix: L=0.3 (8 pA). Loads of L=2 switched more gate charge every cycle (1.23 nA average);
  L=1 brought it to 0.90 nA and still switches at ss_cold with vdig at 0.9 V.
- **Five reset inverters.** dfflibmap put a clkinv_1 before every flop's reset. Fix:
  opt_merge -share_all leaves one.
- **Flip-flops losing their state.** In the whole macro with microsecond steps the kit's
  dfrtp_1 changed state while osc was steady, so READY came on the fourth edge or never
  (wake work decks, tt). Neither gear with trtol=1 nor a 100 ns step cured it. Fix: the
  wake and supply benches run with reltol=1e-5, which counts correctly with 1 us steps.

Power-down and modes
--------------------

Every block takes PD through one conditioning cell, sictock_pdfilt, placed in the macro top
in place of the former PD inverter. The sequencer's reset follows through the core's run
(run = NOR(hold, pdi)), so it is conditioned as well.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply
   * - PD
     - the macro's PD pin
   * - pdi
     - conditioned power-down, high stops every block (PD input of each block)
   * - pdib
     - inverse of pdi (PDB input of the bias, core and regulator)

The cell has four stages, with no static current in either state:

- A filter node f, pulled up by a short pfet while PD is low and discharged through a stack
  of four long nfets (W=0.5, L=20) into 0.4 pF while PD is high. An nfet stack was chosen
  because its current moves less with the supply than a pfet's.
- A Schmitt trigger on f, whose output q rises once PD has been high for the filter time.
- A latch (AOI21 and the pdi driver) that sets pdi with q and holds it while a minimum-width
  timer runs. The timer charges 0.8 pF through five long pfets from the rise of pdi, and is
  emptied within nanoseconds once pdi falls.
- Drivers for pdi (about 0.2 pF of clamp gates) and pdib (about 0.8 pF, mostly the core's
  lift capacitors).

A pulse shorter than the filter time therefore reaches no block, and a longer one holds
every block in power-down for the longer of the pulse and the minimum width, counted from
the rise of pdi. The release is delayed only by the filter node's pull-up. The modes_filter
bench gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - shortest PD pulse passed, 0.1 us steps
     - 0.9 us
     - 1.3 us
     - 0.7 us
     - 1.0 us
     - 0.9 us
   * - minimum power-down width
     - 6.0 us
     - 11.1 us
     - 3.8 us
     - 9.3 us
     - 4.6 us
   * - delay from PD rise to pdi rise
     - 0.88 us
     - 1.27 us
     - 0.70 us
     - 0.99 us
     - 0.87 us
   * - delay from PD fall to pdi fall
     - 58 ns
     - 104 ns
     - 32 ns
     - 96 ns
     - 40 ns

The minimum width is sized from the clamps. With PD high on a running macro, mem, vbn, vg,
the pair gate, VG13, VC, kick_b and vdig are clamped within 0.3 us, and vbp, the slowest,
is within 2 mV of VDD 3 us after PD rises at ss_cold and 1 us at tt (clamp work deck). The
timer's pfet stack slows down with the clamps, so the width keeps a margin of three or more
at every corner. The filter row holds the shortest passed pulse between 0.4 and 3 us, so 300 ns
pulses are ignored and 3 us pulses restart at every corner, and the width row holds the
minimum width at 3 us or more.

The filter changes nothing in normal operation. At tt the wake bench gives CLK 8.336 kHz and
READY 420.8 us after release (8.336 kHz and 420.7 us before), and the supply bench 71.7 nA
running and 0.35 nA in power-down (71.7 and 0.32 nA before).

Mode-change benches
~~~~~~~~~~~~~~~~~~~

Each modes bench runs the whole macro through one kind of mode change and is judged by
sictock_measure.modes. The record starts from a defined state, either PD high at t=0 with a
release at 10 us or a supply ramp from 0 V with PD low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Record
     - CPU at tt
   * - modes_ramp
     - VDD ramp of 10 us, PD low
     - 1.2 ms
     - 124 s
   * - modes_slow
     - VDD ramp of 1 ms, PD low
     - 2.0 ms
     - 321 s
   * - modes_pulse
     - release, then PD pulses of 3, 30 and 300 ns with READY high, then one of 3 us
     - 2.25 ms
     - 312 s
   * - modes_cycle
     - release, then VDD to 0 V for 10 us with PD low
     - 2.05 ms
     - 249 s
   * - modes_dip
     - release, then VDD to 0.7 V for 1 ms with PD low
     - 3.05 ms
     - 128 s
   * - modes_filter
     - the filter cell alone, PD pulses of 0.2 to 3 us
     - 0.66 ms
     - 18 s

The CPU times are from single runs of ``signoff sim`` that shared the cores with up to three
others. The power cases cost 192 and 226 s (modes_cycle) and 89 and 242 s (modes_dip) at
ss_cold and fs_hot, and modes_ramp, modes_pulse and modes_slow 90, 180 and 107 s at ss_cold.
With the rows as written (ramps, pulses and the filter at five corners, the supply events at
two) the modes benches come to roughly 75 CPU-minutes, above the 60 that CI can spare.
Running modes_slow at tt, ss_cold and fs_hot only would bring them near 60.

The measurement finds the release or ramp, every PD pulse and every supply event in the
record. Each must either leave READY high, with the CLK period that holds it and the next
one within 5% of the settled period, or restart the macro. A restart must give READY on the
eighth full charge of C after the last fall of the sequencer's reset, each charge followed
by its own osc edge, and a first CLK period within 5%. The settled period is the mean of the
last two CLK periods, which must come after every checked period. A release or ramp must
restart. A record in which an event can be judged neither way gives no figures.

vc_step_mv covers the review's tenth case. It is the largest VC of either sign while the
core runs between the event and its last release (the last fall of the reset), and at that
release. While the reset holds the core, C is clamped and emptied again before the release,
so a surge then is not counted. A charge dumped after the release makes the first ramp too
fast to count as a full charge, so the charge count catches it. The limit of 10 mV is a
tenth of VREF and below the charge counter's discharged level (10% of a settled peak of 135
to 168 mV at ss_cold, tt and fs_hot). A ramp that starts from 10 mV still counts as a full
charge and still needs nine tenths of VREF before the comparator can trip, four times the
margin that the review found.

- **Step measured as a rise within 1 us.** The first definition took the largest rise of VC
  within 1 us before the first full charge. It read 26 mV at tt (modes_ramp, tt) because the
  first ramp after a start-up rises at about 12 mV/us while IB still overshoots, and the
  samples are up to 2 us apart. Fix: the step is VC while the core runs before its last
  release, as above. It reads 2.2 mV at tt and 1.4 mV at ss_cold.
- **Kick surge on a held C.** With hold high, the start-up's surge still lifts VC to 21.9 mV
  through the hold clamp (MN18K, W=0.42, L=4) about 14 us into a 10 us supply ramp
  (modes_ramp, tt). The clamp empties C again within 5 us, long before the release, so no
  figure moves. A wider clamp in the core would remove it.
- **Filter stack without an operating point.** The first filter stack of W=0.42, L=20 nfets
  gave no operating point at ss_cold (filter work deck), as the bias's kick stack did. Fix:
  W=0.5.
- **Event inside the first CLK period.** With the supply event at 700 us, the first CLK
  period after READY (563.9 us at ss_cold) was cut by the event and could not be measured
  (modes_cycle, ss_cold). Fix: supply events at 850 us, after the first CLK period at every
  corner, and the 3 us pulse at 1100 us. The short pulses may fall inside the first CLK
  period, which is then checked for both.
- **Slow ramp record too short.** With a 1 ms ramp at ss_cold the reset falls at 760 us
  (VDD at 1.2 V) and READY comes at 1342 us, so the two settled CLK periods did not fit in
  1.8 ms (modes_slow, ss_cold). Fix: a record of 2.0 ms.

- **Supply events (review case PC3).** After VDD falls to 0 V for 10 us with PD low, the
  macro restarts and READY comes on the eighth full charge at ss_cold and fs_hot, 554 and
  450 us after the supply is back (modes_cycle). A dip to 0.7 V for 1 ms, below the supply
  range, left READY high and the reset off at tt and ss_cold with the first cut's start-up.
  The core stopped during the dip, and after it the bias regrew from leakage, so no restart
  came (modes_dip, tt and ss_cold, before the start-up memory moved to VDD). With the memory
  node idle on its capacitor to VDD, the dip ends in a kick and a full restart: READY on the
  eighth full charge, 564.6 us after the supply is back at ss_cold and 462.1 us at tt, the
  first CLK period 0.045% and 0.061% off (modes_dip, ss_cold and tt, extracted bias and
  core). The dip rows are held at ss_cold and fs_hot.

Supply steps with PD low
~~~~~~~~~~~~~~~~~~~~~~~~

The PD pulse bench (modes_pulse) also steps VDD by 0.4 V in 100 ns with PD low while the
macro runs, holds it 20 us and steps back: up from 1.6 V at the 1.6 V corners, down from
2.0 V at the 2.0 V corners, and at tt from 1.6 to 2.0 V and back after a 10 us move from
1.8 to 1.6 V. step_wakes counts READY drops and step_period is the worst CLK period error
from the period that holds the step to the next one (design review RV4). The step has its
own two CLK periods, so a failure cannot show through a PD pulse's rows, and the record grew
from 2250 us first to 2520 us (12% more solver points at tt), with the short PD pulses 50 us
earlier, and then to 2680 us with the pulses back where they were, because READY at ss_cold
came later with the final core (see CPU time of the LG and FT design).

- **Lift capacitors on PDB.** READY stayed high, but step_period was 28.1% at tt and 11.7%
  at ff_hot, and 3.4% at ss_cold only because the step landed just after a reset
  (modes_pulse, schematics). The core's start-up lift capacitors, XC2 from the pair gate g
  and XC3 from VG13, had their bottom plates on PDB, which is VDD while the macro runs. A
  diagnosis deck at tt (work deck) showed vbp following VDD within 2 mV, so IB was not
  disturbed, but the down step took VREF from 128 to 15 mV with C part charged, so the
  comparator tripped at once, and VREF took 20 to 40 us to recover. Even the 20 mV/us move
  at tt puts XC2 dV/dt = 10 nA, about IB, into g. The start-up memory was not involved: the
  kick peaked at 19 mV. Fix: the plates are joined to PDB through a pfet (XMPlift) whose
  gate is run, so PDB's rise still lifts g and VG13 at a release or a supply ramp, and the
  plates float once the core runs. step_period was then 0.23% at tt, with every pulse row
  met (modes_pulse, tt, schematics), and on the extracted bias and core (with the 9.8 um
  fixed squares of that commit) 0.467% at tt and 0.795% at ff_hot, with every pulse row
  met and READY at 582.7 us in the wake bench at ss_cold.
- **Lift left half-way in power-down.** In power-down PDB and run are both low, so XMPlift
  lets the lift node down only to about a pfet threshold above VSS, and a release after a
  running period lifts g and VG13 by about half as much as a first power-up. The benches
  with a second release (wake, and the 3 us pulse of modes_pulse) still meet ready_time and
  the charge counts. A pull-down on the lift node in power-down would restore the full lift.
- **Held supply step.** modes_pulse returns the supply 20 us after its step, so the step and
  its return fall in one CLK period and largely cancel, which the README's sentence did not
  say. A review's deck outside the project, not rerun here, held the step for 150 us: a CLK
  period then moved by more than 5% at tt and ff_hot, with READY high. No bench of the
  project holds a step that long. The README says both.
- **Restart from a charged vbn.** The restart bench starts the bias alone from its exact
  zero-current state, vbn and vg at VSS. A stop that leaves vbn charged, such as vbp alone
  held at VDD for 5 us, keeps MNrun sinking the start-up memory while MPra lifts it only part
  way, under the detector's trip, so the kick does not fire and the loop regrows on its own
  gain with READY high. The circuit is unchanged; the README and the datasheet say which stop
  re-arms. The case was found by a review's deck outside the project and not rerun here, and
  no bench of the project drives it.
- **Frequency with the plates floating.** With the plates floating, XC3 no longer loads VG13
  while the core runs, each reset pulls the comparator gate further through MN14, and CLK at
  FT 109 rose from 8.000 to 8.173 kHz at tt (ft_point, extracted). The nominal FT code moved
  to 115, which gives 8.002 kHz (ft_point, tt, extracted, reltol 1e-4).

Benches
-------

- **Print step as maximum step.** With ``tran 20n`` ngspice limits its step to 20 ns, and the
  wake bench took 8 min 23 s for 3.3 ms at tt. With ``tran 1u`` and reltol=1e-5 it takes
  about 3 min 20 s per ms at tt (300 us in 60 s).
- **Temperature undone by reset.** The first lg_ends bench (LG 0 and 15 at 0, 27 and 70 C)
  called ``reset`` after ``option temp`` to take each alterparam, and every point ran at the
  corner's temperature: both ends printed a drift of exactly 0 (lg_ends, tt, schematics).
  Fix: one ``reset`` a code before the temperature loop, and the measurement refuses a code
  whose three frequencies are equal.
- **Trapezoidal ringing.** With the default method, logic nodes rang by a few millivolts at
  every step. The benches use gear.
- **Drift and line read at the default reltol.** The drift and line benches ran at ngspice's
  default reltol, where CLK read up to 0.25% off at a point, the size of what the two benches
  measure: the drift bench at ss_cold gave 91.0 ppm/C at the default and 136.3 ppm/C at
  reltol 1e-4, with 0 C at 6.4485 against 6.4324 kHz and 10 C below 0 C at the default only
  (``signoff sim signoff/sictock.toml drift --corner ss_cold``, bias and core extracted, before
  and after the change). Fix: both decks take the trim table's reltol of 1e-4. The run took
  129 s of CPU against 92 s at the default, so the two benches cost about 40% more. In the
  CI run of 9ee4167 (bias and core extracted) the drift was 104.2, 136.3, 78.57, 130.3 and 75.69 ppm/C and the line
  sensitivity 0.997, 1.203, 0.730, 1.146 and 0.907 %/V at tt, ss_cold, ff_hot, sf_cold and
  fs_hot, against 133.3, 91.0, 111.3, 158.6 and 91.0 ppm/C and 2.794, 1.270, 0.633, 1.773
  and 0.850 %/V at the default reltol in the run of bd33ddb, on the same circuit.

CPU time
--------

The full run of ``make test`` on a clean clone of commit d1fa639, with the bias and core
drawn, took 19 minutes on 8 cores, with signoff/bias.toml, signoff/core.toml and
signoff/sictock.toml run side by side. The spec check of signoff/sictock.toml alone took
1121 s. The figures below are the first cut's and were not measured again.

The cost of one simulated millisecond of the wake bench at ss_cold was measured before the
bench lengths were fixed: 85 s of CPU for 1 ms (first-cut bias, gear, trtol=1, reltol=1e-5,
``signoff sim`` of a 1 ms copy of the wake bench). The full sign-off run on commit 9075d3e
took 7 min 18 s on 8 cores and 38 min 49 s of CPU. Within it, each ngspice run is single
threaded:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - tt
     - ss_cold
     - ff_hot
   * - wake
     - 3.3 ms
     - 335 s
     - 304 s
     - 436 s
   * - supply
     - 2.1 ms
     - 175 s
     -
     -
   * - drift
     - 6 x 0.6 ms
     - 73 s
     - 57 s
     - 103 s
   * - line
     - 3 x 0.6 ms
     - 31 s
     - 26 s
     - 42 s
   * - mismatch, each of 30 samples
     - 0.6 ms
     - about 12 s
     -
     -
   * - core
     - 0.6 ms
     - 15 s
     - 8 s
     - 22 s

These are wall times read from each run folder's file times, for runs that shared the 8
cores with up to seven others. By the same reading the startup bench took 236 s at tt, 19 s
at ss_cold and 36 s at ff_hot, and the regulator and jitter runs 2 s or less.

CPU time of the LG and FT design
--------------------------------

The whole run of ``make test`` on a clean clone of commit bd33ddb took 49 minutes 29 seconds
on 8 cores and 329 CPU-minutes (user and system time of .ci/run), over the 200 CPU-minute
budget. ``python3 scripts/bench_times.py build/signoff/sictock/spec`` read the time of each
bench of signoff/sictock.toml from its run folders, in seconds (mismatch is the sum of its 30
samples). signoff/bias.toml took 9.1 CPU-minutes, signoff/core.toml 8.0 and the planted
faults 6.4.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot
     - fs_hot
     - sf_cold
     - ss_cold
     - tt
     - all, min
   * - drift
     - 277
     - 205
     - 219
     - 179
     - 249
     - 18.8
   * - flow
     - 
     - 
     - 
     - 
     - 64
     - 1.1
   * - ft
     - 301
     - 229
     - 255
     - 211
     - 235
     - 20.5
   * - jitter
     - 
     - 
     - 
     - 
     - 4
     - 0.1
   * - lg_ends
     - 
     - 
     - 
     - 
     - 179
     - 3.0
   * - line
     - 107
     - 74
     - 92
     - 53
     - 72
     - 6.6
   * - logic
     - 
     - 
     - 
     - 
     - 1
     - 0.0
   * - mismatch
     - 
     - 
     - 
     - 
     - 1073
     - 17.9
   * - model
     - 160
     - 173
     - 151
     - 118
     - 147
     - 12.5
   * - modes_cycle
     - 
     - 532
     - 
     - 461
     - 
     - 16.5
   * - modes_dip
     - 
     - 617
     - 
     - 466
     - 
     - 18.0
   * - modes_filter
     - 22
     - 21
     - 20
     - 24
     - 21
     - 1.8
   * - modes_pulse
     - 1008
     - 804
     - 821
     - 642
     - 757
     - 67.2
   * - modes_ramp
     - 420
     - 308
     - 291
     - 308
     - 351
     - 28.0
   * - modes_slow
     - 518
     - 508
     - 354
     - 331
     - 438
     - 35.8
   * - regulator
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0.1
   * - startup
     - 54
     - 43
     - 54
     - 44
     - 45
     - 4.0
   * - supply
     - 
     - 
     - 
     - 
     - 393
     - 6.6
   * - wake
     - 874
     - 703
     - 737
     - 673
     - 797
     - 63.1
   * - all
     - 
     - 
     - 
     - 
     - 
     - 321.5

Against the landed CI every whole-macro bench costs about 1.7 times as much per simulated
millisecond (wake 673 to 874 s a corner for 2.8 ms, against 450 to 620 s for 3.3 ms). The
wake record was cut from 3.3 to 2.8 ms before the run, and the supply step added 12% to the
PD pulse bench. The cuts that would bring CI back under budget (lighter macro netlists for
the benches that do not look at the FT array, shorter mode records) are not made yet, and
the item stands in signoff/pending.

The run failed on three counts, each mended afterwards and checked with its bench alone:

- **Lift net without a level.** The model bench stopped at every corner with "no running
  level for net lift beside vc": the lift capacitors' plates, new in the core, float while
  it runs. Fix: lift is read as a floating net like the FT plates. model_agreement was then
  0.67% at tt, 0.63% at ss_cold and 1.21% at ff_hot (model bench, extracted bias and core).
- **READY later than the first PD pulse at ss_cold.** With FT 115 and the lift switch READY
  came 620 us after the release at ss_cold, and the first CLK edge after it fell after the
  3 ns pulse at 670 us (modes_pulse). Fix: the short pulses back at 720 to 780 us, the step
  at 1090 us and the 3 us pulse at 1420 us. In a 2.57 ms record the settled CLK periods at
  ss_cold then began before the checked ones after the restart ended (2128.9 against
  2284.3 us), so the record is 2.68 ms.
- **Power events too early at ss_cold.** For the same reason modes_cycle and modes_dip had
  fewer than two CLK periods after READY before their supply event at 850 us. Fix: the
  events at 950 us, with records 100 us longer.

With the events at 950 us, modes_cycle and modes_dip met every row at ss_cold (READY 620.0 us
after the release, 8 charges to READY, period error 0.014%, VC step 1.28 mV; 525 and 484 s
of CPU). The PD pulse bench at ss_cold with the 2.68 ms record met every row: 8 charges to
READY, period error 0.013%, VC step 1.28 mV, no READY drop at the supply step and
step_period 1.01% (495 s of CPU). These three runs and the model runs were on the extracted
bias and core, one bench at a time, not a whole CI run.

Full sign-off run
-----------------

The first full run of ``make test`` with the drawn bias and core (clean clone of commit
422da39) failed its spec check on four counts. Each is mended, and the fixes
were checked with one bench at the corner that failed.

- **PD filter set while PD was low.** At ss_cold the drift bench read 5.61 kHz at 55 C and
  the line bench 5.60 kHz at 1.8 V, giving 2222 ppm/C and 79.6 %/V, and the drift's 55 C
  point also broke out at sf_cold (1904 ppm/C) and fs_hot (1014 ppm/C). A debug deck of the
  55 C point showed pdi rising at 384 us with PD low, the filter node high and the Schmitt
  output low: the latch of sictock_pdfilt held itself through pdi, and a glitch on the long
  pdi net, which every block's clamps load, set it at a core trip. Fix: the latch holds on a
  local copy of pdi (MPh, MNh). The same benches then gave 376 ppm/C and 1.28 %/V at
  ss_cold, 369 ppm/C and 1.93 %/V at sf_cold, and 341 ppm/C and 1.31 %/V at fs_hot (drift
  and line benches).
- **Mismatch samples with no oscillation.** Samples 16 and 18 of the mismatch bench gave no
  osc edge in 600 us from the operating point, so the row was not measured. Rerunning sample
  16's deck alone gave a running macro, so the run could not be repeated and the cause is
  not proven. A self-biased reference has a dead operating point, and with the supply steady
  nothing kicks it, so the benches that start from the operating point now give vbp and vbn
  guesses near their running levels (.nodeset in benches/running.inc).
- **PD pulses before the first CLK edge.** At ss_cold READY came at 575 us, and the first
  CLK edge after it fell after the 3 ns pulse at 650 us, so the modes post script could not
  judge that pulse (modes_pulse, ss_cold). Fix: the short pulses are at 720, 750 and 780 us.
- **CLK below the centre.** The wake bench gave 7.86 kHz at tt, 1.7% under 8.0 kHz, where
  the core bench, which runs with ngspice's default reltol, read 7.99 kHz. Fix: the timing
  capacitor units are 15.58 um a side, sized on the wake bench, which then gave 7.96 kHz at
  tt with READY at 455.7 us.

The next full run, on a clean clone of commit d1fa639, was green. The run after the RS latch,
the model, the sequencer's benches and flow and the four planted faults (clean clone of
commit 0341ac3, empty HOME) was green as well, in 22 minutes 49 seconds on 8 cores: all three
configurations SIGNOFF PASS, 47 of 47 spec items of signoff/sictock.toml, and every planted
fault caught (READY on the seventh edge by logic_bench with 40 failures, the re-arm gate by
startup_static at 1243 to 3017 nA, the timing capacitor one unit short by model_clk_typical at
9.36 kHz, and the missing via by LVS in signoff/core.toml). Against the run of d1fa639 the
RS latch raised the vdig dip from 2.5 to 3.2% to 3.3 to 3.9% and the supply current from 72.9
to 73.5 nA, and left CLK at tt at 7.965 kHz. The drift moved to 288 to 356 ppm/C and the line
sensitivity to 0.99 to 2.48 %/V. The README's results table and the datasheet are from this
run.

Loop gain
---------

LG3..LG0 add groups of 8, 4, 2 and 1 N units to the 17 that are always on, so N = 17 + LG
and the nominal LG = 1000 gives N = 25. MN1 and MN2 are nine and six segments of one
W=0.62, L=18 um unit, 1.35 times the first cut's lengths with S2 / S1 still 1.5 (the kit's
nfet has no model above L = 20 um, so L = 27 as one device was not possible).

- **Choosing N0.** The drift bench's three temperatures (drift3, 0, 27 and 70 C, tt,
  schematics) were run at every other LG with N0 = 18 on a work state of the bias, before
  the FT switches got their AND gates (so its frequencies are about 10% lower than the
  present circuit's). Command: ``signoff sim signoff/once/sictock_once.toml drift3
  --schematic --corner tt --at lg=N``. Box drift in ppm/C: N = 18 315, 20 209, 22 101,
  23 92, 24 73, 25 71.5, 26 103, 30 166, 33 239. CLK at 27 C went from 4.87 kHz (N = 18)
  to 8.36 kHz (N = 33), and the end-point slope changed sign between N = 22 and 24. With 16 um
  segments in place of 18 um the least drift moved to lower N (N = 23 98, 24 103, 25 139,
  27 180 ppm/C), which shows that it follows IB, near 5.9 nA, rather than N itself.
- **IB at the nominal code.** IB of the bias at 27 C (MN4, same runs) was 4.29 nA at
  N = 18, 5.32 at 22, 5.81 at 24, 6.03 at 25 and 7.64 at 33, against 6.43 nA for the first
  cut at its nominal code. N0 = 17 puts the least drift at LG = 8, with IB 6% below the
  first cut's, inside the 10% allowed. The present table of drift and CLK at every LG code,
  on the extracted bias and core, is the characterisation table below.
- **Start-up at LG = 0.** IB at LG = 0 is 57% of the first cut's, so the kick's overshoot
  decays more slowly. See Bias layout and start-up for the fix.

Bias redrawn with the LG groups
-------------------------------

layout/sictock_bias.tcl draws the bias in one NMOS and one PMOS guard ring, with the PMOS
array on the north edge. The N array is 7 x 5 units about the vbn diode, each unit paired
with its point reflection, the LG groups of 1, 2, 4 and 8 units inside it and a dummy at
each row end. MN1 and MN2 are interleaved 3 to 2 in three rows. The cell is 102.8 x 121.4
um, 12,508 um2, where the first cut took 35,642 um2 (review case RV7): the metal2 tracks run
over the devices, the metal3 trunks run over the rows and share columns where their spans
are apart, in place of a 40 um channel, and the MIM capacitors sit over the east side of the
rings. ``signoff run signoff/bias.toml`` ends SIGNOFF PASS (DRC in Magic and KLayout, LVS
with 90 devices and 11 ports matched, extraction, and both start-up rows at five corners),
in 265 s of CPU.

- **Start-up tail at LG = 0.** With N = 17 the loop gain at LG = 0 is nearest 1, and the
  kick leaves the loop far above its working point. On the schematics the tail from above
  took 513 us at ss_cold. 3 pF on vx removed it there, but on the extracted bias the hot
  corners then undershot and climbed back slowly: 515.5 us at fs_hot, LG 0 (signoff/bias.toml,
  extracted). A sweep of the vx capacitor on the extracted netlist (work deck, the startup
  deck with the capacitor rescaled) gave the worst start in us:

  .. list-table::
     :header-rows: 1

     * - vx capacitor
       - tt
       - ss_cold
       - ff_hot
       - sf_cold
       - fs_hot
     * - 1.0 pF
       - 341
       - 468
       - 199
       - 441
       - 254
     * - 1.8 pF
       - 228
       - 401
       - 304
       - 397
       - 402
     * - 3.0 pF
       - 411
       - 292
       - 429
       - 220
       - 515
     * - 4.0 pF
       - 497
       - 460
       - 478
       - 333
       - 558

  Fix: 1.8 pF (two 30 x 15 um units), the least worst case. The capacitor only trades the
  cold corners' tail from above against the hot corners' undershoot, so the margin is about
  20%. A start-up that lands the loop near its working point would be the real cure and was
  not tried. A second MNrun unit moved the starts by less than 30 us.
- **Dead state with a steady supply (design review RV8).** benches/restart.sp starts the
  bias at LG 0 with its real loads from vbn = 0, vbp = VDD, vg = vx = idle = 0 and every
  other node at its value for that state, supply steady and PD low. The first cut's bias
  did not restart at any corner: IB was 0.7 fA to 0.24 pA 2 ms later and the kick never
  rose above 11 nV (restart bench on commit cb54d9d, extracted). The deck sets gmin to
  1 fS, because at the default 1 pS gmin alone regrew the dead loop in 60 to 220 ms.
  A leakage-level pull-up on the memory did not work: an off pfet of L of 0.35 um or more
  leaks by gate-induced drain current, which dies as its drain rises, so it lifts a node
  only about 0.5 V, and an L=0.15 pfet leaks 2 to 3.3 nA at the hot corners, 40 to 60 times
  the startup_static row. Fix: MPra (W=0.42, L=20) from vbp to idle, gate on vg. In the
  dead state vbp is at VDD and vg at VSS, so MPra lifts idle and the kick fires within 1 to
  3 us. While the loop runs vg is above vbp minus 0.5 V and MPra is deep in subthreshold,
  adding about 2 pA to the start-up's static current. The restart bench, with its row
  bias_restart (500 us) in signoff/bias.toml, gives 86.7, 400.0, 330.3, 395.1 and 430.9 us
  at tt, ss_cold, ff_hot, sf_cold and fs_hot, and startup_static stays 0.0104 nA at ff_hot,
  its worst corner.

Frequency trim
--------------

The timing capacitance is a fixed part (two 14.2 um MIM squares) and 382 units of one
2.12 um MIM cell. FT6..FT0 switch 64 to 1 units, FT7 switches 128 coarse units, and a
second set of 64 to 1 units is switched by FTk AND FT7, so the step doubles in the upper
half, where the period is longer, and no step exceeds 0.7% over 0.55 to 1.5 times the
nominal frequency. Each unit's bottom plate goes to VSS through a stacked pair of nfets
whose gates are driven at VDD level. The ft bench measures the range, the steps at the
first code of each half and at the coarse carry, and VC at the ramp start at the top code.

- **Series switches for the second set.** The first cut of the second fine set put an FTk
  nfet and an FT7 nfet in series. With FT7 low and FTk high, the channel of the upper
  device, on under an off one, loaded the open unit's plate with about 7 fF, near the
  unit's own 9 fF, so units counted 1.44 times their size (codes bench, schematics). Fix:
  both devices of every switch take one gate, and the second set's gates come from a static
  NAND and inverter of FTk and FT7.
- **Reset at the top code (design review TP4).** The top code has 1.9 times the nominal
  capacitance, and MN16 (W=1, L=0.5 then) did not empty it within the generator's minimum
  width. A wider MN16 (W=3) emptied it but left 2.35 mV at the ramp start through its
  channel charge (ft bench, tt, schematics), too close to the 2.5 mV row. Fix: MN16A/B at
  W=1.5, and the generator's minimum width 1.6 times longer (XMP12A..C at L=16).
- **Switch leakage.** With each switch's width in step with its units (0.42 um a unit,
  L=2), the fifteen switches leaked 106 pA at FT 0, 1.70% of IB, at ff_hot (leakage bench,
  schematics), against 0.1% allowed. A single W=0.42, L=2 nfet with its gate at VSS leaks
  1.04 pA at ff and 70 C in subthreshold, and a W=53.76 stack 29.7 pA (work deck), so width
  was the lever. Fix: L=4 stacks of W=0.42 for up to 32 units, 0.84 for 64 and 1.68 for
  128, which bring their units' plates back to VSS with a time constant of about 40 ns at
  tt, well inside the reset width of 0.87 us. The switches then leak 5.34 pA, 0.086%
  of IB, at FT 0 and ff_hot (leakage bench, schematics).
- **Charge of the reset switch with narrow FT switches.** With the narrow switches VC read
  -2.52 mV at the ramp start at tt (ft bench, schematics), over the 2.5 mV row. As rst
  falls, MN16A's channel charge lands on the fixed part alone for the first nanoseconds,
  because the narrow switches hold the units' plates only with a time constant of about
  40 ns, and VC recovers over 130 ns. Fix: MN16A at L=0.15, which leaves a third of the
  charge, with MN16B at L=0.5 so that the stack still leaks 3.2 pA at ff_hot. VC at the
  ramp start was then 1.36 mV at the nominal code and 0.97 mV at the top code, and L=0.25
  gave 1.70 and 1.23 mV (ft bench, tt, schematics). On the extracted core MN16A also went
  to W=0.75 for sf_cold (see Core layout). At the top code VC now falls from its 138 mV peak
  with a time constant of 36.5 ns, then settles with the units' plates (54 ns), and is
  within 1 mV of zero 244 ns after the peak, inside the 1.1 us reset (ft bench, tt,
  extracted).
- **Nominal code.** Before the lift switch, FT 109 gave CLK 8.002 kHz at tt on the
  extracted bias and core (model bench's transistor run, reltol 1e-5) and 108 gave
  8.025 kHz. With the lift switch (see Supply steps with PD low) the nominal code is 115:
  113, 114, 115 and 116 gave 8.052, 8.021, 8.002 and 7.962 kHz (ft_point bench of
  signoff/once/sictock_once.toml, tt, extracted, reltol 1e-4).

Characterisation table
----------------------

``make trim_table`` runs the drift3 bench (0, 27 and 70 C) at every LG code with the nominal
FT, and the ft_point bench at 19 FT codes with the nominal LG, on the macro at tt with the
bias and core extracted, both at reltol 1e-4, and trim/trim_table.py writes
trim/lg_table.csv, trim/ft_table.csv and the datasheet's doc/datasheet_trim.rst from their
logs. The run on the circuit of commit bcdd282 (make -j7, about 15 minutes on 8 shared
cores) gave:

- CLK at 27 C from 5.456 kHz at LG 0 to 9.760 kHz at LG 15, about 4% a step near the
  nominal code, and 8.002 kHz at LG 8.
- Box drift from 561 ppm/C at LG 0 down to 37 ppm/C at LG 11 and up again to 92 ppm/C at
  LG 15, where the end-point slope is -92 ppm/C. LG 8 drifts 104 ppm/C. The least drift on
  the extracted macro is therefore three codes above the nominal one, where the schematic
  sweep of the loop-gain section put it near LG 7.5. The frequency against temperature is
  bowed: at LG 11 the slope is +6 ppm/C but the box drift 37 ppm/C. The nominal code stays
  at 8 in this release, and the reason is in signoff/pending.
- CLK at 27 C from 14.156 kHz at FT 0 to 4.122 kHz at FT 255, 1.77 and 0.52 times its value
  at the nominal FT 115. d ln f / d ln C, taken from the drawn unit count, runs from -0.52
  near FT 0 to -0.79 near FT 255, because the comparator's overhead, which does not scale
  with C, is a larger share of the short periods.
- The first LG points ran at ngspice's default reltol: CLK at LG 8 read 0.11% below
  ft_point's figure at the same codes, so drift3 now runs at 1e-4 like ft_point.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the crossings of the ranges that
the five corners do not cover, on commit fabf79f (the PD filter in, before its latch fix and
the last change of the timing capacitor), with the drawn bias and core extracted: the startup, core
and regulator benches at nine crossings, and the whole wake bench at ss and ff, 1.6 V, 70 C.
Every figure met its row, and no block stopped working.

.. list-table::
   :header-rows: 1

   * - Crossing
     - start_us
     - static_na
     - core period, us
     - trip above VREF, mV
     - VC at ramp start, mV
     - phase margin, deg
   * - ss, 1.8 V, 70 C
     - 256.7
     - 0.0057
     - 69.44
     - 447
     - 0.49
     - 85.2
   * - ss, 1.6 V, 70 C
     - 273.1
     - 0.0044
     - 69.48
     - 449
     - 0.43
     - 85.2
   * - ff, 1.6 V, 70 C
     - 232.6
     - 0.0052
     - 57.61
     - 387
     - 0.53
     - 84.9
   * - ff, 2.0 V, 70 C, res and cap high
     - 192.5
     - 0.0083
     - 62.36
     - 388
     - 0.56
     - 84.9
   * - ss, 1.6 V, 0 C, res and cap low
     - 328.1
     - 0.0035
     - 65.70
     - 531
     - 1.23
     - 85.0
   * - sf, 1.8 V, 0 C
     - 288.8
     - 0.0046
     - 64.02
     - 442
     - 1.24
     - 84.9
   * - sf, 1.8 V, 70 C
     - 240.7
     - 0.0081
     - 62.56
     - 351
     - 0.75
     - 85.1
   * - fs, 1.8 V, 0 C
     - 280.7
     - 0.0046
     - 64.90
     - 563
     - 0.94
     - 84.7
   * - fs, 1.8 V, 70 C
     - 231.8
     - 0.0050
     - 63.53
     - 481
     - 0.61
     - 84.9

The rows hold start_us to 500 us, static_na to 0.05 nA, the trip to at least 236 mV above
VREF, VC at the ramp start to 2.5 mV and the phase margin to at least 60 degrees.

The wake bench gave CLK of 7.19 kHz, READY 518.5 us after the later release, the first CLK
period 0.033% off and a VDIG dip of 2.7% at ss, 1.6 V, 70 C, and 8.68 kHz, 424.7 us,
0.043% and 2.8% at ff, 1.6 V, 70 C. READY came on the eighth full charge with one osc edge
per charge in both.

Leakage of clamps and switches
------------------------------

``make leakage`` runs the macro from its operating point at the nominal codes and reads the
drain current of every clamp and switch that is off while it runs: the vbp, vbn and vg
clamps, the LG gate switches of the groups that LG 8 turns off and the pull-down of the
group it turns on, one N unit of each group that is off (counted for its group), the core's
clamps on VC, vcomp, the pair gate and VG13, and the reset switch 20 us into a ramp. A
second record at FT 0 reads every FT switch off, at its upper device. The deck probes the
schematic's device names, so it runs on the schematics. On commit bcdd282:

.. list-table::
   :header-rows: 1

   * - Corner
     - IB (MP11), nA
     - Clamps, LG switches and reset, pA
     - Share of IB
     - FT switches at FT 0, pA
     - Share of IB
   * - ff_hot
     - 6.24
     - 7.97
     - 0.128%
     - 5.40
     - 0.086%
   * - tt
     - 5.04
     - 0.80
     - 0.016%
     - 0.38
     - 0.0076%

The reset switch is the largest single part (1.30 pA at ff_hot). Every share is under the
0.5% of IB that the drift budget allows, and the FT switches stay under the 0.1% of IB that
the trim allows at 70 C.

Binned model library
--------------------

Every figure of the project comes from the kit's continuous models (libs.tech/combined),
which signoff loads. ``make binned`` runs the macro's power-on (VDD from 50 mV to 1.8 V in
10 us, PD low) with the kit's binned library (libs.tech/ngspice/sky130.lib.spice), as an
integrator's first testbench would. On commit 7fba0b9 (schematics) it reached 14.3 us after
its first 1000 steps, READY came at 465 us and CLK ran at 7.99 kHz, 1.4% above the
continuous models at tt (modes_pulse, tt, schematics), in 258 s of CPU.

- **Stall from 0 V (design review RV6).** From exactly 0 V the run crawls (0.36 us after
  1000 steps at commit 0d81de9), and with the start-up of 39272ab, whose memory capacitor
  went to VSS, it stalled after 6.6 ps. The cause is the binned models at zero bias, not the
  design. Two nfets of W = 0.5 um and L = 20 um in series with their gates low, the
  start-up's kick stack, leave their middle node k1 with no usable solution when every node
  is near 0 V: at the stall VDD was 1.2 uV and k1 -4.0 mV, with steps of a few femtoseconds.
  The same pair alone on a ramp from 0 V stops at the first time point ("Timestep too
  small") whenever each device has more than about 7 um2 of gate (W = 0.5 um with L = 15 to
  20 um, W = 3 um with L = 11 to 20 um), and runs with the continuous models, with 1 fF from
  k1 to ground, or from a 50 mV ramp. One device alone does not stall, nor does the pair
  with default abstol, reltol or trap integration. tests/cases/binned_stall/stack.sp is that
  deck. The earlier note here, that the macro stalled after 6.6 ps at 422da39, repeated the
  result of 39272ab: 422da39 and 0341ac3 reached 14.3 us after 1000 steps on this machine.
- **Workaround.** A supply ramp from 50 mV (now in benches/binned.sp), or
  ``.option cshunt=1e-15``, which puts 1 fF on every node and moves the period by about
  0.23% a femtofarad on vcomp.

Sequencer bench and flow
------------------------

The sequencer's RTL (rtl/sictock_seq.sv) is checked by one command bench, ``logic``, and laid
out by a second, ``flow``. Neither depends on a process corner, so both run once.

Logic bench
~~~~~~~~~~~

The bench runs the RTL in Icarus inside ngspice's d_cosim, clocked by the oscillator's
Verilog-A model at its default parameters (benches/seq_cosim.sp). The wrapper
benches/seq_cosim.sv drives PD, which the deck takes to both the model and the sequencer, and
checks the outputs 100 ns after every osc edge and at every change:

- READY is high from exactly the eighth osc edge after each release, and changes once.
- CLK is low and steady until READY, then changes on every osc edge and on nothing else, so
  its first period runs from the ninth to the eleventh edge.
- Every output change falls on an osc edge or on the PD rise, and both outputs are low while
  PD is high.

The schedule has six releases: the first from power-up, then after a PD pulse between two edges
with READY high, a pulse between edges while the count runs, and pulses in the same time step
as an osc edge with READY high, at the eighth edge and at the ninth. Each release must give a
new count of eight. A log without its closing summary, or with a failure count that does not
match the listed failures, stops the command with an error, so a cut run is never a pass.

The reset test (benches/seq_reset.sv) starts the flops unknown, raises PD with osc low, high
and at an osc edge, runs twelve edges after each release and samples both outputs after every
event. It runs on the RTL and on the Yosys netlist (build/sictock_seq.v) with the kit's
functional cell models and unit delays. A copy of the RTL without the reset on the CLK flop
gives 42 unknown outputs in 42 samples, so the test does see a missing reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Value
   * - failures
     - logic_bench
     - 0 of 250 checks
   * - unknown_outputs
     - logic_reset
     - 0 of 84 samples (42 RTL, 42 netlist)
   * - first_edge_us
     - none
     - 67.53
   * - period_min_us, period_max_us
     - none
     - 63.84, 64.10

The figures come from ``signoff sim signoff/sictock.toml logic --out build/signoff/logic`` with
the oscillator model as built (Model, below), compiled by openvaf into build/model. The osc
figures follow the model's typical parameters and are not judged. The planted fault was run
with an earlier model, whose period was 55.6 us. The run takes 2 to 3 s. The planted fault
tests/faults/seq_ready_seventh.patch sets READY one edge early. On a patched copy, rebuilt with
``make all``, the same command gave failures = 40 (of 257 checks), and the reset figure stayed
at 0.

Failures met while building the bench:

- **No reset edge at time zero.** With PD high from the first instant, the RTL's flops saw no
  PD edge and stayed unknown until the first osc edge. Fix: the wrapper raises PD 1 ns after
  the start, as the restart rises with the supply.
- **Checks after the schedule.** The model runs on after the last check, and the edge monitor
  kept logging failures after the summary, so the counts disagreed on the first faulted run.
  Fix: checks stop once the summary is written.
- **Operating point with PD low.** Every d_cosim output reads 0 at the operating point, so
  the model saw PD low there. Its width node then had no DC path (singular matrix at
  nosc#width) and the transient's operating point failed with too many analog and
  event-driven alternations. Fix: the wrapper drives run, which the deck inverts into PD with
  a d_inverter, so PD is high at the operating point. run stays low until the flops have seen
  their first PD edge.

Flow
~~~~

flow/run_flow.py runs the platform's stock ORFS flow on sky130hd (flow/config.mk,
flow/constraint.sdc) into build/flow, then times the final layout again in OpenROAD
(flow/report.tcl) with the flow's SPEF and one Liberty corner in each session, so no corner's
latency mixes with the other's. It prints the worst slacks of both corners and the route
violations, which are the detailed router's DRC entries (checked against its last violation
count) plus the antenna violations of check_antennas on the final layout. A missing report or
an unparsed line stops it with an error. ``make flow`` runs the same script alone.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - CORNERS
     - slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V)
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - Derates
     - 0.95 early, 1.05 late, in the SDC and again in the report
   * - osc clock
     - 25 us, high for 0.5 us, uncertainty 1 ns setup and 0.05 ns hold
   * - osc input transition
     - 2 ns
   * - pd
     - asynchronous, 1 us bound on the release path, no removal check
   * - Outputs
     - 10 us to the chip, 10 fF, no hold check
   * - Die
     - 50 um by 50 um, core 38.6 um by 38.1 um

We constrained osc at 25 us because the transistor wake bench at tt gives a settled period of
62.8 us but a first period of 48.9 us after the release, about a fifth shorter. At ff_hot (52
us settled) and three sigma of mismatch (11%) the shortest period is then about 36 us. osc is
high only for the core's reset pulse, 0.77 to 1.05 us at tt, and rises in 0.6 ns. The first osc
edge came 43.5 us after PD fell at tt, so the release of pd has tens of microseconds before any
edge and the flops need no synchroniser.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - slow
     - fast
     - Worst
   * - route_violations
     - flow_violations
     -
     -
     - 0
   * - setup_slack_ns
     - setup_slack
     - 999.77
     - 999.87
     - 999.77
   * - hold_slack_ns
     - hold_slack
     - 0.845
     - 0.227
     - 0.227

The worst setup slack is the 1 us bound on the pd release. The worst osc path is READY to its
port, with 15.0 us left of the 25 us period after the chip's 10 us. The worst hold path is the
CLK flop's own feedback through its xor2 at the fast corner. The figures come from ``signoff
sim signoff/sictock.toml flow --out build/signoff/flow``, run twice with the same figures. The
flow took 66 and 68 s of wall time and 76 and 79 s of CPU on two cores, and the whole command
68 and 71 s.

The flow synthesises the RTL with its own Yosys script, so its layout (20 cells, among them 5
dfrtp_1, 2 ha_1, 2 mux2_2 and 3 clkbuf_8 in the clock tree) is not the netlist of
synth/sictock_seq.tcl that the transistor benches simulate. Its cells leak about 0.13 nW at tt
from the Liberty tables.

Failures met in the flow:

- **Hold buffers on the outputs.** The first constraint gave the outputs a hold check at 0 ns
  and the clock 1 ns of uncertainty for hold as well as setup. The flow then put two
  dlygate4sd3 hold cells in series on each of CLK and READY. osc never leaves the macro, so
  nothing on the chip samples the outputs on its edges. Fix: the outputs have only a setup
  budget, and the hold uncertainty is 0.05 ns. No delay cells are placed now.

Model
-----

The oscillator's model is the Verilog-A module sictock_osc (model/sictock_osc.va), compiled
by ``make model`` with OpenVAF into build/model/sictock_osc.osdi. It is continuous and has no
events, so ngspice integrates it like any device. The model bench
(``python3 -m sictock_measure.model``, bench model in signoff/sictock.toml) takes its
parameters from the netlist that sign-off simulates, runs it, and compares its CLK with the
transistor macro's at each corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - supply; osc swings between them
   * - pd
     - logic input; while high, C, vcomp and the reference nodes are discharged and the
       latch is held reset
   * - osc
     - follows the reset state Q, one pulse a charge of C

Equations as built
~~~~~~~~~~~~~~~~~~

- Comparator and charge. C dVC/dt = I14 - VC gr Q and Cx dvcomp/dt = IB - I14, with
  I14 = I13 exp((VREF - VC) / (m Ut)) (1 - exp(-(vcomp - VC) / Ut)). The second factor is
  MN14 leaving saturation as vcomp falls to VC, which makes I14 the smooth minimum of IB and
  the saturated current and holds vcomp between VC and VDD (the source's own factor holds it
  below VDD). As VC falls in the reset, I14 grows and pulls vcomp down.
- Reference nodes. The comparator gate, vref and the pair's gate are states, each as its
  departure from its DC level, with MN13, MN12 and MN11 as exponential devices at one unit's
  current. MN14's 100 um2 gate couples the comparator gate to VC and vcomp, so each reset
  pulls it down by about 55 mV and each ramp lifts it again, and the pair carries part of that
  into vref. The reference the comparator sees therefore moves through the cycle.
- Capacitances. VC, vcomp and the three reference nodes each have their own capacitance with
  every other net held. MN14's channel puts charge on VC, vcomp and the comparator gate
  through charge functions of the three voltages, so that every node's charge is conserved
  over a cycle. On vcomp the channel's share is the integral over the drain-source voltage of
  a logistic fall, whose size, centre and width move with MN14's overdrive (gate minus VC)
  as the kit's do: the fall moves about 0.38 V for each volt of overdrive.
- Latch. t_q dq/dt = S((sd - r + h (2q - 1)) / w) - q with S a logistic step, h = 0.5 and
  w = 0.02, so q stays set or reset on its own. sd = S((vcomp - vtrip) / 5 mV). r rises once
  VC is below 10 mV and a width state, which ramps from 0 to 1 in twidth while Q is high and
  clears in 20 ns once it is low, has reached 1. PD adds 2 to r.
- Output. Q = S((q - 0.5) / w) switches gr, and osc = VDD Q.

With the latch of review case PC1 (t_q dq/dt = sd (1 - q) - r q) the discharge would cancel
IB before q reached one half. The hysteresis removes that, and the minimum width is its own
state, apart from gr, as review case PC2 asks.

Parameters
~~~~~~~~~~

The defaults are the tt figures below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - ib, ib_exp
     - benches/model_blocks.sp: the bias with its real loads (core and regulator) at the
       corner's temperature and 10 C either side, IB through a copy of the charging source
       on vbp with its drain at 60 mV; a power law in absolute temperature, least squares
   * - ibu
     - the same run, through one unit with its drain at 0.55 V
   * - vref, vref_exp
     - the same run, vref of the core
   * - n, m, m_exp
     - copies of MN13 and MN14 in benches/model_blocks.sp: n is the gate factor (about
       1.58) and m the source factor (about 1.24), each MN14 current falling e-fold per
       m Ut of source, fitted over the three temperatures like IB
   * - c, cx, cch and the channel's fall, cref, cpair, cgr, crp, MN14's charge terms
     - benches/model_caps.sp: the core's devices and wiring capacitors on each net, copied
       from the netlist, the other nets held at their time-weighted mean levels in the
       driven-ramp run (below), a 10 kHz AC source on the net or on the other net, over five VC
       levels from 0 to VREF. vcomp's sweep of 16 drain-source voltages at each VC level
       gives the channel's size, fall point and width as lines in MN14's overdrive, from
       which its charges on VC, vcomp and the gate are written.
   * - vtrip
     - vcomp where rst rises through half its swing, in the driven-ramp run, so the first
       gate's and the generator's delay are in it
   * - twidth
     - rst's time above half its swing, in the driven-ramp run
   * - gr
     - C over the time constant of VC falling from 75% to 25% of its value as rst rises, in
       the driven-ramp run

The driven-ramp run (benches/model_ramp.sp) is a block run: the bias, regulator, core,
clock-form generator and level shifter wired as in the macro, with VC brought out of the
core and driven through a switch from a buffered ramp at IB / C, IB from the block run and C
read on VC at the block run's operating levels. The switch opens while rst is up, so the
core's own reset empties C, and the ramp starts again from 0 V as rst falls. The run holds
six cycles; the trip, width and discharge are the means over the resets after the first two,
and the running levels the time means over those cycles. The ramp does not slow as VC
passes VREF, as the oscillator's own charge does when MN14 turns off, so MN14 turns off
faster and vcomp is higher when rst rises: 665.6 mV against 624.0 mV in the transistor run
at tt (below).

The transistor run (benches/model_macro.sp) is the macro from its operating point as
benches/running.inc sets it, with reltol=1e-5 as in the wake bench, for 900 us. It gives the
transistor CLK, and its trip, width and discharge, read as above, are printed beside the
driven-ramp run's (macro_vtrip_mv, macro_twidth_us, macro_gr_us) for comparison alone; the
model takes nothing from it. CLK is half the osc frequency over the last eight osc periods,
at least two coming before them, for both the transistors and the model. The transistor figures agree within 1 Hz with the wake
bench's CLK in the full run of d1fa639 at every corner. The model runs from a PD release at
1 us for twelve periods of 1.8 C VREF / IB.

Figures
~~~~~~~

``signoff sim signoff/sictock.toml model --corner CORNER --out build/signoff/model_CORNER``,
on the RS-latch generator, with the bias and core extracted. Each took 60 to 90 s of CPU,
the transistor run included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - model CLK (clk_khz), kHz
     - 7.799
     - 6.448
     - 9.340
     - 7.793
     - 7.774
   * - transistor CLK, kHz
     - 7.965
     - 6.544
     - 9.623
     - 7.905
     - 8.001
   * - error_pct
     - 2.08
     - 1.46
     - 2.94
     - 1.42
     - 2.83
   * - IB, nA
     - 6.446
     - 5.343
     - 7.978
     - 5.916
     - 7.262
   * - VREF, mV
     - 124.5
     - 114.2
     - 141.1
     - 114.3
     - 141.1
   * - n
     - 1.244
     - 1.253
     - 1.233
     - 1.254
     - 1.232
   * - C, pF
     - 2.272
     - 2.529
     - 2.030
     - 2.275
     - 2.269
   * - vtrip, mV
     - 627
     - 666
     - 597
     - 578
     - 673
   * - twidth, us
     - 1.046
     - 1.258
     - 0.880
     - 1.153
     - 0.982

The model meets the 3% of model_agreement at every corner, and runs slow at each. The
margin is small at the hot corners (2.94% at ff_hot). At tt the model's VC follows the
transistors' to 0.14 V within 0.4 us, and the comparator gate and vref follow within 6 mV
and 1 mV. What is left lies after VC passes 0.14 V, where vcomp takes longer to reach the
trip than in the transistors. MN14's saturated transcapacitances into vcomp account for part
of it (before the fifth attempt below, the model with cdss set to zero ran 2.2% slow where it
ran 3.5% slow with it, work deck).

Failures met
~~~~~~~~~~~~

- **Operating point not a number.** The PD step was scaled by the supply, which is 0 V at
  Newton's first guess. Fix: a fixed width of 5 mV.
- **Timestep too small at the trip.** With steps of several microseconds, Newton diverged
  where the latch switched (trouble with node vc), through exp((VREF - VC) / (n Ut)) and the
  triode factor at trial voltages far from the solution. Fix: exp() is continued by its
  tangent above a bound, which leaves the solution unchanged.
- **Period set by the time step.** With ngspice's own steps the model's period moved by 2%
  with reltol and integration method (53.5 to 54.6 us at tt, first model). Fix: the model
  deck holds the step to 20 ns. 10 and 5 ns change the period by less than 0.01%.
- **Marks in comments.** A deck's comment named its fill marks, which the command filled,
  turning the comment into deck lines. Fix: comments name no mark.
- **option temp in a loop.** ``option temp=$temp`` in a control loop prints "bad type given
  for option temp" although the temperature is taken. Fix: the command writes one operating
  point for each temperature.
- **Top included twice.** running.inc includes the macro top, and the command included it
  again, which ngspice reported as a redefinition. Fix: the command includes only the header
  and the netlist.
- **Model deck too short at code 000.** The first model_drift run stopped with seven osc
  edges in 900 us. Fix: the model's record is twelve periods estimated from C VREF / IB.
- **Decks run outside sign-off.** sign-off runs ngspice with its own .spiceinit
  (ngbehavior=hsa, ng_nomodcheck). A block deck run by hand without it stops at ss_cold on a
  BSIM4 parameter check (Pclm not positive), so work decks must set SPICE_USERINIT_DIR.

Model attempts
~~~~~~~~~~~~~~

Each was run with the model bench at tt on a working copy of the model, and the third,
fourth and fifth at every corner.

1. **Three states, as planned.** VC, vcomp and q, with IB and VREF from the block run and a
   constant Cx of 23.6 fF. CLK 9.519 against 7.961 kHz, 19.6%. A transistor run with device
   probes showed why: the charging source gives 6.44 nA but MN14 passes 5.9 nA during the
   ramp, the rest charging MN14's channel on vcomp, and the comparator gate falls 55 to
   69 mV at every reset and recovers through the ramp, while vref moves from 110 to 129 mV.
2. **MN14's channel on vcomp and one gate state.** With vcomp gaining 263 fF while MN14 is
   out of saturation, CLK was 9.243 kHz (16.1%), and VC still tripped 11 mV lower and 9 us
   earlier than in the transistors. With the comparator gate as a state restored by MN13 as
   well, 15.2% with the gate coupled to VC alone (186 fF) and 20.8% with the whole channel
   (496 fF).
3. **Reference nodes with reciprocal capacitances.** The comparator gate, vref and the pair's
   gate as states, with the unit current. 9.0% with vcomp's capacitance at VC = VREF, 3.1% at
   tt with every capacitance averaged over the ramp: +3.08, +3.25, +2.83, +3.61 and +2.40% at
   tt, ss_cold, ff_hot, sf_cold and fs_hot. The ramp ran about 6% fast, because MN14 takes
   charge from VC as vcomp rises (its transcapacitance from vcomp into VC is negative), and
   the end of the ramp compensated.
4. **MN14's six transcapacitances, each way.** -3.46, -3.08, -3.69, -3.30 and -3.53% at
   the five corners. The error was the same sign everywhere and lay at the end of the ramp.
5. **Sources by Ut.** Every nfet of the core has its bulk on VSS, so in weak inversion a
   source moves the current as exp(-VS / Ut) and only a gate as exp(VG / (n Ut)). MN13 and
   MN14 share their gate, so I14 / I13 is exp((VREF - VC) / Ut), without the n of the plan's
   equation, and MN13 and MN12 take their sources on vref by Ut as well. The current then
   falls off faster as VC passes VREF, and vcomp rises sooner. This is the model as built:
   -2.08, -1.46, -2.94, -1.42 and -2.83% (figures above).

Model on the trimmed core
~~~~~~~~~~~~~~~~~~~~~~~~~

With the FT array and the new loop gain the model of the landed commit missed
model_agreement: 4.17% slow at tt with the wide FT switches, and with the narrow switches
2.77% slow at tt and 4.26% slow at ff_hot (model bench, schematics). The attempts, each with
``signoff sim signoff/sictock.toml model --corner C --schematic``:

- **The channel's fall read at the top of the ramp.** A cycle of the model against the
  transistors at ff_hot (VC and vcomp of an osc deck that saves the model's internal nodes)
  lagged 0.35 us along the ramp and 2.2 us at its end, in the comparator's turn. vcomp's
  capacitance table showed the channel's fall point at 108 mV with VC at 0 and 54 mV with VC
  at VREF, and the model used one fit over the whole ramp. Read at VC = VREF, the fall gave
  tt +1.58% (model fast), ff_hot +0.32%, sf_cold +2.56% and ss_cold +3.33%. At ss_cold the
  model and transistors reached each VC level together up to 120 mV, but the model then
  turned 1.85 us sooner. Making the three channel terms linear in VC inside C(V) ddt(vcomp)
  overcorrected (4.5% fast at ff_hot), because that form does not conserve charge.
- **Source factor.** The model let MN14's current fall e-fold for each Ut of VC. In the kit it
  falls e-fold per about 1.24 Ut at every corner (copies of MN14 in the block run, sources
  20 mV apart). With m from the block run ss_cold went from 3.33% to 1.97%, and VC's peak
  matched the transistors' (133.7 against 133.9 mV). The old n, VREF over Ut ln 48, was
  really this source factor; the gate factor n is about 1.58.
- **Levels and frequency of the capacitance runs.** The running levels of the bias nets were
  sample means, and ngspice takes its finest steps in the reset, where the comparator gate
  is low, so that gate was read 18 mV low: they are now time means. At 1 MHz the narrow FT
  switches cut part of the trim capacitance off VC (58 fF at ss_cold); readings agree from
  100 Hz to 100 kHz, so they are taken at 10 kHz.
- **Charges conserved.** The blended capacitances of the landed model lost or made 2.5 to
  3.3% of IB T a cycle on each node, which had been hiding the 58 fF. MN14's charges are now
  functions of the three voltages.
- **Overdrive floor.** The fitted lines turned some capacitances negative far below the
  cycle's overdrive range, and once, at sf_cold, a time step landed there and the model
  stopped. Below -0.4 V the charges see the overdrive through a smooth floor, which changes
  nothing inside the cycle.

With all of these the model was within 0.69% of the transistors at every corner on the
schematics (ss_cold +0.08%, sf_cold +0.32%, tt -0.39%, ff_hot -0.50%, fs_hot -0.69%), in 78
to 148 s of CPU a corner, and 0.25% at tt on the extracted bias and core before the lift
switch. The error still moves by about -1% from the 0 C to the 70 C corners, about
-130 ppm/C, which matters for the model's drift. At fs_hot the remaining 0.4 us is at the end
of the reset, where the model treats MN14 as weakly inverted near VC = 0 and the kit is in
moderate inversion.

Parameters from the transistor run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until this change the model took its trip, reset width and discharge, and the levels at
which the capacitances are read, from the transistor macro run whose CLK model_agreement
compares it with, so the comparator's delay and the reset time, 22 to 34% of the period,
were not predicted. They now come from the driven-ramp block run, and the transistor run
gives only the transistor CLK. With ``signoff sim signoff/sictock.toml model --corner tt``
(bias and core extracted):

- The first deck drove a single ramp from the operating point and opened the switch for
  good at the first reset. With no reset before it, vref rose from 124 to 130 mV by the trip,
  where the running cycle averages 124 mV, because each reset pulls the comparator gate and
  vref down through MN14. The run therefore holds six cycles and reads the settled ones:
  vref, vg13 and g then average 123.95, 580.14 and 474.70 mV, against 123.85, 580.15 and
  474.68 mV over the transistor run's last 600 us (read from the two runs' records, made while the
  transistor run still saved those nets).
- In the first decks the ramp node was a capacitor charged through the switch, so the
  core's own current into VC charged it too, and VC followed the core's charge and the ramp
  together rather than the ramp (trip 652.1 mV in the six-cycle deck). The switch now takes
  VC from a buffer of the ramp.
- With the buffered ramp: trip 665.6 against 624.0 mV, width 1.139 against 1.126 us,
  discharge 176.3 against 179.4 uS, and model_agreement 1.04% at tt, against 0.67% with the
  transistor run's three (model 7.920 against 7.950 kHz, transistors 8.003 kHz).

In the whole CI run of 9ee4167 (bias and core extracted) the bench gave model_agreement 1.04, 0.81, 2.32, 0.85 and
1.47% at tt, ss_cold, ff_hot, sf_cold and fs_hot, against 0.67, 0.63, 1.21, 0.32 and 1.11%
with the transistor run's three (the CI run of d678489), so the row is met at every corner.
The model is slow at every corner. The driven ramp's trip is higher at every corner, most at
ff_hot (731.9 against 595.2 mV in the transistor run), where the error grew most; its width
is 1.0 to 1.4% longer and its discharge 1.2 to 2.4% weaker than the transistor run's.

Model drift
~~~~~~~~~~~

``make model_drift`` runs signoff/once/sictock_once.toml bench model_drift at tt. It takes
every parameter from the nominal code at tt as above, fits IB, the unit's current and VREF
for each code from the block run at 0, 35 and 70 C, takes n from each code's VREF at 27 C,
and runs the model from 0 to 70 C. The trip, the reset width and the capacitances stay at
the nominal code's 27 C values, so the table holds only what IB and VREF do. It ran on the
model as built (commit d4793ce, with the RS-latch generator), in about 140 s of CPU. CLK in kHz:

.. list-table::
   :header-rows: 1

   * - Code
     - 0 C
     - 27 C
     - 70 C
     - Drift, ppm/C
   * - 000
     - 4.170
     - 4.333
     - 4.575
     - 1337
   * - 001
     - 4.730
     - 4.888
     - 5.121
     - 1142
   * - 010
     - 6.294
     - 6.431
     - 6.628
     - 741
   * - 011
     - 6.771
     - 6.899
     - 7.082
     - 644
   * - 100
     - 7.681
     - 7.790
     - 7.945
     - 484
   * - 101
     - 9.669
     - 9.734
     - 9.822
     - 224
   * - 110
     - 12.559
     - 12.548
     - 12.528
     - -36
   * - 111
     - 13.892
     - 13.841
     - 13.765
     - -130

The drift is the span of the eight temperatures over the 27 C figure and 70 C. The bench also
prints 10, 20, 40, 50 and 60 C. At the nominal code the model drifts 484 ppm/C where the
transistors' drift bench gave 335 ppm/C at tt in the last full run, so the table is a guide to
the trend with code, not to the drift itself. The drift falls through zero between codes 101
and 110, which is what the later two-temperature trim of loop gain will use.
