.subckt sictock_clkgen vdig VSS PD trip_b rst pulse pulse_b
* STARVED RECEIVER
XMP1 a trip_b pr vdig sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b rises on IB alone, so crowbar is limited
XMP2 pr trip_b vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b rises on IB alone, so crowbar is limited
XMN1 a trip_b nr VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b rises on IB alone, so crowbar is limited
XMN2 nr trip_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b rises on IB alone, so crowbar is limited
XMN3 a PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; no reset request while powered down
* MINIMUM WIDTH
XMP4 a_b a vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; minimum inverter
XMN4 a_b a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; minimum inverter
XMP5 s a_b vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; s rises at once when the comparator trips
XMN5 s a_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ; weak, s falls late and holds the reset on, small gate for the vdig dip
* RESET NOR
XMP6 rn a vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; series pull-up, twice the width
XMP7 rst_b s rn vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; series pull-up, twice the width
XMN6 rst_b a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; minimum
XMN7 rst_b s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; minimum
* OUTPUT BUFFERS
XMP8 rst rst_b vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; drives the reset switch gates
XMN8 rst rst_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; drives the reset switch gates
XMP9 pulse rst_b vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; drives the level shifter
XMN9 pulse rst_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; drives the level shifter
XMP10 pulse_b pulse vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; drives the level shifter
XMN10 pulse_b pulse VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; drives the level shifter
* WIRE LOADS
Cw_rst rst VSS 3f ; wire estimate, removed once drawn
Cw_pulse pulse VSS 2f ; wire estimate, removed once drawn
Cw_pulse_b pulse_b VSS 2f ; wire estimate, removed once drawn
.ends
