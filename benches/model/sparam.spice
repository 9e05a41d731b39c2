* chroma-span model bench: S21 over band group 1 and an octave either side

.include header.spice
.include cells.spice
.include netlist/inductor.spice
.include netlist/driver.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* ports
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout iref vdd 0 0 driver

.control
* 1.584 to 9.504 GHz in 10 MHz steps
sp lin 793 1.584e9 9.504e9
let Rbase = 50
wrs2p fit.s2p
.endc

.end
