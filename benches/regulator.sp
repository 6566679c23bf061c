Regulator loop gain, sictock_vreg loaded by sictock_clkgen and sictock_lshift

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* POWER-DOWN AND CODE INPUTS
Vpdin pdin VSS {vdd}
Xpd pdin VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_2
Xpdb PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_2
Vcodelo codelo VSS 0
Vcodehi codehi VSS {vdd}
Xcode0 codehi VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_2
Xcode1 codehi VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__inv_2
Xcode2 codelo VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__inv_2

* BIAS
Xbias VDD VSS PD PDB CODE0 CODE1 CODE2 vbp vbn sictock_bias

* DEVICE UNDER TEST
Xdut VDD VSS PD PDB vbp vbn vdig sictock_vreg

* LOGIC ON VDIG
* trip_b is held where the core holds it during the ramp.
Xclkgen vdig VSS PD VDD rst pulse pulse_b sictock_clkgen
Crst rst VSS 17f ; reset switch gates in the core
Xlshift VDD VSS PD pulse pulse_b osc sictock_lshift
Xseq osc VSS VSS VDD VDD osc_b sky130_fd_sc_hd__inv_1
Cosc osc VSS 5f ; sequencer clock wiring

* LOOP INJECTION
* The OTA's inverting input is vdig inside the cell, so no series break fits.
* The loop is driven instead at the non-inverting input: vbp moves the
* replica node vrep, vbn is held at AC ground so the tail carries no signal,
* and the loop gain is vdig / (vrep - vdig). This assumes a purely
* differential OTA. Against a literal break of an open copy it reads about
* 4 degrees more phase margin, and its DC gain is not reliable.
Cinj vbp inj 1
Vinj inj VSS dc 0 ac 1
Chold vbn VSS 1

.control
set num_threads=1
save vdig xdut.vrep
op
let vdig_v = v(vdig)
print vdig_v
ac dec 40 1m 100meg
let loop = v(vdig) / (v(xdut.vrep) - v(vdig))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
print dc_gain_db
let ugf = 0
meas ac ugf when loop_db=0
let phase_ugf = 1
meas ac phase_ugf find loop_deg at=ugf
if ugf > 0
  if phase_ugf < 0
    let ugf_hz = ugf
    let phase_margin_deg = 180 + phase_ugf
    print ugf_hz phase_margin_deg
  end
end
.endc
.end
