* Macro running from the operating point, nominal code, outputs loaded
* PD is low from the start, so the operating point holds the running bias. VC starts
* discharged, which begins the first ramp at once.
.include spice/sictock.spice

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vpdin pdin 0 {vdd}
* The code is a parameter, so that the code span runs from the same deck (nominal 100).
.param code2=1 code1=0 code0=0
Vc2 code2_n 0 {vdd*(1-code2)}
Vc1 code1_n 0 {vdd*(1-code1)}
Vc0 code0_n 0 {vdd*(1-code0)}
Xpdinv pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
Xc2inv code2_n 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_2
Xc1inv code1_n 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_2
Xc0inv code0_n 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_2

* MACRO
Xdut vdd 0 pd code0 code1 code2 clk ready sictock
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
