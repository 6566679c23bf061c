.subckt sictock_pdfilt VDD VSS PD pdi pdib

* FILTER
XMPf f PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; restores f within about 100 ns once PD falls, so the release is not delayed
XMNf1 f PD nf1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; stack of four, discharges f in about 1 us at tt, nfet because it tracks VDD less than a pfet, W=0.42 L=20 fails to converge at ss
XMNf2 nf1 PD nf2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; stack of four, discharges f in about 1 us at tt
XMNf3 nf2 PD nf3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; stack of four, discharges f in about 1 us at tt
XMNf4 nf3 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; stack of four, discharges f in about 1 us at tt
XCf f VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF sets the filter time with the stack

* SCHMITT TRIGGER
XMPs1 p1 f VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; L=1 limits the crowbar while f ramps slowly
XMPs2 q f p1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; L=1 limits the crowbar while f ramps slowly
XMPs3 p1 q VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; feedback, lowers the threshold for a falling f
XMNs1 n1 f VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; L=1 limits the crowbar while f ramps slowly
XMNs2 q f n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; L=1 limits the crowbar while f ramps slowly
XMNs3 n1 q VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; feedback, raises the threshold for a rising f

* LATCH
XMPa1 pa q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; AOI21, x low while q is high or the timer runs
XMPa2 x hold pa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; AOI21, x low while q is high or the timer runs
XMPa3 x timing pa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; AOI21, x low while q is high or the timer runs
XMNa1 x q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; AOI21, x low while q is high or the timer runs
XMNa2 x hold na VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; AOI21, x low while q is high or the timer runs
XMNa3 na timing VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; AOI21, x low while q is high or the timer runs
* The latch holds on a local copy of pdi, because a glitch coupled onto the long pdi net
* once set it while PD was low (drift bench, ss_cold, 55 C).
XMPh hold x VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ; local copy of pdi for the latch
XMNh hold x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; local copy of pdi for the latch

* MINIMUM-WIDTH TIMER
XMPt1 s pdib t1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, charges s in about 6 us at tt from the rise of pdi
XMPt2 t1 pdib t2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, charges s in about 6 us at tt
XMPt3 t2 pdib t3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, charges s in about 6 us at tt
XMPt4 t3 pdib t4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, charges s in about 6 us at tt
XMPt5 t4 pdib VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ; stack of five, charges s in about 6 us at tt
XMNt s pdib VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; empties s within a few ns of the release
XCt s VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF sets the minimum width with the stack
XMPr timing s VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; L=1 limits the crowbar while s ramps slowly
XMNr timing s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; L=1 limits the crowbar while s ramps slowly

* DRIVERS
XMPd1 pdi x VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; drives about 0.2 pF of clamp gates
XMNd1 pdi x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; drives about 0.2 pF of clamp gates
XMPd2 pdib pdi VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ; drives about 0.8 pF, mostly the core's lift capacitors, in about 20 ns
XMNd2 pdib pdi VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; drives about 0.8 pF, mostly the core's lift capacitors
.ends
