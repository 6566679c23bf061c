Sictock CLK at one FT code
* The record holds seven osc periods at the top code, the longest, so one deck serves every
* code of the trim table.
.include benches/running.inc
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
tran 1u 950u
let osc = v(xdut.osc)
wrdata point.dat vdd osc
.endc
.end
