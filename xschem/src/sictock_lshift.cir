.subckt sictock_lshift VDD VSS PD run in in_b out
* INPUT PAIR
XMN1 nb in n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ; pulls nb down against MP1 with vdig near 1.0 V at ss_cold, L above minimum for leakage
XMN1R n1 run VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ; wide so MN1 still wins, cuts MN1 off while the logic rail ramps
XMN2 na in_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ; mirror of MN1 for the other latch side
* CROSS-COUPLED LOADS
XMP1 nb na VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; narrow and long so the input nfet wins the fight, short enough to keep the gate charge small
XMP2 na nb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; mirror of MP1
* POWER-DOWN
XMN3 na PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; holds na low so nb is high and out low while vdig is off, with MN1R cut off
* OUTPUT INVERTER
XMP4 out nb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ; drives a few flop clock pins in a few ns, L limits leakage and crowbar
XMN4 out nb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ; L limits crowbar while nb rises through the weak MP1
* WIRE LOADS
Cw_na na VSS 1f ; wire estimate, removed once drawn
Cw_nb nb VSS 1f ; wire estimate, removed once drawn
Cw_out out VSS 2f ; wire estimate, removed once drawn
.ends
