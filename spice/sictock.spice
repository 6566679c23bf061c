* Sictock wake-up timer macro
.subckt sictock VDD VSS PD CODE0 CODE1 CODE2 CLK READY

* POWER-DOWN INVERTER
Xpdinv PD VSS VSS VDD VDD pdb sky130_fd_sc_hd__inv_1

* ANALOG BLOCKS
Xbias VDD VSS PD pdb CODE0 CODE1 CODE2 vbp vbn kick sictock_bias
Xcore VDD VSS PD pdb vbp rst trip_b kick run sictock_core
* the regulator senses vdig at the macro level, so a bench can break its loop
Xvreg VDD VSS PD pdb vbp vbn vdig vdig sictock_vreg
Xclkgen vdig VSS PD trip_b rst pulse pulse_b sictock_clkgen
Xlshift VDD VSS PD run pulse pulse_b osc sictock_lshift

* SEQUENCER
* The flops are reset while the core is not running (PD, or the start-up's stretched kick),
* so a supply ramp with PD low restarts the count as a release does.
Xruninv run VSS VSS VDD VDD restart sky130_fd_sc_hd__inv_1
Xseq osc restart CLK READY VDD VSS sictock_seq
.ends
