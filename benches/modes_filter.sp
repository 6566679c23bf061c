Sictock modes: PD filter alone, pulses of 0.2 to 3.0 us and one of 20 us
.include spice/sictock.spice

* SUPPLY AND INPUTS
* PD is high from the start and released at 10 us. Pulse k starts at 20 us + k x 20 us and
* lasts 0.2 us + k x 0.1 us, so the first pulse that the filter passes gives its width. The
* last pulse of 20 us gives the delays of both edges. The times below are those of .param.
.param tstart=20u tspace=20u wfirst=0.2u wstep=0.1u tlong=620u
Vdd vdd 0 {vdd}
Vpd pdsrc 0 PWL(0 0 10u 0 10.002u {vdd}
+ {tstart+0*tspace} {vdd} {tstart+0*tspace+2n} 0 {tstart+0*tspace+2n+wfirst+0*wstep} 0 {tstart+0*tspace+4n+wfirst+0*wstep} {vdd}
+ {tstart+1*tspace} {vdd} {tstart+1*tspace+2n} 0 {tstart+1*tspace+2n+wfirst+1*wstep} 0 {tstart+1*tspace+4n+wfirst+1*wstep} {vdd}
+ {tstart+2*tspace} {vdd} {tstart+2*tspace+2n} 0 {tstart+2*tspace+2n+wfirst+2*wstep} 0 {tstart+2*tspace+4n+wfirst+2*wstep} {vdd}
+ {tstart+3*tspace} {vdd} {tstart+3*tspace+2n} 0 {tstart+3*tspace+2n+wfirst+3*wstep} 0 {tstart+3*tspace+4n+wfirst+3*wstep} {vdd}
+ {tstart+4*tspace} {vdd} {tstart+4*tspace+2n} 0 {tstart+4*tspace+2n+wfirst+4*wstep} 0 {tstart+4*tspace+4n+wfirst+4*wstep} {vdd}
+ {tstart+5*tspace} {vdd} {tstart+5*tspace+2n} 0 {tstart+5*tspace+2n+wfirst+5*wstep} 0 {tstart+5*tspace+4n+wfirst+5*wstep} {vdd}
+ {tstart+6*tspace} {vdd} {tstart+6*tspace+2n} 0 {tstart+6*tspace+2n+wfirst+6*wstep} 0 {tstart+6*tspace+4n+wfirst+6*wstep} {vdd}
+ {tstart+7*tspace} {vdd} {tstart+7*tspace+2n} 0 {tstart+7*tspace+2n+wfirst+7*wstep} 0 {tstart+7*tspace+4n+wfirst+7*wstep} {vdd}
+ {tstart+8*tspace} {vdd} {tstart+8*tspace+2n} 0 {tstart+8*tspace+2n+wfirst+8*wstep} 0 {tstart+8*tspace+4n+wfirst+8*wstep} {vdd}
+ {tstart+9*tspace} {vdd} {tstart+9*tspace+2n} 0 {tstart+9*tspace+2n+wfirst+9*wstep} 0 {tstart+9*tspace+4n+wfirst+9*wstep} {vdd}
+ {tstart+10*tspace} {vdd} {tstart+10*tspace+2n} 0 {tstart+10*tspace+2n+wfirst+10*wstep} 0 {tstart+10*tspace+4n+wfirst+10*wstep} {vdd}
+ {tstart+11*tspace} {vdd} {tstart+11*tspace+2n} 0 {tstart+11*tspace+2n+wfirst+11*wstep} 0 {tstart+11*tspace+4n+wfirst+11*wstep} {vdd}
+ {tstart+12*tspace} {vdd} {tstart+12*tspace+2n} 0 {tstart+12*tspace+2n+wfirst+12*wstep} 0 {tstart+12*tspace+4n+wfirst+12*wstep} {vdd}
+ {tstart+13*tspace} {vdd} {tstart+13*tspace+2n} 0 {tstart+13*tspace+2n+wfirst+13*wstep} 0 {tstart+13*tspace+4n+wfirst+13*wstep} {vdd}
+ {tstart+14*tspace} {vdd} {tstart+14*tspace+2n} 0 {tstart+14*tspace+2n+wfirst+14*wstep} 0 {tstart+14*tspace+4n+wfirst+14*wstep} {vdd}
+ {tstart+15*tspace} {vdd} {tstart+15*tspace+2n} 0 {tstart+15*tspace+2n+wfirst+15*wstep} 0 {tstart+15*tspace+4n+wfirst+15*wstep} {vdd}
+ {tstart+16*tspace} {vdd} {tstart+16*tspace+2n} 0 {tstart+16*tspace+2n+wfirst+16*wstep} 0 {tstart+16*tspace+4n+wfirst+16*wstep} {vdd}
+ {tstart+17*tspace} {vdd} {tstart+17*tspace+2n} 0 {tstart+17*tspace+2n+wfirst+17*wstep} 0 {tstart+17*tspace+4n+wfirst+17*wstep} {vdd}
+ {tstart+18*tspace} {vdd} {tstart+18*tspace+2n} 0 {tstart+18*tspace+2n+wfirst+18*wstep} 0 {tstart+18*tspace+4n+wfirst+18*wstep} {vdd}
+ {tstart+19*tspace} {vdd} {tstart+19*tspace+2n} 0 {tstart+19*tspace+2n+wfirst+19*wstep} 0 {tstart+19*tspace+4n+wfirst+19*wstep} {vdd}
+ {tstart+20*tspace} {vdd} {tstart+20*tspace+2n} 0 {tstart+20*tspace+2n+wfirst+20*wstep} 0 {tstart+20*tspace+4n+wfirst+20*wstep} {vdd}
+ {tstart+21*tspace} {vdd} {tstart+21*tspace+2n} 0 {tstart+21*tspace+2n+wfirst+21*wstep} 0 {tstart+21*tspace+4n+wfirst+21*wstep} {vdd}
+ {tstart+22*tspace} {vdd} {tstart+22*tspace+2n} 0 {tstart+22*tspace+2n+wfirst+22*wstep} 0 {tstart+22*tspace+4n+wfirst+22*wstep} {vdd}
+ {tstart+23*tspace} {vdd} {tstart+23*tspace+2n} 0 {tstart+23*tspace+2n+wfirst+23*wstep} 0 {tstart+23*tspace+4n+wfirst+23*wstep} {vdd}
+ {tstart+24*tspace} {vdd} {tstart+24*tspace+2n} 0 {tstart+24*tspace+2n+wfirst+24*wstep} 0 {tstart+24*tspace+4n+wfirst+24*wstep} {vdd}
+ {tstart+25*tspace} {vdd} {tstart+25*tspace+2n} 0 {tstart+25*tspace+2n+wfirst+25*wstep} 0 {tstart+25*tspace+4n+wfirst+25*wstep} {vdd}
+ {tstart+26*tspace} {vdd} {tstart+26*tspace+2n} 0 {tstart+26*tspace+2n+wfirst+26*wstep} 0 {tstart+26*tspace+4n+wfirst+26*wstep} {vdd}
+ {tstart+27*tspace} {vdd} {tstart+27*tspace+2n} 0 {tstart+27*tspace+2n+wfirst+27*wstep} 0 {tstart+27*tspace+4n+wfirst+27*wstep} {vdd}
+ {tstart+28*tspace} {vdd} {tstart+28*tspace+2n} 0 {tstart+28*tspace+2n+wfirst+28*wstep} 0 {tstart+28*tspace+4n+wfirst+28*wstep} {vdd}
+ {tlong} {vdd} {tlong+2n} 0 {tlong+20u+2n} 0 {tlong+20u+4n} {vdd})
Xpdinv pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* FILTER
Xdut vdd 0 pd pdi pdib sictock_pdfilt

* LOADS
* gate and lift capacitance of the blocks on each output, estimated from their netlists
Cpdi pdi 0 0.2p
Cpdib pdib 0 0.8p

.option method=gear

.control
set num_threads=1
tran 5n 660u
let half = v(vdd)[0] / 2
* td skips the release at 10 us. A pass_us above 3 means that only the 20 us pulse passed.
meas tran t_pass when v(pdi)=$&half rise=1 td=15u
meas tran t_end when v(pdi)=$&half fall=1 td=15u
meas tran t_long_rise when v(pdi)=$&half rise=1 td=620u
meas tran t_long_fall when v(pdi)=$&half fall=1 td=640u
let pass_us = 0.2 + 0.1 * floor((t_pass - 20e-6) / 20e-6)
let min_width_us = (t_end - t_pass) * 1e6
let rise_delay_us = (t_long_rise - 620e-6) * 1e6
let fall_delay_ns = (t_long_fall - 640e-6) * 1e9
echo "pass_us = $&pass_us"
echo "min_width_us = $&min_width_us"
echo "rise_delay_us = $&rise_delay_us"
echo "fall_delay_ns = $&fall_delay_ns"
.endc
.end
