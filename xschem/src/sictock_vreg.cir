.subckt sictock_vreg VDD VSS PD PDB vbp vbn vdig fb

* REPLICA GATE
XMP20 vrep vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; unit source, IB
XMP21 nrep nrep vrep vrep sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ; logic pfet at IB, at L=0.15 it leaks IB at ff_hot and sets no voltage
XMN21 nrep nrep VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; logic nfet at IB, same L as MP21

* OTA
XMN22 nmir vrep tail VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; pair, non-inverting, L=8 for gain, 16 um2 for about 2 mV offset
XMN23 vdig fb tail VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; pair, inverting, sensed at fb, matches MN22
XMP22 nmir nmir VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ; lvt leaves the pair 0.42 V at ss_cold and 1.5 V
XMP23 vdig nmir VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ; mirror output, matches MP22
XMN24 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; tail unit 1 of 4
XMN25 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; tail unit 2 of 4
XMN26 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; tail unit 3 of 4
XMN27 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; tail unit 4 of 4

* DECOUPLING
XMN28 VSS vdig VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=18 nf=2 ; 252 um2 holds the switched charge's dip under 5%, the 4 IB tail still slews it up in time
Cw_vdig vdig VSS 10f ; wire estimate, removed once drawn

* POWER-DOWN
XMN29 vdig PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; L=1 leaks 1.5 pA at ff_hot
XMN30 vrep PD pdrep VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, 0.35 pA on the replica at ff_hot
XMN31 pdrep PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, 0.35 pA on the replica at ff_hot
XMP24 nmir PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; turns the mirror off, so the OTA cannot fight MN29
.ends
