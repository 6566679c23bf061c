* Power-on of the macro with the kit's binned ngspice library
* The make target binned writes the title line and the library, cell and netlist includes
* ahead of this file, because signoff always loads the continuous models.

* SUPPLY AND INPUTS
* VDD ramps in 10 us with PD held low, as an integrator's first testbench would. The ramp
* starts from 50 mV, not 0 V: with the binned models, two large off nfets in series (the
* start-up's kick stack, W = 0.5 L = 20) leave their middle node without a usable solution
* at zero bias, and the run crawls or stalls in its first picoseconds.
.param vdd=1.8 vstart=50m
Vdd vdd 0 PWL(0 {vstart} 10u {vdd})
Vpdin pdin 0 PWL(0 {vstart} 10u {vdd})
Xpdinv pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* MACRO
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xdut vdd 0 pd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 clk ready sictock
Xclkload clk 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_1
Xrdyload ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1
Cclk clk 0 50f
Cready ready 0 50f

.option method=gear trtol=1 reltol=1e-5

.control
set num_threads=1
option abstol=1e-15
save v(vdd) v(ready) v(clk) v(xdut.osc)
* A run that stalls takes steps of femtoseconds, so the first 1000 steps must pass 1 us
* of the supply ramp before the run goes on to its end.
stop after 1000
tran 1u 1200u
let reached_us = time[length(time) - 1] * 1e6
echo "binned: reached_us = $&reached_us after 1000 steps"
if reached_us < 1
  echo "binned: stalled"
  quit 1
end
resume
let ready_v = v(ready)
let clk_v = v(clk)
meas tran ready_rise when ready_v=0.9 rise=1
meas tran clk_rise2 when clk_v=0.9 rise=2
meas tran clk_rise3 when clk_v=0.9 rise=3
let ready_us = ready_rise * 1e6
let clk_khz = 1e-3 / (clk_rise3 - clk_rise2)
echo "binned: ready_us = $&ready_us"
echo "binned: clk_khz = $&clk_khz"
.endc
.end
