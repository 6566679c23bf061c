Sictock frequency trim: the core at the nominal code, the ends and the largest steps of FT
* Every point starts from the operating point with the bias running. The nominal point has
* the core bench's record and nodes. The others keep osc only, except the top code, whose VC
* gives the ramp start with the largest capacitance.
.include benches/running.inc

* Steps of 0.6% are read from three periods. reltol=1e-4 gives them within 0.03% of a
* run at 1e-5, in half the time.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc) v(xdut.xcore.vc) v(xdut.xcore.vref) v(xdut.xcore.vcomp) v(xdut.trip_b) v(xdut.rst)
tran 1u 600u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let vref = v(xdut.xcore.vref)
let vcomp = v(xdut.xcore.vcomp)
let trip_b = v(xdut.trip_b)
let rst = v(xdut.rst)
wrdata core.dat vdd osc vc vref vcomp trip_b rst

* RANGE AND STEPS
save v(vdd) v(xdut.osc)
foreach code 0 1
  alterparam ft=$code
  reset
  tran 1u 290u
  let osc = v(xdut.osc)
  wrdata ft_{$code}.dat vdd osc
end
foreach code 127 128 129
  alterparam ft=$code
  reset
  tran 1u 470u
  let osc = v(xdut.osc)
  wrdata ft_{$code}.dat vdd osc
end

* TOP CODE
save v(vdd) v(xdut.osc) v(xdut.xcore.vc)
alterparam ft=255
reset
tran 1u 820u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
wrdata ft_255.dat vdd osc vc
.endc
.end
