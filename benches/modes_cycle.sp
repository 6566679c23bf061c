Sictock modes: power cycle to 0 V for 10 us with PD low and READY high
.include spice/sictock.spice
.include benches/trim.inc

* SUPPLY AND INPUTS
* PD is high from the start and released at trel. Once READY is high, VDD falls to 0 V in
* 1 us, stays there for 10 us and ramps back in 10 us, with PD low throughout.
.param trel=10u tcut=950u
Vdd vdd 0 PWL(0 {vdd} {tcut} {vdd} {tcut+1u} 0 {tcut+11u} 0 {tcut+21u} {vdd})
Vpd pdsrc 0 PWL(0 0 {trel} 0 {trel+2n} {vdd})
Xpdinv pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* MACRO
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xdut vdd 0 pd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 clk ready sictock

* LOADS
Xclkload clk 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_1
Xrdyload ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1
Cclk clk 0 50f
Cready ready 0 50f

* The kit's flip-flops settle into the wrong state on microsecond steps unless reltol is
* tightened, so the benches that judge the sequencer run with reltol=1e-5.
.option method=gear trtol=1 reltol=1e-5

.control
set num_threads=1
option abstol=1e-15
save v(vdd) v(pd) v(clk) v(ready) v(xdut.osc) v(xdut.xcore.vc) v(xdut.restart)
tran 1u 2150u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let restart = v(xdut.restart)
set wr_singlescale
set wr_vecnames
wrdata modes_cycle.dat vdd pd clk ready osc vc restart
.endc
.end
