Sictock modes: power cycle to 0 V for 10 us with PD low and READY high
.include spice/sictock.spice

* SUPPLY AND INPUTS
* PD is high from the start and released at trel. Once READY is high, VDD falls to 0 V in
* 1 us, stays there for 10 us and ramps back in 10 us, with PD low throughout.
.param trel=10u tcut=850u
Vdd vdd 0 PWL(0 {vdd} {tcut} {vdd} {tcut+1u} 0 {tcut+11u} 0 {tcut+21u} {vdd})
Vpd pdsrc 0 PWL(0 0 {trel} 0 {trel+2n} {vdd})
Vcode code_n 0 0
Xpdinv pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
Xc2inv code_n 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_2
Xc1inv vdd 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_2
Xc0inv vdd 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_2

* MACRO
Xdut vdd 0 pd code0 code1 code2 clk ready sictock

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
tran 1u 2050u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let restart = v(xdut.restart)
set wr_singlescale
set wr_vecnames
wrdata modes_cycle.dat vdd pd clk ready osc vc restart
.endc
.end
