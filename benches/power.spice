* chroma-span supply current after power-up, and ring-down after a kick

.include ../netlist/inductor.spice
.include ../netlist/stage1.spice
.include ../netlist/stage2.spice
.include ../netlist/bias.spice
.include ../netlist/core.spice
.include ../netlist/driver.spice

.param start=0 kick=0

* VDD ramps from 0 over 1 us in the first run and is flat in the second
vdd vdd 0 dc {vdd} pwl(0 {start*vdd} 1u {vdd})
iref vdd iref 50u

* 50 ohm source, quiet in the first run, a 100 ps pulse at 1 ns in the second
vsrc src 0 dc 0 pulse(0 {kick} 1n 20p 20p 100p 1)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout iref vdd 0 0 driver

.save v(rfout) v(vdd) i(vdd) v(xdut.ld1) v(xdut.ld2) v(xdut.xcore.g1) v(xdut.xcore.g2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power-up. The gates settle with (Rb + 1/gm) (Cin + Cf + Cgs), 30 to 65 ns, so 600 ns after
* the ramp is more than seven time constants.
tran 1n 1.6u 0 1n
let ivdd = -i(vdd)
let vdd = v(vdd)
let out = v(rfout)
wrdata ramp.txt ivdd vdd out

* Kick from the settled point. A 10 ps step resolves a mode up to 10 GHz, which a coarse
* step would damp numerically and hide.
alterparam start = 1
alterparam kick = 0.2
reset
tran 10p 101n 0 10p
linearize v(rfout) v(xdut.ld1) v(xdut.ld2) v(xdut.xcore.g1) v(xdut.xcore.g2)
let out = v(rfout)
let d1 = v(xdut.ld1)
let d2 = v(xdut.ld2)
let g1 = v(xdut.xcore.g1)
let g2 = v(xdut.xcore.g2)
wrdata kick.txt out d1 d2 g1 g2
.endc

.end
