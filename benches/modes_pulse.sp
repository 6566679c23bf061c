Sictock modes: PD pulses of 3 ns, 30 ns, 300 ns and 3 us and a 0.4 V supply step with READY high
.include spice/sictock.spice
.include benches/trim.inc

* SUPPLY AND INPUTS
* PD is high from the start and released at trel. Once READY is high, PD is pulsed for
* 3, 30 and 300 ns within about one CLK period and for 3 us later on. READY comes about
* 620 us after the release at ss_cold, the slowest corner, and the first CLK edge after it
* about 80 us later.
.param trel=10u tp1=720u tp2=750u tp3=780u tp4=1420u

* Between the short pulses and the long one, VDD steps by 0.4 V in 100 ns and back after
* thold, with PD low: up from the bottom of the supply range and down from its top. A 1.8 V
* corner first moves to 1.6 V in 10 us, 50 times slower than the step, and returns the same
* way afterwards. The CLK periods checked around each event take up to two CLK periods
* after it (155 us each at ss_cold), so the step comes that long after the 300 ns pulse and
* the 3 us pulse that long after the step, and no period is checked for two events.
.param vlow=1.6 vhigh=2.0 tstep=1090u thold=20u tedge=100n tmove=10u
.param vbase={vdd > vhigh - 0.1 ? vhigh : vlow}
.param vfar={vlow + vhigh - vbase}
.param tback={tstep + 2*tedge + thold}
Vdd vdd 0 PWL(0 {vdd} {tstep-tmove-5u} {vdd} {tstep-5u} {vbase} {tstep} {vbase} {tstep+tedge} {vfar}
+ {tstep+tedge+thold} {vfar} {tback} {vbase} {tback+5u} {vbase} {tback+tmove+5u} {vdd})
.csparam tstep_from={tstep-tmove-5u} tstep_to={tback+tmove+5u}
Vpd pdsrc 0 PWL(0 0 {trel} 0 {trel+2n} {vdd}
+ {tp1} {vdd} {tp1+2n} 0 {tp1+5n} 0 {tp1+7n} {vdd}
+ {tp2} {vdd} {tp2+2n} 0 {tp2+32n} 0 {tp2+34n} {vdd}
+ {tp3} {vdd} {tp3+2n} 0 {tp3+302n} 0 {tp3+304n} {vdd}
+ {tp4} {vdd} {tp4+2n} 0 {tp4+3002n} 0 {tp4+3004n} {vdd})
Xpdinv pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* MACRO
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xdut vdd 0 pd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 clk ready sictock

* LOADS
Xclkload clk 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_1
Xrdyload ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1
Cclk clk 0 50f
Cready ready 0 50f

* The kit's flip-flops settle into the wrong state on microsecond steps unless reltol is
* tightened, so the benches that judge the sequencer run with reltol=1e-5.
.option method=gear trtol=1 reltol=1e-5

.control
set num_threads=1
option abstol=1e-15
save v(vdd) v(pd) v(clk) v(ready) v(xdut.osc) v(xdut.xcore.vc) v(xdut.restart) v(xdut.kick)
tran 1u 2680u
meas tran step_kick_peak max v(xdut.kick) from=$&tstep_from to=$&tstep_to
let step_kick_peak_mv = step_kick_peak * 1e3
echo "step_kick_peak_mv = $&step_kick_peak_mv"
let osc = v(xdut.osc)
let vc = v(xdut.xcore.vc)
let restart = v(xdut.restart)
set wr_singlescale
set wr_vecnames
wrdata modes_pulse.dat vdd pd clk ready osc vc restart
.endc
.end
