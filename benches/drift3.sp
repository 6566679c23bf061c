Sictock frequency at 0, 27 and 70 C at one trim code
* The drift bench at the three temperatures of the production read, for the trim table. Its
* record is longer, so that LG 0 still gives seven osc periods.
.include benches/running.inc

* The table's CLK sets FT, so it is read at the ft_point bench's reltol. At ngspice's
* default reltol CLK at LG 8 read 0.11% below ft_point's figure at the same codes.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
foreach temperature 0 27 70
  option temp=$temperature
  tran 1u 900u
  let osc = v(xdut.osc)
  wrdata drift_{$temperature}.dat vdd osc
end
.endc
.end
