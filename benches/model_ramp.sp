Sictock model bench: the core and its generator on a driven ramp of VC, the bias at its operating point
* The bias, the regulator, the core, the clock-form generator and the level shifter are wired
* as in the macro, but VC is driven through a switch from a ramp at the corner's slope IB / C,
* with IB from the block run and C read on VC, so the comparator, its first gate and the
* generator turn as in a cycle while nothing of the oscillator's own charging sets the pace.
* While rst is up the switch is open, the core's reset empties C and ends on its own, and the
* ramp waits at 0 V; it starts again as rst falls. The command fills in the trim codes, the core
* with VC as a port, the slope and the record, and reads the trip, the reset width, the
* discharge and the levels of the core's running nets over the settled cycles.

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vpdin pdin 0 {vdd}
.include benches/trim.inc
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode=@LG@ ftcode=@FT@
Xpdinv pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
Xpdbinv pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_2

* BLOCKS
Xbias vdd 0 pd pdb lg0 lg1 lg2 lg3 vbp vbn kick sictock_bias
Xcore vdd 0 pd pdb ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 vbp rst trip_b kick run vc sictock_core_vc
Xvreg vdd 0 pd pdb vbp vbn vdig vdig sictock_vreg
Xclkgen vdig 0 pd trip_b rst pulse pulse_b sictock_clkgen
Xlshift vdd 0 pd run pulse pulse_b osc sictock_lshift
.nodeset v(vbp)={vdd-0.92} v(vbn)=0.45

* DRIVEN RAMP
* up is 1 while rst is above half of vdig; the ramp node charges at the slope from
* @START@ while up is 0, and is pulled to 0 V within a nanosecond while up is 1; the
* switch joins VC to its buffer, so the core's current into VC leaves the slope as it is
Bup up 0 V = (1 + tanh(40 * (v(rst) / v(vdig) - 0.5))) / 2
Bcharge 0 ramp I = @SLOPE@ * 1p * (1 - v(up)) * (1 + tanh((time - @START@) / 10n)) / 2
Bclear ramp 0 I = 1m * v(up) * v(ramp)
Cramp ramp 0 1p
Rramp ramp 0 1T
Eramp ramp_buf 0 ramp 0 1
Bdrive drive 0 V = 1 - v(up)
Sdrive vc ramp_buf drive 0 drive
.model drive sw vt=0.5 vh=0.1 ron=1k roff=1e15

* gear and reltol as in the transistor macro run
.option method=gear reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vc) v(xcore.vcomp) v(trip_b) v(rst) v(vbp) v(xcore.cs) v(xcore.vg13) v(xcore.g) v(xcore.vref)
tran 1u @STOP@
let vc = v(vc)
let vcomp = v(xcore.vcomp)
let trip_b = v(trip_b)
let rst = v(rst)
let vbp = v(vbp)
let cs = v(xcore.cs)
let vg13 = v(xcore.vg13)
let g = v(xcore.g)
let vref = v(xcore.vref)
wrdata ramp.dat vdd vc vcomp trip_b rst vbp cs vg13 g vref
.endc
.end
