Sictock leakage of the clamps and trim switches against IB
* The macro runs from the operating point at the nominal codes. Each clamp and switch that is
* off while the macro runs is read by its drain current, and IB by the core's unit source MP11.
* A second record at FT 0 reads every FT switch off. Device names are the schematic's, so the
* deck runs with --schematic.
.include benches/running.inc

.control
set num_threads=1
option abstol=1e-15
save v(xdut.rst) @m.xdut.xcore.xmp11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpcl.msky130_fd_pr__pfet_01v8[id]
foreach device xmncln xmnclg xmnsg0 xmnsg1 xmnsg2 xmnog3 xmn3g0_0 xmn3g1_0 xmn3g2_0
  save @m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[id]
end
foreach device xmn18 xmn18k xmn16a xmn19 xmn19k xmn20 xmn21
  save @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id]
end
tran 1u 300u

meas tran ib avg @m.xdut.xcore.xmp11.msky130_fd_pr__pfet_01v8[id] from=150u to=300u
let ib_na = abs(ib) * 1e9
echo "ib_na = $&ib_na"
let total_pa = 0

* BIAS CLAMPS AND LG SWITCHES
* At LG 8 the groups of 1, 2 and 4 units are off through their gate switches, and the pull-down
* of the group of 8 is off while that group runs.
meas tran leak avg @m.xdut.xbias.xmpcl.msky130_fd_pr__pfet_01v8[id] from=150u to=300u
let total_pa = total_pa + abs(leak) * 1e12
let part_pa = abs(leak) * 1e12
echo "xmpcl_pa = $&part_pa"
foreach device xmncln xmnclg xmnsg0 xmnsg1 xmnsg2 xmnog3
  meas tran leak avg @m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[id] from=150u to=300u
  let part_pa = abs(leak) * 1e12
  let total_pa = total_pa + part_pa
  echo "{$device}_pa = $&part_pa"
end

* N UNITS OF THE GROUPS THAT LG 8 TURNS OFF
* Every unit of a group sits at the same bias, so one unit is read for its whole group.
let group_units = vector(3)
let group_units[0] = 1
let group_units[1] = 2
let group_units[2] = 4
let index = 0
foreach device xmn3g0_0 xmn3g1_0 xmn3g2_0
  meas tran leak avg @m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[id] from=150u to=300u
  let part_pa = abs(leak) * 1e12 * group_units[index]
  let total_pa = total_pa + part_pa
  echo "{$device}_pa = $&part_pa"
  let index = index + 1
end

* CORE CLAMPS AND RESET SWITCH
foreach device xmn18 xmn18k xmn19 xmn19k xmn20 xmn21
  meas tran leak avg @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id] from=150u to=300u
  let part_pa = abs(leak) * 1e12
  let total_pa = total_pa + part_pa
  echo "{$device}_pa = $&part_pa"
end

* The reset switch carries the discharge of C, so it is read once, 20 us into a ramp.
meas tran reset_end when v(xdut.rst)=0.5 fall=1 from=150u
let read_at = reset_end + 20u
meas tran leak find @m.xdut.xcore.xmn16a.msky130_fd_pr__nfet_01v8[id] at=$&read_at
let part_pa = abs(leak) * 1e12
let total_pa = total_pa + part_pa
echo "xmn16a_pa = $&part_pa"

let leakage_pct = total_pa * 1e-12 / abs(ib) * 100
echo "total_pa = $&total_pa"
echo "leakage_pct = $&leakage_pct"

* FT SWITCHES, ALL OFF AT FT 0
* Each off switch is read at its upper device, whose drain is the units' bottom plate, over
* whole ramps, so the plate's swing with VC is in the average.
alterparam ft=0
reset
save @m.xdut.xcore.xmp11.msky130_fd_pr__pfet_01v8[id]
foreach device xmsf0a xmsf1a xmsf2a xmsf3a xmsf4a xmsf5a xmsf6a xmsd0a xmsd1a xmsd2a xmsd3a xmsd4a xmsd5a xmsd6a xmsca
  save @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id]
end
tran 1u 300u
meas tran ib0 avg @m.xdut.xcore.xmp11.msky130_fd_pr__pfet_01v8[id] from=150u to=300u
let ft_pa = 0
foreach device xmsf0a xmsf1a xmsf2a xmsf3a xmsf4a xmsf5a xmsf6a xmsd0a xmsd1a xmsd2a xmsd3a xmsd4a xmsd5a xmsd6a xmsca
  meas tran leak avg @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id] from=150u to=300u
  let ft_pa = ft_pa + abs(leak) * 1e12
end
let ft_switch_pct = ft_pa * 1e-12 / abs(ib0) * 100
echo "ft_switch_pa = $&ft_pa"
echo "ft_switch_pct = $&ft_switch_pct"
.endc
.end
