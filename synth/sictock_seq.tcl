yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
read_verilog -sv rtl/sictock_seq.sv
read_liberty -lib $liberty
hierarchy -check -top sictock_seq

# MAP
synth -top sictock_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_merge -share_all
opt_clean -purge

# WRITE
check -assert
stat -liberty $liberty
file mkdir build
write_json build/sictock_seq.json
write_verilog -noattr build/sictock_seq.v
