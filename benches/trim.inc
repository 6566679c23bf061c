* Trim pins at fixed codes
* LG and FT are static inputs, each driven by a kit inverter from the bench's supply. The
* codes are parameters, so one deck runs at any code (nominal LG 8 and FT 115).
.param lg=8 ft=115

.subckt sictock_trim_pins vs gnd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 lgcode=8 ftcode=115
* each inverter's input follows the supply where its bit is 0
Elg0 lg0_n gnd vs gnd {1 - (floor(lgcode/1) - 2*floor(lgcode/2))}
Elg1 lg1_n gnd vs gnd {1 - (floor(lgcode/2) - 2*floor(lgcode/4))}
Elg2 lg2_n gnd vs gnd {1 - (floor(lgcode/4) - 2*floor(lgcode/8))}
Elg3 lg3_n gnd vs gnd {1 - (floor(lgcode/8) - 2*floor(lgcode/16))}
Eft0 ft0_n gnd vs gnd {1 - (floor(ftcode/1) - 2*floor(ftcode/2))}
Eft1 ft1_n gnd vs gnd {1 - (floor(ftcode/2) - 2*floor(ftcode/4))}
Eft2 ft2_n gnd vs gnd {1 - (floor(ftcode/4) - 2*floor(ftcode/8))}
Eft3 ft3_n gnd vs gnd {1 - (floor(ftcode/8) - 2*floor(ftcode/16))}
Eft4 ft4_n gnd vs gnd {1 - (floor(ftcode/16) - 2*floor(ftcode/32))}
Eft5 ft5_n gnd vs gnd {1 - (floor(ftcode/32) - 2*floor(ftcode/64))}
Eft6 ft6_n gnd vs gnd {1 - (floor(ftcode/64) - 2*floor(ftcode/128))}
Eft7 ft7_n gnd vs gnd {1 - (floor(ftcode/128) - 2*floor(ftcode/256))}
Xlg0 lg0_n gnd gnd vs vs lg0 sky130_fd_sc_hd__inv_2
Xlg1 lg1_n gnd gnd vs vs lg1 sky130_fd_sc_hd__inv_2
Xlg2 lg2_n gnd gnd vs vs lg2 sky130_fd_sc_hd__inv_2
Xlg3 lg3_n gnd gnd vs vs lg3 sky130_fd_sc_hd__inv_2
Xft0 ft0_n gnd gnd vs vs ft0 sky130_fd_sc_hd__inv_2
Xft1 ft1_n gnd gnd vs vs ft1 sky130_fd_sc_hd__inv_2
Xft2 ft2_n gnd gnd vs vs ft2 sky130_fd_sc_hd__inv_2
Xft3 ft3_n gnd gnd vs vs ft3 sky130_fd_sc_hd__inv_2
Xft4 ft4_n gnd gnd vs vs ft4 sky130_fd_sc_hd__inv_2
Xft5 ft5_n gnd gnd vs vs ft5 sky130_fd_sc_hd__inv_2
Xft6 ft6_n gnd gnd vs vs ft6 sky130_fd_sc_hd__inv_2
Xft7 ft7_n gnd gnd vs vs ft7 sky130_fd_sc_hd__inv_2
.ends
