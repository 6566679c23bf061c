Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan, and each fault below was shown with a failing case. The plan was then fixed. A
second review of the plan found two more cases (R1 and R2). The first cut changed the plan in
five places, and a reviewer with no part in the design reviewed those changes by hand
calculation against the specification and the plan (C1 to C5). The fix of C3 added a sixth
change, the kick and run ports. The landed first cut was then reviewed once more (FC1 to FC11),
and the later changes to the plan once (PC1 to PC3). The landed macro was reviewed again
(RV1 to RV8, and RV9 and MB1 from later readings of its documents and benches), and so was
the plan of the trim and the macro top (TP1 to TP5). RV4 to RV9, MB1 and TP4 are in the
table. RV1 to RV3, TP1, TP2, TP3 and TP5 bear on the production trim, the
model that follows temperature and code, and the macro's layout, which are not built yet.
The table gives each case, its
severity, the fix in the design or the reason for none, and the test or run that covers it.
Where that test is not built yet, the table says so, and the item is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A reset set by gate delays alone leaves charge on vcomp, which lands on C as a
       pedestal and can set the latch again, so one charge gives two osc edges.
     - The RS latch in sictock_clkgen holds the reset until the first gate reports vcomp
       low again (trip_b high) and its minimum width has passed. The latch keeps a state
       only inside the reset: through the ramp its reset input is held, so no state of a
       cycle can survive into the next charge.
     - Core bench: rst_per_cycle and vc_start_mv at every corner. Wake bench:
       osc_per_charge. Line row.
   * - DR2
     - high
     - The charge Cx dVx that vcomp takes from IB was booked as 2% of the period.
     - C is sized from the whole period. The comparator's overhead turned out larger than
       the plan's 3 to 10%, 25 to 30%, because VC keeps rising as Ut ln(1 + t / tau) after
       the balance point (design notes).
     - Wake bench at tt (clk_typical). Core bench: period_us against ramp_us
       (C VREF / IB from the ramp slope) and overhead_pct at every corner.
   * - DR3
     - high
     - A pfet_01v8 mirror leaves the OTA's input pair no drain-source voltage at ss_cold.
     - The mirror is pfet_01v8_lvt.
     - Regulator bench at every corner (phase_margin_deg). A work deck at ss_cold with VDD
       at 1.5, 1.6 and 1.7 V gave the pair 0.42, 0.52 and 0.62 V (run once, design notes).
   * - DR4
     - high
     - A start-up disarmed by a stored level restarts from leakage after a second release.
     - PD sets the start-up's memory node (idle) to "not running" through a pfet, so every
       release re-arms it.
     - Startup bench with two releases. Wake bench, whose READY time is the later of the
       two releases.
   * - DR5
     - high
     - An osc edge before the first full charge makes READY come after seven charges.
     - PD discharges VC, clamps vcomp and the level shifter's latch node, and holds the
       clock-form generator's latch in reset. After release the level shifter stays quiet
       until the logic rail is up (the core's run).
     - Wake bench: ready_us is printed only if READY comes on the eighth full charge after
       each release, every osc edge after its own charge.
   * - DR6
     - medium
     - Matched gates on vbp and vbn of 4 to 8 pF settle in 230 to 720 us, so READY misses
       1 ms at ss_cold.
     - Mirror units of 36 um2 outside the bias, a smaller N mirror, IB of 5.5 nA in place
       of 2.5 nA, and start-up kicks on the pair gate and VG13. The first cut with 100 um2
       units took 1.2 to 1.6 ms to settle, the second 0.37 to 0.61 ms, the kept version
       0.17 to 0.28 ms (startup bench, schematics).
     - Startup bench (start_us) and wake bench (ready_us, first_err_pct) at every corner.
   * - DR7
     - medium
     - A decoupling capacitor sized by slew alone lets one cycle's switched charge dip VDIG
       by up to 19%.
     - Tail of 4 IB, MOS capacitor of 252 um2, and less switched charge in the clock-form
       generator.
     - Wake bench: vdig_dip_pct, held to 5% by a row of the project's own.
   * - DR8
     - medium
     - Minimum-length clamps and CODE switches on bias nodes leak 10% of IB at ff and 70 C.
     - Every clamp and switch on a bias, reference or timing node is long-channel or
       stacked.
     - Drift row at ff_hot. ``make leakage`` reads every off clamp and CODE switch while
       the macro runs: 0.13% of IB at ff_hot and 0.03% at tt (schematics, design notes).
   * - DR9
     - medium
     - A first gate ratioed like the replica trips early when hot.
     - The first gate is an NMOS to VSS loaded by a current from vbp, so its trip follows
       an NMOS threshold as VG13 does, and it sits well above VREF.
     - Core bench: trip_minus_vref_mv, held to at least 8 Ut at 70 C (236 mV) at every
       corner by a row of the project's own. Drift row.
   * - DR10
     - medium
     - A CODE step moves the frequency as well as the drift.
     - Only the nominal code is held to rows. The later trim must pair each loop-gain step
       with a step of C.
     - ``make codes``, the core bench at the lowest and highest codes at tt with the drawn
       bias and core extracted: core periods of 112.7 us at code 000 and 36.1 us at code 111,
       so CLK is 4.44 and 13.8 kHz against 7.99 kHz at 100 (design notes, Code span).
   * - DR11
     - medium
     - The drift deck runs six temperatures in series from start-up and takes 5 to 21
       minutes.
     - The cost of a simulated millisecond was measured first. Drift, line and mismatch
       points start from a release and measure four periods after two settling ones.
     - CPU times in the design notes.
   * - R1
     - high
     - The reference pair's gate (25 units) is charged by one IB after release, so VREF and
       the first periods are wrong for about 1 ms.
     - MIM capacitors from PDB lift the pair gate and VG13 near their levels at release,
       through a pfet that leaves their plates floating once the core runs (see RV4).
       The pair's units were cut to 20 um2.
     - Startup and wake benches at every corner (ready_us, first_err_pct).
   * - R2
     - medium
     - A line figure from the end points alone passes a frequency that peaks at 1.8 V.
     - line_pct_v is the steeper of the two 0.2 V segments.
     - tests/test_points.py: the peaked case (7.80, 8.00 and 7.82 kHz) gives 12.5 %/V.
   * - C1
     - high
     - From C = 2.07 pF, VREF = Ut ln 48 and IB = 5.5 nA, C VREF / IB is 37.7 us, so with a
       22% overhead CLK would be 10.9 kHz, outside 7.2 to 8.8 kHz.
     - None needed. The case does not hold: VREF is 0.12 V in simulation, not 0.10 V
       (MN11 sits at the edge of saturation and in moderate inversion), and the core bench
       reads C VREF / IB from the ramp itself.
     - Wake bench at tt: 8.39 kHz (full sign-off run on commit 9075d3e, schematics). Core
       bench: ramp_us and period_us.
   * - C2
     - medium
     - The comparator's overhead depends on Cx dVx / (C Ut), which falls with temperature,
       so it alone could drift 350 to 790 ppm/C against the 150 ppm/C that the plan booked.
     - None in the design. The nominal code's IB exponent (0.93) offsets it, and the drift
       row holds the sum at every corner.
     - Drift bench at every corner (75 to 380 ppm/C in the full sign-off run on commit
       9075d3e, schematics).
   * - C3
     - medium
     - At release the bias kick drives vbp far down, and the charging source dumps about
       1.5 C VREF into C before the first ramp, so the first osc edge came 3.8 us after
       release and READY followed seven real charges.
     - The bias brings out its kick node, the core stretches it by about 4 us and holds VC
       and vcomp at VSS meanwhile, and the level shifter passes no pulse until the core's
       run rises. A full charge must take a tenth of a settled ramp.
     - Wake bench: osc edges after each release, charges_to_ready.
   * - C4
     - low
     - At ss_cold the core period is about 78 us, so bias settling plus eight periods comes
       within 10% of the 1 ms limit.
     - None needed if the wake bench shows margin.
     - Wake bench at ss_cold (ready_us).
   * - C5
     - low
     - At twice the plan's IB the macro draws about 68 nA, over the 60 nA stretch row.
     - None. The 120 nA row binds and is met, and the stretch row is printed.
     - Supply bench at tt (idd_na).
   * - FC1
     - high
     - With VDD ramping and PD held low, READY rose before any core cycle and the first CLK
       period was 6.4% off.
     - The sequencer is reset by ``restart``, the inverse of the core's run, so the start-up's
       stretched kick resets it as PD does. hold is high through power-down.
     - Benches modes_ramp (10 us ramp) and modes_slow (1 ms ramp) at every corner, rows
       ramp_* and slow_* (charges to READY, wrong wakes, first CLK period, VC step).
   * - FC2
     - high
     - A 3 ns PD pulse reset the logic but only part of the analog blocks, so READY came
       after seven full charges and one partial one.
     - PD passes the filter cell sictock_pdfilt before any block. A pulse shorter than its
       filter time reaches no block, and a longer one holds every block in power-down for
       at least the filter's minimum width. The shortest pulse that restarts is stated in
       the README.
     - Bench modes_pulse (3 ns, 30 ns, 300 ns and 3 us pulses with READY high) at every
       corner, rows pulse_*. Bench modes_filter, rows filter_pass and filter_width.
   * - FC3
     - medium
     - The clock-form generator has no RS latch, so the reset width rested on an RC delay.
       With a short trip it left 13.8 mV on C at tt and 85 mV at ff_hot (generator work
       deck, design notes).
     - sictock_clkgen is an RS latch set by the first gate's trip and reset once trip_b
       reports vcomp low and a minimum width (192 ns at tt, 1.25 times the discharge time)
       has passed. PD holds it in reset.
     - Core bench rows reset_per_cycle, ramp_start and trip_margin, the wake bench
       (osc_per_charge, charges_to_ready, vdig_dip) and the modes benches, at every corner.
   * - FC4
     - medium
     - The N mirror's units were not the vbn diode's unit, so N was a ratio of two
       geometries. A device work deck at tt showed the nominal N of 26 acting as about 19.
     - The vbn diode is one W=3 L=12 unit and N is a count of the same unit (19 at code
       100). Both are one common-centroid array with dummies in the drawn bias.
     - Every row on the extracted bias, mismatch included. The code span (``make codes``).
   * - FC5
     - medium
     - The drift row holds at each process corner, but only tt, ss and ff were run.
     - The locked corners include sf_cold and fs_hot.
     - Every row of signoff/sictock.toml at five corners.
   * - FC6
     - medium
     - The startup bench left kick unloaded, and the kit cells were simulated from SPICE
       with no junction areas.
     - The startup bench loads each kick with a copy of the core's stretch stage. The kit
       cells of the sequencer, the top and the benches are simulated from the kit's layout,
       extracted (``parasitics = "c"`` in signoff/sictock.toml).
     - Startup bench at every corner. The wake bench at tt gave the same figures with the
       extracted kit cells (8.336 kHz, READY 420.7 us).
   * - FC7
     - medium
     - CLK at tt was 8.39 kHz, 1.6 sigma of mismatch from the band's edge.
     - The timing capacitor units are 15.58 um a side, sized on the wake bench with the bias
       and core extracted (7.96 kHz at tt, design notes, Full sign-off run).
     - clk_typical on the extracted bias and core.
   * - FC8
     - low
     - A 32 x 32 um MIM capacitor exceeds the 30 um limit of Magic's generator.
     - The schematic and the layout draw C as four equal units.
     - LVS of sictock_core (signoff/core.toml).
   * - FC9
     - low
     - Figures in the documents that no committed run makes.
     - Every figure names its bench or make target. The code span is rerun by ``make codes``,
       DR7's capacitor is 252 um2, and the stale memory figure is gone with the new start-up.
     - This table and the design notes.
   * - FC10
     - medium
     - At every release run rose before hold, and the charging source stepped VC by 31 to
       57 mV before the first ramp.
     - hold is held high through power-down (MN30P, with MP30F cutting the stretch stack so
       that nothing flows), so run cannot rise before it.
     - Rows ramp_vc_step, slow_vc_step, pulse_vc_step, cycle_vc_step and dip_vc_step, at
       most 10 mV, a tenth of VREF.
   * - FC11
     - low
     - With the kit's binned ngspice library the macro does not pass the first nanosecond
       from a 0 V supply.
     - None in the design yet. The README states which model set the figures come from.
     - ``make binned``: it stalls, at 6.6 ps after 1000 steps (design notes).
   * - PC1
     - high
     - A model latch without hysteresis never latches.
     - The model's latch is bistable, with hysteresis h = 0.5 above the step width
       w = 0.02, and the discharge switches on a steep step of q.
     - Model bench at every corner (model_agreement, model_clk_typical) and the logic
       bench, which counts one osc edge a charge on the model.
   * - PC2
     - high
     - A model period of C VREF / IB plus delays misses the comparator's overhead.
     - The model has its own vcomp node with its capacitances, the comparator current
       I14 with MN14 leaving saturation, the trip voltage, the reset conductance and a
       minimum width as its own state, each taken from block runs at the corner. It also
       carries the comparator gate, vref and the pair gate as states, because the three
       states of the plan ran 19.6% fast (design notes, Model).
     - Model bench at every corner (model_agreement).
   * - PC3
     - medium
     - With PD low, the start-up memory kept its charge through a short power loss, so no
       kick fired when VDD returned.
     - The memory node idle has its capacitor to VDD and is pulled to VSS by an N unit only
       while the loop runs, so every supply rise with a dead loop ends in a kick.
     - Bench modes_cycle (0 V for 10 us) and modes_dip (0.7 V for 1 ms) at ss_cold and
       fs_hot, rows cycle_* and dip_*.
   * - kick and run
     - none
     - The kick and run ports, added after the review of the first cut's changes, had not
       been reviewed.
     - The review of the first cut read the landed netlists, these ports included, and its
       cases FC1, FC2 and FC10 bear on them. Each is fixed above.
     - The modes benches above.
   * - RV4
     - low
     - A fast supply step with PD low while the macro runs was driven by no bench. Once
       driven (0.4 V in 100 ns both ways), READY stayed high but a CLK period moved by 28.1%
       at tt and 11.7% at ff_hot: the core's start-up lift capacitors on PDB carried the step
       into the pair gate and VG13, and VREF fell to 15 mV.
     - The lift capacitors hang from PDB through a pfet that run turns off once the core
       runs, so their plates float and a supply step no longer reaches the reference.
     - The supply step case of modes_pulse at every corner, rows step_wakes and
       step_period.
   * - RV5
     - low
     - The comments of MN16A/B said they discharge C in a few nanoseconds, where the
       fitted switch gives a 24 ns time constant, and called MP31/MN31 long at L = 1.
     - The comments say what the devices do, with the discharge measured at the top FT
       code.
     - Reading of xschem/src/sictock_core.cir.
   * - RV6
     - low
     - With the kit's binned ngspice library the macro stalled or crawled from a 0 V supply,
       with no cause found.
     - None in the design. The binned models of large nfets at zero bias give the middle
       node of two off devices in series (the start-up's kick stack) no usable solution; the
       continuous models do not. The README gives a supply ramp from 50 mV as the
       integrator's workaround, which runs to READY and CLK.
     - ``make binned`` from 50 mV, and tests/cases/binned_stall/stack.sp, which shows the
       stall with two devices. It stays in signoff/pending as a fault of the kit's models.
   * - RV7
     - low
     - The drawn bias took 35,642 um2, 3.3 times the core, mostly a channel of wires.
     - The bias is redrawn with the LG groups in its N array and its trunks over the rows:
       12,508 um2.
     - The area printed by signoff/bias.toml (sictock_bias.area_um2), in the README.
   * - RV8
     - low
     - The reference has a zero-current state with a steady supply and PD low in which the
       start-up stays disarmed, and nothing but a supply rise or a PD release re-armed it.
       Started from that state, the first cut's bias did not restart at any corner.
     - MPra, a long pfet from vbp to the start-up memory gated by vg, lifts the memory
       whenever the loop is dead, so the kick fires within 1 to 3 us. While the loop runs it
       is deep in subthreshold, and startup_static stays under its row.
     - The restart bench (benches/restart.sp) at five corners, row bias_restart in
       signoff/bias.toml, and startup_static.
   * - RV9
     - low
     - A stop leaving vbn charged (vbp alone at VDD for 5 us) is not re-armed; the clock
       stays stopped, READY high.
     - None; README and datasheet say which stop re-arms.
     - No bench; signoff/pending.
   * - MB1
     - medium
     - The model took its trip, reset width, discharge and levels from the transistor run
       it was judged against.
     - A driven-ramp block run gives them.
     - Model bench, model_agreement; macro_* figures beside.
   * - TP4
     - medium
     - A 7-bit FT array cannot meet the step, the range and the reset at once, and at the
       top code MN16 could not empty C within the minimum reset width.
     - FT7 switches 128 coarse units and a second set of fine units, over 0.55 to 1.5 times
       the nominal frequency with no step above 0.7%. MN16A/B are 1.5 times wider and the
       generator's minimum width 1.6 times longer.
     - The ft bench at every corner, rows ft_range_bottom, ft_range_top, ft_step,
       ft_ramp_start, ramp_start and reset_per_cycle.

