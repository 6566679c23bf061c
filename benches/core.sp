Sictock core cycle: reset, ramp and trip of the settled oscillator
* Every block runs as in the macro, from the operating point. The post script reads the
* core's nodes over the settled cycles.
.include benches/running.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.osc) v(xdut.xcore.vc) v(xdut.xcore.vref) v(xdut.xcore.vcomp) v(xdut.trip_b) v(xdut.rst)
tran 1u 720u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let vref = v(xdut.xcore.vref)
let vcomp = v(xdut.xcore.vcomp)
let trip_b = v(xdut.trip_b)
let rst = v(xdut.rst)
wrdata core.dat vdd osc vc vref vcomp trip_b rst
.endc
.end
