* start-up devices as the schematic names them, among others that share some of their nets
.subckt sictock_bias VDD VSS PD PDB LG0 LG1 LG2 LG3 vbp vbn kick
XMN4 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=3 nf=1
XMPpd idle PDB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
XMPra idle vg vbp VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1
XMNrun idle vbn VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=3 nf=1
XCm idle VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XMPdt idle_b idle VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1
XMNdt idle_b idle VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
XMPnr1 nr idle_b VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1
XMPnr2 kick PD nr VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1
XMNnr1 kick idle_b VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1
XMNk1 vbp kick k1 VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1
XMNk2 k1 kick VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1
.ends
