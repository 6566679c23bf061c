current_design sictock_seq

# OSC CLOCK
# The settled osc period is 62.8 us at tt and 52 us at ff_hot (CLK 9.61 kHz), and the first
# periods after a release are up to a fifth shorter (48.9 us at tt). With three sigma of
# mismatch (11%) the shortest is about 36 us, so the clock is constrained at 25 us (40 kHz).
# osc is high only for the core's reset pulse, 0.77 to 1.05 us at tt, kept at 0.5 us here.
create_clock -name osc -period 25000 -waveform {0 500} [get_ports osc]

# The tree is a few buffers, so hold takes a small margin beyond its propagated skew.
set_clock_uncertainty -setup 1 [get_clocks osc]
set_clock_uncertainty -hold 0.05 [get_clocks osc]

# DRIVERS AND LOADS
# osc comes from the level shifter's small output inverter (0.6 ns rise at tt), the restart
# from an inv_1.
set_input_transition 2 [get_ports osc]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports pd]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RESTART
# pd is the analog restart, asynchronous to osc. Its release comes a full charge before the first
# osc edge (43 us after PD falls at tt), because the core holds osc low while the flops are reset.
# Recovery is therefore bounded by a 1 us limit on the release's path, and removal is not checked.
set_max_delay 1000 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# READY and CLK go to the chip, which is given 10 us. osc never leaves the macro,
# so no register of the chip samples them on an osc edge, and they have no hold check.
set_output_delay -clock osc -max 10000 [all_outputs]
