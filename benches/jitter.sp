Sictock period jitter, an estimate from .noise
* ngspice has no periodic noise analysis. VC is held mid-ramp by a bench source, so the
* charging current and VREF sit at their ramp operating point, and their noise spectra
* are taken from .noise. The post script turns them into period jitter.
.include spice/sictock.spice
.include benches/trim.inc

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd} ac 1
Vpdin pdin 0 {vdd}
Xpdinv pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* MACRO
Xtrim vdd 0 lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 sictock_trim_pins lgcode={lg} ftcode={ft}
Xdut vdd 0 pd lg0 lg1 lg2 lg3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 clk ready sictock

* RAMP HOLD
Vhold xdut.xcore.vc 0 50m
Hsense isense 0 Vhold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let charge_na = i(vhold) * 1e9
let vref_v = v(xdut.xcore.vref)
print charge_na vref_v
noise v(isense) Vdd dec 10 1 1meg
setplot noise1
let current_noise = onoise_spectrum
wrdata current_noise.dat current_noise
noise v(xdut.xcore.vref) Vdd dec 10 1 1meg
setplot noise3
let vref_noise = onoise_spectrum
wrdata vref_noise.dat vref_noise
.endc
.end
