Sictock model bench: bias and core as blocks, IB and VREF at three temperatures
* The bias runs its real loads, the core and the regulator, and the core's reset is held off
* by a kit inverter. IB is read through a copy of the charging source (two series pairs of
* the unit) on vbp, with its drain in the middle of VC's ramp, and the current of one unit,
* which feeds the pair and the comparator's diode, through a copy with its drain near
* theirs. A copy of MN13 on a third unit drives three copies of MN14, with their sources at
* VREF, at 20 mV above it, and at VREF with the gate 20 mV up. The command fills in the trim
* codes and two operating points for each temperature, which print "block TEMP IB IBU VREF"
* and "source TEMP I14 I14SOURCE I14GATE".

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vpdin pdin 0 {vdd}
.include benches/trim.inc
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode=@LG@ ftcode=@FT@
Xpdinv pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
Xpdbinv pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_2
Xrstinv vdd 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* BLOCKS
Xbias vdd 0 pd pdb lg0 lg1 lg2 lg3 vbp vbn kick sictock_bias
Xcore vdd 0 pd pdb ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 vbp rst trip_b kick run sictock_core
Xvreg vdd 0 pd pdb vbp vbn vdig vdig sictock_vreg
.nodeset v(vbp)={vdd-0.92} v(vbn)=0.45

* IB COPY
Xsa sa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsb sa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsc sd vbp sa vdd sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsd sd vbp sa vdd sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vib sd ramp 0
Vramp ramp 0 0.06
Xunit su vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vibu su diode 0
Vdiode diode 0 0.55

* COMPARATOR COPY
Xsource s13 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xs13 s13 s13 sref 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs14 sdrain s13 s14 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs14h sdrain s13 s14h 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsref sref 0 0.12
Vs14 s14 0 0.12
Xs14g sdrain g14 sref 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vs14h s14h 0 0.14
Vg14 g14 s13 0.02
Vsdrain sdrain 0 0.6

.control
set num_threads=1
@POINTS@
.endc
.end
