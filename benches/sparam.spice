* chroma-span S-parameters, 50 ohm ports

.include ../netlist/driver.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* ports
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout iref vdd 0 0 driver

.control
set num_threads=1

* the band in 10 MHz steps, both edges on the grid
sp lin $&band_points $&band_low $&band_high
let Rbase = 50
wrs2p band.s2p

* stability sweep
sp dec 50 $&wide_low $&wide_high
let Rbase = 50
wrs2p wide.s2p
.endc

.end
