.subckt sictock_clkgen vdig VSS PD trip_b rst pulse pulse_b
* TRIP RECEIVER
XMP1 tripped trip_b pr vdig sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b moves on IB alone, so crowbar is limited
XMP2 pr trip_b vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b moves on IB alone, so crowbar is limited
XMN1 tripped trip_b nr VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b moves on IB alone, so crowbar is limited
XMN2 nr trip_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, trip_b moves on IB alone, so crowbar is limited
XMN3 tripped PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; no set while powered down
XMP4 released tripped vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; minimum inverter
XMN4 released tripped VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; minimum inverter

* LATCH, SET SIDE
XMP5 sn tripped vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; NOR of tripped and rst, series pull-up at twice the width
XMP6 rst_b rst sn vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; NOR of tripped and rst, series pull-up at twice the width
XMN5 rst_b tripped VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; set input
XMN6 rst_b rst VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; holds the set
* LATCH, RESET SIDE
XMP7 r1 PD vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; three in series, twice the width
XMP8 r2 width r1 vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; three in series, twice the width, small gate on width
XMP9 r2 released r1 vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; three in series, twice the width
XMP10 rst rst_b r2 vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; three in series, twice the width
XMN7 rst PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; PD holds the latch in reset
XMN8 rst width rc VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; reset once the minimum width has passed
XMN9 rc released VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; and trip_b reports vcomp low again
XMN10 rst rst_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; holds the reset

* OUTPUT BUFFERS
XMP13 pulse rst_b vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; drives the level shifter
XMN13 pulse rst_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; drives the level shifter
XMP14 pulse_b pulse vdig vdig sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; drives the level shifter
XMN14 pulse_b pulse VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; drives the level shifter

* MINIMUM WIDTH
XMP15 strobe pulse vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ; weak, strobe rises slowly at the end of the reset, so the clamp returns the charge as it comes
XMN15 strobe pulse VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ; strong, strobe falls after the clamp is off and carries width down at once
XC4 width strobe sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; about three times the rest of width, carries it down near VSS when the latch sets
XMP11 width pulse vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; clamp, holds width at vdig while the latch is reset
XMP12A width VSS tw1 vdig sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ; always on, stack of three recharges width in about 1.25 times the time MN16A/B need to empty the top FT code to 0.1 mV
XMP12B tw1 VSS tw2 vdig sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ; stack of three, 1.6 times the first cut's length for the largest FT capacitance
XMP12C tw2 VSS vdig vdig sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ; stack of three, its gates switch no charge

* WIRE LOADS
Cw_rst rst VSS 3f ; wire estimate, removed once drawn
Cw_pulse pulse VSS 2f ; wire estimate, removed once drawn
Cw_pulse_b pulse_b VSS 2f ; wire estimate, removed once drawn
.ends
