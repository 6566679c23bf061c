Sictock model bench: the compiled oscillator model from a release
* The command fills in the compiled model, its parameters and a record of about twelve
* periods from C VREF / IB. PD is released at 1 us, so the record starts from a discharged
* C as the transistor run does.

Vdd vdd 0 {vdd}
Vpd pd 0 PWL(0 {vdd} 1u {vdd} 1.02u 0)
.model osc sictock_osc @PARAMS@
Nosc vdd 0 pd osc osc
.option method=gear reltol=1e-5

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
* With larger steps ngspice integrates the comparator's overhead too coarsely and the
* period moves by up to 2%, so the step is held at 20 ns.
tran 10n @STOP@ 0 20n
let osc = v(osc)
wrdata osc.dat vdd osc
.endc
.end
