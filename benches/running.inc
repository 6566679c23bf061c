* Macro running from the operating point, nominal code, outputs loaded
* PD is low from the start, so the operating point holds the running bias. VC starts
* discharged, which begins the first ramp at once.
.include spice/sictock.spice
.include benches/trim.inc

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vpdin pdin 0 {vdd}
Xpdinv pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* MACRO
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xdut vdd 0 pd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 clk ready sictock
.ic v(xdut.xcore.vc)=0
* A self-biased reference also has a dead operating point, from which nothing would start
* with the supply steady, so the bias nodes are given guesses near their running levels.
.nodeset v(xdut.vbp)={vdd-0.92} v(xdut.vbn)=0.45

* LOADS
Xclkload clk 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_1
Xrdyload ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1
Cclk clk 0 50f
Cready ready 0 50f

.option method=gear
