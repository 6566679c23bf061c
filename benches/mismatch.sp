Sictock frequency of one mismatch sample
* The sample starts from the operating point with the bias running, so only the core settles.
* CLK is osc divided by exactly two (the wake bench shows it), so the post script reports f_osc / 2.
.include benches/running.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
tran 1u 600u
let osc = v(xdut.osc)
wrdata mismatch.dat vdd osc
.endc
.end
