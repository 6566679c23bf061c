.subckt sictock_core VDD VSS PD PDB vbp rst trip_b kick run
* UNIT SOURCES
XMP11 g vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; unit, IB into the pair diode
XMP13 vg13 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; unit, IB into the comparator diode
* CHARGING SOURCE
XMP14A cs vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; 2 x 2 units, IB with half the unit's mismatch
XMP14B cs vbp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; 2 x 2 units, IB with half the unit's mismatch
XMP14C vcomp vbp cs VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; 2 x 2 units, IB with half the unit's mismatch
XMP14D vcomp vbp cs VDD sky130_fd_pr__pfet_01v8 W=3 L=12 nf=1 ; 2 x 2 units, IB with half the unit's mismatch
* REFERENCE PAIR
XMN11 vref g VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit at 2 IB, centre of the 5 x 5 array
XMN12_1 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_2 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_3 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_4 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_5 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_6 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_7 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_8 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_9 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_10 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_11 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_12 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_13 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_14 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_15 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_16 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_17 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_18 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_19 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_20 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_21 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_22 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_23 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
XMN12_24 g g vref VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ; pair unit, 24 of them give VREF = Ut ln 49
* COMPARATOR
XMN13 vg13 vg13 vref VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; unit, matched to MN14 for the comparator offset
XMN14 vcomp vg13 vc VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; unit, carries IB into C until VC reaches VREF
* FIRST GATE
XMN17 trip_b vcomp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; smallest gate for Cx, W/L puts the trip at least 8 Ut above VREF at ff and 70 C
XMP17 trip_b vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ; about 2 IB pull-up, flows only while vcomp is high
* TIMING CAPACITOR
XC1A vc VSS sky130_fd_pr__cap_mim_m3_1 W=15.58 L=15.58 ; one of four units, 1.94 pF in all, sized for CLK at 8.0 kHz in the wake bench on the extracted core, at most 30 um a side for the generator
XC1B vc VSS sky130_fd_pr__cap_mim_m3_1 W=15.58 L=15.58 ; one of four units, 1.94 pF in all, sized for CLK at 8.0 kHz in the wake bench on the extracted core, at most 30 um a side for the generator
XC1C vc VSS sky130_fd_pr__cap_mim_m3_1 W=15.58 L=15.58 ; one of four units, 1.94 pF in all, sized for CLK at 8.0 kHz in the wake bench on the extracted core, at most 30 um a side for the generator
XC1D vc VSS sky130_fd_pr__cap_mim_m3_1 W=15.58 L=15.58 ; one of four units, 1.94 pF in all, sized for CLK at 8.0 kHz in the wake bench on the extracted core, at most 30 um a side for the generator
* RESET SWITCH
XMN16A vc rst rs VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; stacked, discharges C in a few ns, leaks little when hot
XMN16B rs rst VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; stacked, discharges C in a few ns, leaks little when hot
* POWER-DOWN CLAMPS
XMN18 vc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, holds C discharged
XMN19 vcomp PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, keeps the first gate off
XMN20 g PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, pair gate starts from VSS every release
XMN21 vg13 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, comparator gate starts from VSS every release
XMN18K vc hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, holds C discharged through the bias start-up's surge
XMN19K vcomp hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, sinks the charging source's surge while hold is high
XMP18 trip_b PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, reports vcomp low while powered down
* START-UP KICK
XC2 g PDB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; PDB's rise at release lifts the pair gate near its level
XC3 vg13 PDB sky130_fd_pr__cap_mim_m3_1 W=11 L=11 ; PDB's rise at release lifts VG13 near its level
* KICK STRETCH
* vbp stays low for a few microseconds after the kick ends, and vdig comes up in that time,
* so hold outlasts the kick, and run keeps the level shifter quiet while the logic rail ramps.
XMN30 kick_b kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; kick_b falls at once when the kick starts
XMP30A kick_b kick sk1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, rises kick_b in about 5 us at tt
XMP30B sk1 kick sk2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, rises kick_b in about 5 us at tt
XMP30C sk2 kick sk3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, rises kick_b in about 5 us at tt
XMP30D sk3 kick sk4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, rises kick_b in about 5 us at tt
XMP30E sk4 kick sk5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, rises kick_b in about 5 us at tt
XMP30F sk5 PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; cuts the stack in power-down, so MN30P draws nothing
XMN30P kick_b PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; hold is high through power-down, so run cannot rise before it at release
XC30 kick_b VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF sets the stretch with the stack
XMP31 hold kick_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; long, kick_b ramps slowly through it once a release
XMN31 hold kick_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; long, kick_b ramps slowly through it once a release
XMP32A rn PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
XMP32B run hold rn VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
XMN32A run hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
XMN32B run PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
.ends
