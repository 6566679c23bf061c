* Two off nfets in series on a supply ramp from 0 V, with the kit's binned ngspice library
* The run command writes the title line and the .lib line of the binned library ahead of this
* file. With the binned models the transient stops at its first time point ("Timestep too
* small"). It runs with the continuous models, with W = 0.5 um and L = 12 um, with 1 fF from
* mid to ground, and with the ramp started from 50 mV (not from 1 mV).

Vdd vdd 0 PWL(0 0 10u 1.8)

* the start-up's kick stack of sictock_bias, gates low
Xtop vdd 0 mid 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbottom mid 0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.option method=gear trtol=1 reltol=1e-5

.control
set num_threads=1
option abstol=1e-15
stop after 1000
tran 1u 20u
let reached_us = time[length(time) - 1] * 1e6
echo "binned_stall: reached_us = $&reached_us after 1000 steps"
.endc
.end
