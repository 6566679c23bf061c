Sictock supply current running and in power-down
.include spice/sictock.spice
.include benches/trim.inc

* SUPPLIES AND INPUTS
* The macro has its own supply source, so the bench's drivers and loads stay out of idd.
.param trel=20u tpd=1500u
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vpd pdsrc 0 PWL(0 0 {trel} 0 {trel+20n} {vdd} {tpd} {vdd} {tpd+20n} 0)
Xpdinv pdsrc 0 0 vbench vbench pd sky130_fd_sc_hd__inv_2

* MACRO
Xtrim vbench 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xdut vdd 0 pd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 clk ready sictock

* LOADS
Xclkload clk 0 0 vbench vbench clk_n sky130_fd_sc_hd__inv_1
Xrdyload ready 0 0 vbench vbench ready_n sky130_fd_sc_hd__inv_1
Cclk clk 0 50f
Cready ready 0 50f

* The kit's flip-flops settle into the wrong state on microsecond steps unless reltol is
* tightened, so the benches that judge the sequencer run with reltol=1e-5.
.option method=gear trtol=1 reltol=1e-5

.control
set num_threads=1
option abstol=1e-15
save v(vdd) v(pd) v(xdut.osc) i(vdd)
tran 1u 2100u
let osc = v(xdut.osc)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat vdd pd osc idd
.endc
.end
