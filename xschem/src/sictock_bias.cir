.subckt sictock_bias VDD VSS PD PDB LG0 LG1 LG2 LG3 vbp vbn kick

* PMOS DIODE AND MIRRORS J AND K
XMPd0a pd0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; diode, 2 x 2 of the load unit so vbp is the unit's gate at IB
XMPd0b vbp vbp pd0 VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; diode, 2 x 2 of the load unit so vbp is the unit's gate at IB
XMPd1a pd1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; diode, 2 x 2 of the load unit so vbp is the unit's gate at IB
XMPd1b vbp vbp pd1 VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; diode, 2 x 2 of the load unit so vbp is the unit's gate at IB
XMPj0a pj0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; J = 1, 2 x 2 like the diode, stacked for line
XMPj0b vbn vbp pj0 VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; J = 1, 2 x 2 like the diode, stacked for line
XMPj1a pj1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; J = 1, 2 x 2 like the diode, stacked for line
XMPj1b vbn vbp pj1 VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; J = 1, 2 x 2 like the diode, stacked for line
XMPk vg vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; K = 1, little weight in IB mismatch

* NMOS DIODE
XMN4 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; diode, one N unit, so N is a count of units and vbn is the load unit's gate at IB

* NMOS MIRROR N
* N = 17 + LG units, 25 at the nominal LG = 1000, where the drift is least at tt. LG3..LG0
* switch groups of 8, 4, 2 and 1 units.
XMN3_0 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_1 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_2 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_3 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_4 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_5 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_6 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_7 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_8 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_9 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_10 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_11 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_12 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_13 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_14 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_15 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3_16 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 17 always on
XMN3g0_0 d3 g0 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG0
XMN3g1_0 d3 g1 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG1
XMN3g1_1 d3 g1 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG1
XMN3g2_0 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG2
XMN3g2_1 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG2
XMN3g2_2 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG2
XMN3g2_3 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG2
XMN3g3_0 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_1 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_2 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_3 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_4 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_5 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_6 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMN3g3_7 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by LG3
XMNc vbp vg d3 VSS sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ; cascode holds N's drains low for line

* DEGENERATION MN1 AND MN2
* Nine and six segments of one 18 um unit, 1.35 times the first cut's lengths, so S2/S1 stays 1.5
XMN1_0 vx vg m1_1 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_1 m1_1 vg m1_2 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_2 m1_2 vg m1_3 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_3 m1_3 vg m1_4 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_4 m1_4 vg m1_5 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_5 m1_5 vg m1_6 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_6 m1_6 vg m1_7 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_7 m1_7 vg m1_8 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN1_8 m1_8 vg VSS VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN1 triode, 9 x 18 um sets IB at N = 25
XMN2_0 vg vg m2_1 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN2 saturated, 6 x 18 um
XMN2_1 m2_1 vg m2_2 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN2 saturated, 6 x 18 um
XMN2_2 m2_2 vg m2_3 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN2 saturated, 6 x 18 um
XMN2_3 m2_3 vg m2_4 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN2 saturated, 6 x 18 um
XMN2_4 m2_4 vg m2_5 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN2 saturated, 6 x 18 um
XMN2_5 m2_5 vg vx VSS sky130_fd_pr__nfet_01v8 W=0.62 L=18 nf=1 ; MN2 saturated, 6 x 18 um

* START-UP DAMPING
* The kick leaves the loop far above its working point. Without damping the tail from above
* took 513 us at LG 0 and ss_cold, while 3 pF on vx made the hot corners undershoot and took
* 515 us at LG 0 and fs_hot on the extracted bias. 1.8 pF balances the two at about 400 us.
XCx0 vx VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=15 ; 0.9 pF, top plate on vx, damps the start-up overshoot
XCx1 vx VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=15 ; 0.9 pF, top plate on vx, damps the start-up overshoot

* LOOP-GAIN TRIM
XMPi0 lg0_b LG0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNi0 lg0_b LG0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNsg0 vbn LG0 g0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog0 g0 lg0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMPi1 lg1_b LG1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNi1 lg1_b LG1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNsg1 vbn LG1 g1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog1 g1 lg1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMPi2 lg2_b LG2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNi2 lg2_b LG2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNsg2 vbn LG2 g2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog2 g2 lg2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMPi3 lg3_b LG3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNi3 lg3_b LG3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-down
XMNsg3 vbn LG3 g3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog3 g3 lg3_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage

* POWER-DOWN CLAMPS
XMPcl vbp PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; vbp to VDD, long for leakage
XMNcln vbn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; vbn to VSS, long for leakage
XMNclg vg PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; MN1 gate to VSS, long for leakage

* START-UP
* idle has its capacitor to VDD, so it follows every supply rise and reads "not running" unless
* the loop sinks more than C dV/dt through MNrun. A loop that dies pulls nothing, so a supply
* event with PD low always ends in a kick. A loop that stops at a steady supply leaves vbp at
* VDD and vg at VSS, and MPra then lifts idle from vbp. While the loop runs, vg sits above vbp
* minus 0.5 V, so MPra is deep in subthreshold and MNrun takes its current.
XMPpd idle PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; PD sets idle high, re-arms the start-up at every release
XMPra idle vg vbp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; re-arms a stopped loop, long to keep its running current at pA
XMNrun idle vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, sinks IB from idle while the loop runs
XCm idle VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.51 pF, top plate on idle, carries idle up with VDD
XMPdt idle_b idle VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ; weak, so the trip sits near the nfet threshold
XMNdt idle_b idle VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; small gate keeps idle light against Cm
XMPnr1 nr idle_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; NOR of idle_b and PD, long to limit crowbar
XMPnr2 kick PD nr VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; NOR of idle_b and PD, long to limit crowbar
XMNnr1 kick idle_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; NOR of idle_b and PD, long to limit crowbar
XMNnr2 kick PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; NOR of idle_b and PD, long to limit crowbar
XMNk1 vbp kick k1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; kick pulls vbp down, W=0.42 L=20 stacks fail to converge at ss
XMNk2 k1 kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; kick pulls vbp down, stack limits it


.ends
