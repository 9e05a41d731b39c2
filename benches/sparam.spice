* chroma-span S-parameters, 50 ohm ports

.include ../netlist/inductor.spice
.include ../netlist/stage1.spice
.include ../netlist/stage2.spice
.include ../netlist/bias.spice
.include ../netlist/core.spice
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

* band group 1 in 10 MHz steps, both edges on the grid
sp lin 159 3.168e9 4.752e9
let Rbase = 50
wrs2p band.s2p

* stability sweep
sp dec 50 0.1e9 20e9
let Rbase = 50
wrs2p wide.s2p
.endc

.end
