Sictock frequency of one mismatch sample
* The sample starts from a release of PD, so the bias and start-up run as in the product.
* CLK is osc divided by exactly two (the wake bench shows it), so the post script reports f_osc / 2.
.param trel=10u
.include benches/release.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
tran 1u 800u
let osc = v(xdut.osc)
wrdata mismatch.dat vdd osc
.endc
.end
