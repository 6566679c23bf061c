Sictock model bench: the transistor macro from its operating point
* The command takes the transistor CLK from osc's settled period. It also reads the trip,
* the reset width and the discharge from the core's nets, and prints them beside the block
* run's for comparison; the model takes nothing from this run.
.include benches/running.inc

* reltol as in the wake bench, whose CLK figure this run must reproduce
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc) v(xdut.xcore.vc) v(xdut.xcore.vcomp) v(xdut.trip_b) v(xdut.rst)
tran 1u 900u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let vcomp = v(xdut.xcore.vcomp)
let trip_b = v(xdut.trip_b)
let rst = v(xdut.rst)
wrdata macro.dat vdd osc vc vcomp trip_b rst
.endc
.end
