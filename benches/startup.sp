Sictock bias start-up: supply ramps of 10 us and 1 ms and two power-down releases at three LG codes
* The start-up command (sictock_measure.startup) puts the probes of cell C's start-up devices
* in place of @RUN@, @DETECT@, @NOR@ and @KICK@, found by their nets in the netlist simulated.

* SUPPLIES
* Cells A and B see supply ramps with PD low, cells C, L and H a steady supply and two PD releases.
Vsa sa 0 PWL(0 0 10u 0 20u {vdd})
Vsb sb 0 PWL(0 0 10u 0 1010u {vdd})
Vsc sc 0 {vdd}
Vca sa vdda 0
Vcb sb vddb 0
Vcc sc vddc 0
Vcl sc vddl 0
Vch sc vddh 0
Vdrain dl 0 0.9

* INPUTS
* PD and LG reach each cell through kit inverters, and PDB from a second inverter on PD.
Vrel rel 0 PWL(0 0 100u 0 100.02u {vdd} 1100u {vdd} 1100.02u 0 1400u 0 1400.02u {vdd})
Xpda sa 0 0 sa sa pda sky130_fd_sc_hd__inv_2
Xpdb sb 0 0 sb sb pdb sky130_fd_sc_hd__inv_2
Xpdc rel 0 0 sc sc pdc sky130_fd_sc_hd__inv_2
Xpdba pda 0 0 sa sa pdba sky130_fd_sc_hd__inv_2
Xpdbb pdb 0 0 sb sb pdbb sky130_fd_sc_hd__inv_2
Xpdbc pdc 0 0 sc sc pdbc sky130_fd_sc_hd__inv_2
Xta sa 0 lga0 lga1 lga2 lga3 fta0 fta1 fta2 fta3 fta4 fta5 fta6 fta7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xtb sb 0 lgb0 lgb1 lgb2 lgb3 ftb0 ftb1 ftb2 ftb3 ftb4 ftb5 ftb6 ftb7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xtc sc 0 lgc0 lgc1 lgc2 lgc3 ftc0 ftc1 ftc2 ftc3 ftc4 ftc5 ftc6 ftc7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xtl sc 0 lgl0 lgl1 lgl2 lgl3 ftl0 ftl1 ftl2 ftl3 ftl4 ftl5 ftl6 ftl7 sictock_trim_pins lgcode=0 ftcode={ft}
Xth sc 0 lgh0 lgh1 lgh2 lgh3 fth0 fth1 fth2 fth3 fth4 fth5 fth6 fth7 sictock_trim_pins lgcode=15 ftcode={ft}

* CELLS
* A, B and C run the bench's LG (nominal 8), L the lowest (0) and H the highest (15).
Xa vdda 0 pda pdba lga0 lga1 lga2 lga3 vbpa vbna kicka sictock_bias
Xb vddb 0 pdb pdbb lgb0 lgb1 lgb2 lgb3 vbpb vbnb kickb sictock_bias
Xc vddc 0 pdc pdbc lgc0 lgc1 lgc2 lgc3 vbpc vbnc kickc sictock_bias
Xl vddl 0 pdc pdbc lgl0 lgl1 lgl2 lgl3 vbpl vbnl kickl sictock_bias
Xh vddh 0 pdc pdbc lgh0 lgh1 lgh2 lgh3 vbph vbnh kickh sictock_bias

* LOADS
* Seven PMOS and four NMOS units on each cell, as the core and regulator load it.
* IB is read through the first unit of each kind.
Xpa0 ipa vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vipa ipa dl 0
Xpa1 dl vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpa2 dl vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpa3 dl vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpa4 dl vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpa5 dl vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpa6 dl vbpa sa sa sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xna0 ina vbna 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vina dl ina 0
Xna1 dl vbna 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xna2 dl vbna 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xna3 dl vbna 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb0 ipb vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vipb ipb dl 0
Xpb1 dl vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb2 dl vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb3 dl vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb4 dl vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb5 dl vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpb6 dl vbpb sb sb sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnb0 inb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vinb dl inb 0
Xnb1 dl vbnb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnb2 dl vbnb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnb3 dl vbnb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc0 ipc vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vipc ipc dl 0
Xpc1 dl vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc2 dl vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc3 dl vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc4 dl vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc5 dl vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpc6 dl vbpc sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnc0 inc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vinc dl inc 0
Xnc1 dl vbnc 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnc2 dl vbnc 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnc3 dl vbnc 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpl0 ipl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vipl ipl dl 0
Xpl1 dl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpl2 dl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpl3 dl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpl4 dl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpl5 dl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpl6 dl vbpl sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnl0 inl vbnl 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vinl dl inl 0
Xnl1 dl vbnl 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnl2 dl vbnl 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnl3 dl vbnl 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph0 iph vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Viph iph dl 0
Xph1 dl vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph2 dl vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph3 dl vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph4 dl vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph5 dl vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xph6 dl vbph sc sc sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnh0 inh vbnh 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vinh dl inh 0
Xnh1 dl vbnh 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnh2 dl vbnh 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnh3 dl vbnh 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* KICK LOADS
* Each kick drives the core's stretch input, an nfet and a stack of five long pfets into the
* 0.4 pF stretch node, with the PD devices that the core puts on that node.
.subckt stretch_load vdd pd kick
Xn kick_b kick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpa kick_b kick s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb s1 kick s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc s2 kick s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd s3 kick s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpe s4 kick s5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpf s5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnp kick_b pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc kick_b 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
Xka sa pda kicka stretch_load
Xkb sb pdb kickb stretch_load
Xkc sc pdc kickc stretch_load
Xkl sc pdc kickl stretch_load
Xkh sc pdc kickh stretch_load

.control
set num_threads=1
option abstol=1e-15 method=gear
save i(Vipa) i(Vipb) i(Vipc) i(Vipl) i(Viph) i(Vinc) i(Vcc) v(vbpc) v(vbnc) v(xc.vg)
save @RUN@ @DETECT@ @NOR@ @KICK@
tran 1u 3000u 0 2u

* SETTLED VALUES
* Every start is over by 2.8 ms (C's second release is 1.4 ms old), so this window is the settled reference.
meas tran iba avg i(Vipa) from=2800u to=3000u
meas tran ibb avg i(Vipb) from=2800u to=3000u
meas tran ibc avg i(Vipc) from=2800u to=3000u
meas tran ibl avg i(Vipl) from=2800u to=3000u
meas tran ibh avg i(Viph) from=2800u to=3000u
meas tran ibnc avg i(Vinc) from=2800u to=3000u
meas tran iddc avg i(Vcc) from=2800u to=3000u
meas tran ipdc avg i(Vcc) from=1350u to=1400u
meas tran vbp avg v(vbpc) from=2800u to=3000u
meas tran vbn avg v(vbnc) from=2800u to=3000u
meas tran vg avg v(xc.vg) from=2800u to=3000u
meas tran ibc_late avg i(Vipc) from=2400u to=2600u

* START-UP CURRENT
meas tran istat_run avg @RUN@ from=2800u to=3000u
meas tran istat_detect avg @DETECT@ from=2800u to=3000u
meas tran istat_nor avg @NOR@ from=2800u to=3000u
meas tran istat_kick avg @KICK@ from=2800u to=3000u
let static_na = (abs(istat_run) + abs(istat_detect) + abs(istat_nor) + abs(istat_kick)) * 1e9
echo "static_na = $&static_na"

* START TIMES
* Each start is the last 2% crossing after its event, and counts only if the error stays under 2% at the end of its window.
let ea = abs(i(Vipa)/iba - 1)
let eb = abs(i(Vipb)/ibb - 1)
let ec = abs(i(Vipc)/ibc - 1)
let el = abs(i(Vipl)/ibl - 1)
let eh = abs(i(Viph)/ibh - 1)
meas tran ta when ea=0.02 cross=LAST
meas tran tb when eb=0.02 cross=LAST
meas tran tc1 when ec=0.02 cross=LAST from=100u to=1099u
meas tran tc2 when ec=0.02 cross=LAST from=1400u to=3000u
meas tran tl1 when el=0.02 cross=LAST from=100u to=1099u
meas tran tl2 when el=0.02 cross=LAST from=1400u to=3000u
meas tran th1 when eh=0.02 cross=LAST from=100u to=1099u
meas tran th2 when eh=0.02 cross=LAST from=1400u to=3000u
meas tran ea_end find ea at=3000u
meas tran eb_end find eb at=3000u
meas tran ec1_end find ec at=1099u
meas tran ec2_end find ec at=3000u
meas tran el1_end find el at=1099u
meas tran el2_end find el at=3000u
meas tran eh1_end find eh at=1099u
meas tran eh2_end find eh at=3000u

let ok = ea_end lt 0.02 and eb_end lt 0.02 and ec1_end lt 0.02 and ec2_end lt 0.02
let ok = ok and el1_end lt 0.02 and el2_end lt 0.02 and eh1_end lt 0.02 and eh2_end lt 0.02
if ok
  let start_a = (ta - 20u) * 1e6
  let start_b = (tb - 1010u) * 1e6
  let start_c1 = (tc1 - 100u) * 1e6
  let start_c2 = (tc2 - 1400u) * 1e6
  let start_l1 = (tl1 - 100u) * 1e6
  let start_l2 = (tl2 - 1400u) * 1e6
  let start_h1 = (th1 - 100u) * 1e6
  let start_h2 = (th2 - 1400u) * 1e6
  let start_nominal = max(max(start_a, start_b), max(start_c1, start_c2))
  let start_us = max(start_nominal, max(max(start_l1, start_l2), max(start_h1, start_h2)))
  echo "start_ramp10_us = $&start_a"
  echo "start_ramp1m_us = $&start_b"
  echo "start_release1_us = $&start_c1"
  echo "start_release2_us = $&start_c2"
  echo "start_lg0_release1_us = $&start_l1"
  echo "start_lg0_release2_us = $&start_l2"
  echo "start_lg15_release1_us = $&start_h1"
  echo "start_lg15_release2_us = $&start_h2"
  echo "start_us = $&start_us"
else
  echo "a start did not settle within 2%: ea_end=$&ea_end eb_end=$&eb_end ec1_end=$&ec1_end ec2_end=$&ec2_end"
  echo "at LG 0 and 15: el1_end=$&el1_end el2_end=$&el2_end eh1_end=$&eh1_end eh2_end=$&eh2_end"
end
let ib_na = ibc * 1e9
let ibn_na = ibnc * 1e9
let ib_lg0_na = ibl * 1e9
let ib_lg15_na = ibh * 1e9
let tail_pct = (ibc_late / ibc - 1) * 100
let idd_ib = iddc / ibc
let ipd_na = ipdc * 1e9
echo "ib_na = $&ib_na"
echo "ibn_na = $&ibn_na"
echo "ib_lg0_na = $&ib_lg0_na"
echo "ib_lg15_na = $&ib_lg15_na"
echo "tail_pct = $&tail_pct"
echo "idd_ib = $&idd_ib"
echo "ipd_na = $&ipd_na"
echo "vbp_v = $&vbp"
echo "vbn_v = $&vbn"
echo "vg_v = $&vg"
.endc
.end
