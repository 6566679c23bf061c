Sictock wake-up: supply ramp, two releases, READY and settled CLK
.include spice/sictock.spice
.include benches/trim.inc

* SUPPLY AND INPUTS
* The supply ramps with PD high, PD is released, pulsed high mid-cycle, and released again.
* At ss_cold the first CLK period after the first READY ends near 880 us, and the sixth CLK
* period after the second READY near 2650 us, inside the 2.8 ms record.
.param tramp=50u trel1=60u tpd=1000u tpdw=40u
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vpd pdsrc 0 PWL(0 0 {trel1} 0 {trel1+20n} {vdd} {tpd} {vdd} {tpd+20n} 0 {tpd+tpdw} 0 {tpd+tpdw+20n} {vdd})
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
save v(vdd) v(pd) v(clk) v(ready) v(xdut.osc) v(xdut.xcore.vc) v(xdut.vdig)
tran 1u 2800u
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let vdig = v(xdut.vdig)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vdd pd clk ready osc vc vdig
.endc
.end
