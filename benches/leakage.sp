Sictock leakage of the clamps and CODE switches against IB
* The macro runs from the operating point at the nominal code. Each clamp and switch that is
* off while the macro runs is read by its drain current, and IB by the core's unit source MP11.
* Device names are the schematic's, so the deck runs with --schematic.
.include benches/running.inc

.control
set num_threads=1
option abstol=1e-15
save v(xdut.rst) @m.xdut.xcore.xmp11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpcl.msky130_fd_pr__pfet_01v8[id]
foreach device xmncln xmnclg xmnsg0_0 xmnsg1_0 xmnsg3_0 xmnsg4_0 xmn3g0_0 xmn3g1_0 xmn3g3_0 xmn3g4_0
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

* BIAS CLAMPS AND SWITCHES
meas tran leak avg @m.xdut.xbias.xmpcl.msky130_fd_pr__pfet_01v8[id] from=150u to=300u
let total_pa = total_pa + abs(leak) * 1e12
let part_pa = abs(leak) * 1e12
echo "xmpcl_pa = $&part_pa"
foreach device xmncln xmnclg xmnsg0_0 xmnsg1_0 xmnsg3_0 xmnsg4_0
  meas tran leak avg @m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[id] from=150u to=300u
  let part_pa = abs(leak) * 1e12
  let total_pa = total_pa + part_pa
  echo "{$device}_pa = $&part_pa"
end

* N UNITS OF THE GROUPS THAT CODE 100 TURNS OFF
* Every unit of a group sits at the same bias, so one unit is read for its whole group:
* CODE0 has 1 unit, CODE1 4, CODE0.CODE2 4 and CODE1.CODE2 10.
let group_units = vector(4)
let group_units[0] = 1
let group_units[1] = 4
let group_units[2] = 4
let group_units[3] = 10
let index = 0
foreach device xmn3g0_0 xmn3g1_0 xmn3g3_0 xmn3g4_0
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
.endc
.end
