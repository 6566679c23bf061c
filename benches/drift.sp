Sictock frequency drift over 0 to 70 C
* Each temperature starts from the operating point with the bias running, so only the core settles.
.include benches/running.inc
* CLK moves by a few tenths of a percent over the whole range, and at ngspice's default reltol
* it read up to 0.25% off at a point (drift bench at ss_cold), so the runs take the trim table's reltol.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
foreach temperature 0 10 27 40 55 70
  option temp=$temperature
  tran 1u 600u
  let osc = v(xdut.osc)
  wrdata drift_{$temperature}.dat vdd osc
end
.endc
.end
