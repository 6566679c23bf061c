Regulator loop gain, sictock_vreg loaded by sictock_clkgen and sictock_lshift

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* POWER-DOWN AND LOOP-GAIN INPUTS
.include benches/trim.inc
Vpdin pdin VSS {vdd}
Xpd pdin VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_2
Xpdb PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_2
Xtrim VDD VSS LG0 LG1 LG2 LG3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}

* BIAS
Xbias VDD VSS PD PDB LG0 LG1 LG2 LG3 vbp vbn kick sictock_bias

* DEVICE UNDER TEST
Xdut VDD VSS PD PDB vbp vbn vdig fb sictock_vreg

* LOGIC ON VDIG
* trip_b is held where the core holds it during the ramp.
Xclkgen vdig VSS PD VDD rst pulse pulse_b sictock_clkgen
Crst rst VSS 14f ; reset switch gates in the core, 1.5 times the first cut's width
Xlshift VDD VSS PD VDD pulse pulse_b osc sictock_lshift
Xseq osc VSS VSS VDD VDD osc_b sky130_fd_sc_hd__inv_1
Cosc osc VSS 5f ; sequencer clock wiring

* LOOP BREAK
* The inductor closes the loop at DC and opens it for AC, where the capacitor drives the sense input.
Lbreak vdig fb 1e12
Cbreak fb inj 1
Vinj inj VSS dc 0 ac 1

.control
set num_threads=1
save vdig fb
op
let vdig_v = v(vdig)
print vdig_v
ac dec 40 0.1 100meg
let loop = -v(vdig) / v(fb)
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
