Sictock sequencer clocked by the oscillator model
* the command fills in @OSDI@ and @VVP@
.model sictock_osc sictock_osc
vdd vdd 0 1.8
Nosc vdd 0 pd osc sictock_osc

* SEQUENCER AND CHECKS
* One input vector and one output vector, so the bridges keep the wrapper's bit order.
aosc [osc] [osc_d] osc_bridge
.model osc_bridge adc_bridge(in_low=0.9 in_high=0.9)
aseq [osc_d] [run_d clk_d ready_d] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["@VVP@"]
apd run_d pd_d pd_inverter
.model pd_inverter d_inverter(rise_delay=1n fall_delay=1n)
aout [pd_d clk_d ready_d] [pd clk ready] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)

.control
pre_osdi @OSDI@
set num_threads=1
tran 100n 6m 0 200n
wrdata seq_cosim.dat v(pd) v(osc) v(clk) v(ready)
.endc
.end
