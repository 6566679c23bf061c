Sictock frequency against supply, 1.6 to 2.0 V
* Each supply starts from the operating point with the bias running, so only the core settles.
* CLK is osc divided by exactly two (the wake bench shows it), so the post script reports f_osc / 2.
.include benches/running.inc
* CLK moves by a few tenths of a percent over the whole range, and at ngspice's default reltol
* it read up to 0.25% off at a point (drift bench at ss_cold), so the runs take the trim table's reltol.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
foreach supply 1.6 1.8 2.0
  alterparam vdd=$supply
  reset
  tran 1u 600u
  let osc = v(xdut.osc)
  wrdata line_{$supply}.dat vdd osc
end
.endc
.end
