Sictock bias restart from the dead state: steady supply, PD low, IB and the start-up memory at zero
.param lg=0

* SUPPLY AND INPUTS
Vs s 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Elg0 lg0 0 s 0 {lg - 2*floor(lg/2)}
Elg1 lg1 0 s 0 {floor(lg/2) - 2*floor(lg/4)}
Elg2 lg2 0 s 0 {floor(lg/4) - 2*floor(lg/8)}
Elg3 lg3 0 s 0 {floor(lg/8) - 2*floor(lg/16)}
Vdrain dl 0 0.9

* CELL
Xb s 0 pd pdb lg0 lg1 lg2 lg3 vbp vbn kick sictock_bias

* LOADS
* Seven PMOS and four NMOS units as the core and regulator load the bias, IB read through the
* first PMOS unit, and the core's stretch input on kick.
Xp0 ip vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vip ip dl 0
Xp1 dl vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 dl vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp3 dl vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp4 dl vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp5 dl vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp6 dl vbp s s sky130_fd_pr__pfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn0 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn1 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn2 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn3 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn kick_b kick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa kick_b kick s1 s sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb s1 kick s2 s sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsc s2 kick s3 s sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd s3 kick s4 s sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xse s4 kick s5 s sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsf s5 pd s s sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnp kick_b pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc kick_b 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* DEAD STATE
* The operating point is solved with the loop at zero current and the start-up memory low,
* and these nodes are let go at t = 0. Every other node starts at its value for that state.
.ic v(vbn)=0 v(vbp)={vdd} v(xb.vg)=0 v(xb.vx)=0 v(xb.idle)=0

.control
set num_threads=1
* gmin at 1 fS, because the default 1 pS puts about 2 pA into every junction, and those
* currents alone regrow a dead loop in 60 to 220 ms
option abstol=1e-15 method=gear gmin=1e-15
save i(Vip) v(kick)
tran 1u 2m 0 20u

meas tran ib avg i(Vip) from=1900u to=2000u
meas tran kick_max max v(kick)
let ib_na = ib * 1e9
echo "ib_na = $&ib_na"
echo "kick_max_v = $&kick_max"

* RESTART TIME
* A running bias carries 2.7 nA or more at LG 0, the dead one femtoamperes.
if ib gt 1e-9
  let e = abs(i(Vip)/ib - 1)
  meas tran tr when e=0.02 cross=LAST
  let restart_us = tr * 1e6
  echo "restart_us = $&restart_us"
else
  echo "the bias did not restart: IB is $&ib_na nA 2 ms after the dead state was let go"
end
.endc
.end
