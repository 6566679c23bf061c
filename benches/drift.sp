Sictock frequency drift over 0 to 70 C
* Each temperature starts from a release of PD, so the bias and start-up run as in the product.
.param trel=10u
.include benches/release.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
foreach temperature 0 10 27 40 55 70
  option temp=$temperature
  tran 1u 800u
  let osc = v(xdut.osc)
  wrdata drift_$temperature.dat vdd osc
end
.endc
.end
