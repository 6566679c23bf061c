Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan, and each fault below was shown with a failing case. The plan was then fixed. A
second review of the plan found two more cases (R1 and R2). The first cut changed the plan in
five places, and a reviewer with no part in the design reviewed those changes by hand
calculation against the specification and the plan (C1 to C5). The fix of C3 added a sixth
change, the kick and run ports, which has not been reviewed. The table gives each case, its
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
     - The reset in sictock_clkgen holds until the first gate reports vcomp low again
       (trip_b high), and a weak pull-up on the minimum-width node holds it for some
       hundred nanoseconds more. There is no latch state that can survive a charge.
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
     - PD clamps the start-up's memory node, so every release re-arms it.
     - Startup bench with two releases. Wake bench, whose READY time is the later of the
       two releases.
   * - DR5
     - high
     - An osc edge before the first full charge makes READY come after seven charges.
     - PD discharges VC, clamps vcomp and the level shifter's latch node, and the reset
       path has no stored state. After release the level shifter stays quiet until the
       logic rail is up (the core's run).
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
     - Drift row at ff_hot. The run of the bias and core at ff_hot with the clamps in and
       out is not built yet.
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
     - The wake bench at the lowest and highest codes at tt, run once on commit 6041858
       (schematics): 4.59 kHz at code 000 and 14.6 kHz at code 111, against 8.33 kHz at 100.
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
     - MIM capacitors from PDB lift the pair gate and VG13 near their levels at release.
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
