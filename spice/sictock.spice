* Sictock wake-up timer macro
.subckt sictock VDD VSS PD LG0 LG1 LG2 LG3 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 CLK READY

* POWER-DOWN FILTER
* Every block takes PD from the filter. A pulse shorter than its filter time (0.7 to 1.3 us)
* reaches no block, and a longer one holds every block in power-down for at least the
* filter's minimum width, so each clamp completes and the release is a full restart.
Xpdfilt VDD VSS PD pdi pdib sictock_pdfilt

* ANALOG BLOCKS
Xbias VDD VSS pdi pdib LG0 LG1 LG2 LG3 vbp vbn kick sictock_bias
Xcore VDD VSS pdi pdib FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 vbp rst trip_b kick run sictock_core
* the regulator senses vdig at the macro level, so a bench can break its loop
Xvreg VDD VSS pdi pdib vbp vbn vdig vdig sictock_vreg
Xclkgen vdig VSS pdi trip_b rst pulse pulse_b sictock_clkgen
Xlshift VDD VSS pdi run pulse pulse_b osc sictock_lshift

* SEQUENCER
* The flops are reset while the core is not running (PD, or the start-up's stretched kick),
* so a supply ramp with PD low restarts the count as a release does.
Xruninv run VSS VSS VDD VDD restart sky130_fd_sc_hd__inv_1
Xseq osc restart CLK READY VDD VSS sictock_seq
.ends
