Sictock model bench: capacitance of one core net in the simulated netlist
* The command copies every device and capacitor of the core that touches the net into the
* subcircuit below, holds the core's other nets at their running levels, and drives the
* net at each DC level with a 1 V AC source, or another net for the capacitance between
* the two, printing "cap LEVEL FARADS" for each.

.subckt probe @PORTS@
@LINES@
.ends

@SOURCES@
Xprobe @NODES@ probe
Vnet net 0 dc 0 @NET_AC@

.control
set num_threads=1
@POINTS@
.endc
.end
