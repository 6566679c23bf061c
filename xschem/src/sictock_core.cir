.subckt sictock_core VDD VSS PD PDB FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 vbp rst trip_b kick run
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
* The fixed part and the FT units. Every FT unit is one 2.1 um MIM cell, so a weight is a count.
XC1A vc VSS sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 ; fixed part, one of two, puts FT 0 near 1.7 times the nominal frequency at tt
XC1B vc VSS sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 ; fixed part, one of two, puts FT 0 near 1.7 times the nominal frequency at tt
* FREQUENCY TRIM
* FT6..FT0 switch 64 to 1 fine units. FT7 adds 127 coarse units and a second set of fine units
* beside the first, so the step doubles where the period is longer and the range reaches 0.55
* times the nominal frequency with no step above 0.7%. Both devices of every switch take one
* gate, because the channel of an on device under an off one would load the open unit's
* plate with about 7 fF, near a unit's own 10.4 fF.
* The coarse set is one unit short of 128 because the fine plates, all off at the carry, load
* VC through their wiring with about one and a half units more than the coarse plate does, so
* a full set would make the step from 127 to 128 about two and a half units.
* The switches are L=4 stacks no wider than 0.42 um up to 32 units, 0.84 um for 64 and 1.68 um
* for the coarse set, because the off channels leak in proportion to width and together must
* stay under 0.1% of IB at 70 C. They still bring the units' plates back to VSS well inside
* the reset.
XCF0_0 vc bf0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT0
XMSF0A bf0 FT0 f0_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF0B f0_m FT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCF1_0 vc bf1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT1
XCF1_1 vc bf1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT1
XMSF1A bf1 FT1 f1_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF1B f1_m FT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCF2_0 vc bf2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT2
XCF2_1 vc bf2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT2
XCF2_2 vc bf2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT2
XCF2_3 vc bf2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT2
XMSF2A bf2 FT2 f2_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF2B f2_m FT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCF3_0 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_1 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_2 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_3 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_4 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_5 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_6 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XCF3_7 vc bf3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT3
XMSF3A bf3 FT3 f3_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF3B f3_m FT3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCF4_0 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_1 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_2 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_3 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_4 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_5 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_6 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_7 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_8 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_9 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_10 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_11 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_12 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_13 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_14 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XCF4_15 vc bf4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT4
XMSF4A bf4 FT4 f4_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF4B f4_m FT4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCF5_0 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_1 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_2 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_3 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_4 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_5 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_6 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_7 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_8 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_9 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_10 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_11 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_12 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_13 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_14 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_15 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_16 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_17 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_18 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_19 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_20 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_21 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_22 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_23 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_24 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_25 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_26 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_27 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_28 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_29 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_30 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XCF5_31 vc bf5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT5
XMSF5A bf5 FT5 f5_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF5B f5_m FT5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCF6_0 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_1 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_2 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_3 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_4 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_5 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_6 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_7 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_8 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_9 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_10 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_11 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_12 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_13 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_14 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_15 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_16 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_17 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_18 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_19 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_20 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_21 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_22 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_23 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_24 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_25 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_26 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_27 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_28 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_29 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_30 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_31 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_32 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_33 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_34 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_35 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_36 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_37 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_38 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_39 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_40 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_41 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_42 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_43 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_44 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_45 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_46 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_47 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_48 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_49 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_50 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_51 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_52 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_53 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_54 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_55 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_56 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_57 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_58 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_59 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_60 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_61 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_62 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XCF6_63 vc bf6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; fine unit of FT6
XMSF6A bf6 FT6 f6_m VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSF6B f6_m FT6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XCD0_0 vc bd0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT0, on with FT7
XMSD0A bd0 dn0 d0_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT0 and FT7
XMSD0B d0_m dn0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT0 and FT7
XCD1_0 vc bd1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT1, on with FT7
XCD1_1 vc bd1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT1, on with FT7
XMSD1A bd1 dn1 d1_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT1 and FT7
XMSD1B d1_m dn1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT1 and FT7
XCD2_0 vc bd2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT2, on with FT7
XCD2_1 vc bd2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT2, on with FT7
XCD2_2 vc bd2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT2, on with FT7
XCD2_3 vc bd2 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT2, on with FT7
XMSD2A bd2 dn2 d2_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT2 and FT7
XMSD2B d2_m dn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT2 and FT7
XCD3_0 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_1 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_2 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_3 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_4 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_5 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_6 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XCD3_7 vc bd3 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT3, on with FT7
XMSD3A bd3 dn3 d3_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT3 and FT7
XMSD3B d3_m dn3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT3 and FT7
XCD4_0 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_1 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_2 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_3 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_4 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_5 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_6 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_7 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_8 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_9 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_10 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_11 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_12 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_13 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_14 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XCD4_15 vc bd4 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT4, on with FT7
XMSD4A bd4 dn4 d4_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT4 and FT7
XMSD4B d4_m dn4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT4 and FT7
XCD5_0 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_1 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_2 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_3 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_4 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_5 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_6 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_7 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_8 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_9 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_10 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_11 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_12 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_13 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_14 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_15 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_16 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_17 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_18 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_19 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_20 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_21 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_22 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_23 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_24 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_25 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_26 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_27 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_28 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_29 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_30 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XCD5_31 vc bd5 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT5, on with FT7
XMSD5A bd5 dn5 d5_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT5 and FT7
XMSD5B d5_m dn5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT5 and FT7
XCD6_0 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_1 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_2 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_3 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_4 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_5 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_6 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_7 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_8 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_9 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_10 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_11 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_12 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_13 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_14 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_15 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_16 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_17 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_18 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_19 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_20 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_21 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_22 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_23 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_24 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_25 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_26 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_27 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_28 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_29 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_30 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_31 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_32 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_33 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_34 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_35 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_36 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_37 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_38 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_39 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_40 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_41 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_42 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_43 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_44 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_45 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_46 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_47 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_48 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_49 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_50 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_51 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_52 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_53 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_54 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_55 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_56 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_57 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_58 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_59 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_60 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_61 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_62 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XCD6_63 vc bd6 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; second fine unit of FT6, on with FT7
XMSD6A bd6 dn6 d6_m VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT6 and FT7
XMSD6B d6_m dn6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ; stacked, narrow and long for leakage, on with FT6 and FT7
XCC_0 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_1 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_2 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_3 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_4 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_5 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_6 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_7 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_8 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_9 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_10 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_11 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_12 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_13 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_14 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_15 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_16 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_17 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_18 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_19 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_20 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_21 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_22 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_23 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_24 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_25 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_26 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_27 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_28 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_29 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_30 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_31 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_32 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_33 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_34 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_35 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_36 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_37 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_38 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_39 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_40 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_41 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_42 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_43 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_44 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_45 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_46 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_47 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_48 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_49 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_50 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_51 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_52 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_53 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_54 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_55 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_56 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_57 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_58 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_59 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_60 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_61 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_62 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_63 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_64 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_65 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_66 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_67 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_68 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_69 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_70 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_71 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_72 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_73 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_74 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_75 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_76 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_77 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_78 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_79 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_80 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_81 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_82 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_83 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_84 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_85 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_86 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_87 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_88 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_89 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_90 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_91 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_92 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_93 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_94 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_95 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_96 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_97 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_98 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_99 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_100 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_101 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_102 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_103 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_104 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_105 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_106 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_107 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_108 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_109 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_110 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_111 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_112 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_113 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_114 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_115 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_116 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_117 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_118 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_119 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_120 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_121 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_122 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_123 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_124 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_125 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XCC_126 vc bc sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 ; coarse unit of FT7
XMSCA bc FT7 c_m VSS sky130_fd_pr__nfet_01v8 W=1.68 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
XMSCB c_m FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=4 nf=1 ; stacked, narrow and long so the off channel leaks under 0.1% of IB at 70 C
* COARSE-BIT GATES
* static AND of each fine bit with FT7 for the second fine set
XMPa0 dn0_b FT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb0 dn0_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa0 dn0_b FT0 an0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb0 an0 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc0 dn0 dn0_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc0 dn0 dn0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMPa1 dn1_b FT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb1 dn1_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa1 dn1_b FT1 an1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb1 an1 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc1 dn1 dn1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc1 dn1 dn1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMPa2 dn2_b FT2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb2 dn2_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa2 dn2_b FT2 an2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb2 an2 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc2 dn2 dn2_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc2 dn2 dn2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMPa3 dn3_b FT3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb3 dn3_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa3 dn3_b FT3 an3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb3 an3 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc3 dn3 dn3_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc3 dn3 dn3_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMPa4 dn4_b FT4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb4 dn4_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa4 dn4_b FT4 an4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb4 an4 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc4 dn4 dn4_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc4 dn4 dn4_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMPa5 dn5_b FT5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb5 dn5_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa5 dn5_b FT5 an5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb5 an5 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc5 dn5 dn5_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc5 dn5 dn5_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMPa6 dn6_b FT6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPb6 dn6_b FT7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNa6 dn6_b FT6 an6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMNb6 an6 FT7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; static NAND, long for leakage
XMPc6 dn6 dn6_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
XMNc6 dn6 dn6_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, drives the switch at VDD level
* RESET SWITCH
XMN16A vc rst rs VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ; short and narrow for little channel charge, which lands on the fixed part alone as rst falls; empties C at FT 255 with a 37 ns time constant at tt, to 1 mV in about 245 ns of the 1.1 us reset
XMN16B rs rst VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ; longer, keeps the stack's off leakage low under the short MN16A
* POWER-DOWN CLAMPS
XMN18 vc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, holds C discharged
XMN19 vcomp PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, keeps the first gate off
XMN20 g PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, pair gate starts from VSS every release
XMN21 vg13 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, comparator gate starts from VSS every release
XMN18K vc hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, holds C discharged through the bias start-up's surge
XMN19K vcomp hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ; long, sinks the charging source's surge while hold is high
XMP18 trip_b PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, reports vcomp low while powered down
* START-UP KICK
* The plates hang from PDB only while run is low, so a supply step in operation
* cannot reach g and vg13 through them.
XC2 g lift sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; PDB's rise at release lifts the pair gate near its level
XC3 vg13 lift sky130_fd_pr__cap_mim_m3_1 W=11 L=11 ; PDB's rise at release lifts VG13 near its level
XMPlift lift run PDB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; passes PDB to the plates until run rises, then leaves them floating near VDD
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
XMP31 hold kick_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; inverter, hold is high while kick_b is low; L=1 keeps the through current small as kick_b ramps
XMN31 hold kick_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; inverter, hold falls once kick_b has risen; L=1 keeps the through current small as kick_b ramps
XMP32A rn PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
XMP32B run hold rn VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
XMN32A run hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
XMN32B run PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; NOR of hold and PD, run lets the level shifter pass pulses
.ends
