* chroma-span model bench: S21 over the band and an octave either side

* the corner's models, the band group and the driver around the core, from the configuration
.include header.spice
.include cells.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* ports
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout iref vdd 0 0 driver

.control
* half the low edge to twice the high edge in 10 MHz steps (793 points in band group 1)
let fit_low = band_low/2
let fit_high = 2*band_high
let fit_points = nint((fit_high - fit_low)/10e6) + 1
sp lin $&fit_points $&fit_low $&fit_high
let Rbase = 50
wrs2p fit.s2p
.endc

.end
