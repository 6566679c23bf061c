* start-up devices renumbered as an extraction writes them, sources and drains swapped, one
* device line continued
.subckt sictock_core VDD VSS vbp
X0 idle vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12
.ends
.subckt sictock_bias VDD VSS PD PDB CODE0 CODE1 CODE2 vbp vbn kick
X0 kick idle_b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X14 vbp kick k1 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X18 VDD idle idle_b VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X22 VSS kick k1 VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58
+ as=0.145 ps=1.58 w=0.5 l=20
X38 idle vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=12
X53 idle_b idle VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X61 kick PD nr VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X66 nr idle_b VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X71 idle PDB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
.ends
