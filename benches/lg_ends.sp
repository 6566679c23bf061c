Sictock loop-gain span: CLK at 0, 27 and 70 C at the lowest and highest LG
* The drift bench's points at LG 0 and 15, to show that the LG range brackets the least drift.
.include benches/running.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc)
foreach code 0 15
  alterparam lg=$code
  foreach temperature 0 27 70
    option temp=$temperature
    reset
    tran 1u 800u
    let osc = v(xdut.osc)
    wrdata lg{$code}_{$temperature}.dat vdd osc
  end
end
.endc
.end
