Sictock frequency against supply, 1.6 to 2.0 V
* Each supply starts from a release of PD, so the bias and start-up run as in the product.
* CLK is osc divided by exactly two (the wake bench shows it), so the post script reports f_osc / 2.
.param trel=10u
.include benches/release.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
foreach supply 1.6 1.8 2.0
  alterparam vdd=$supply
  reset
  tran 1u 800u
  let osc = v(xdut.osc)
  wrdata line_$supply.dat vdd osc
end
.endc
.end
