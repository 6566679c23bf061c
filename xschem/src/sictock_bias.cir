.subckt sictock_bias VDD VSS PD PDB CODE0 CODE1 CODE2 vbp vbn kick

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
* N is 19 units at the nominal code 100, 12 at 000 and 38 at 111.
XMN3_0 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_1 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_2 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_3 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_4 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_5 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_6 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_7 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_8 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_9 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_10 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3_11 d3 vbn vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit, one of 12 always on
XMN3g0_0 d3 g0 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE0
XMN3g1_0 d3 g1 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1
XMN3g1_1 d3 g1 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1
XMN3g1_2 d3 g1 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1
XMN3g1_3 d3 g1 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1
XMN3g2_0 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g2_1 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g2_2 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g2_3 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g2_4 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g2_5 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g2_6 d3 g2 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE2
XMN3g3_0 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE0.CODE2
XMN3g3_1 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE0.CODE2
XMN3g3_2 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE0.CODE2
XMN3g3_3 d3 g3 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE0.CODE2
XMN3g4_0 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_1 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_2 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_3 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_4 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_5 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_6 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_7 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_8 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMN3g4_9 d3 g4 vx VSS sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ; N unit switched by CODE1.CODE2
XMNc vbp vg d3 VSS sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ; cascode holds N's drains low for line

* DEGENERATION MN1 AND MN2
XMN1_0 vx vg m1_1 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN1 triode, 6 x 20 um sets IB
XMN1_1 m1_1 vg m1_2 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN1 triode, 6 x 20 um sets IB
XMN1_2 m1_2 vg m1_3 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN1 triode, 6 x 20 um sets IB
XMN1_3 m1_3 vg m1_4 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN1 triode, 6 x 20 um sets IB
XMN1_4 m1_4 vg m1_5 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN1 triode, 6 x 20 um sets IB
XMN1_5 m1_5 vg VSS VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN1 triode, 6 x 20 um sets IB
XMN2_0 vg vg m2_1 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN2 saturated, S2/S1 = 1.50
XMN2_1 m2_1 vg m2_2 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN2 saturated, S2/S1 = 1.50
XMN2_2 m2_2 vg m2_3 VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN2 saturated, S2/S1 = 1.50
XMN2_3 m2_3 vg vx VSS sky130_fd_pr__nfet_01v8 W=0.62 L=20 nf=1 ; MN2 saturated, S2/S1 = 1.50

* CODE
XMPi0 code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-downs
XMNi0 code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-downs
XMPi1 code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-downs
XMNi1 code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-downs
XMPi2 code2_b CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-downs
XMNi2 code2_b CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static inverter for the pull-downs
XMNsg0_0 vbn CODE0 g0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog0_0 g0 code0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMNsg1_0 vbn CODE1 g1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog1_0 g1 code1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMNsg2_0 vbn CODE2 g2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog2_0 g2 code2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMNsg3_0 vbn CODE0 g3_s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNsg3_1 g3_s1 CODE2 g3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog3_0 g3 code0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMNog3_1 g3 code2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMNsg4_0 vbn CODE1 g4_s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNsg4_1 g4_s1 CODE2 g4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; gate switch, long for leakage from vbn
XMNog4_0 g4 code1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage
XMNog4_1 g4 code2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; holds the group off, long for leakage

* POWER-DOWN CLAMPS
XMPcl vbp PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; vbp to VDD, long for leakage
XMNcln vbn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; vbn to VSS, long for leakage
XMNclg vg PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; MN1 gate to VSS, long for leakage

* START-UP
* idle has its capacitor to VDD, so it follows every supply rise and reads "not running" unless
* the loop sinks more than C dV/dt through MNrun. A loop that dies pulls nothing, so a supply
* event with PD low always ends in a kick.
XMPpd idle PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; PD sets idle high, re-arms the start-up at every release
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
