* chroma-span supply current after power-up, ring-down after a kick, fast power-up stress

.include ../netlist/driver.spice

.param start=0 kick=0 rise=1u

* VDD ramps from 0 over 1 us in the first run, is flat in the second and rises in 10 ns in the third
vdd vdd 0 dc {vdd} pwl(0 {start*vdd} {rise} {vdd})
* iref flows from the first instant of every run, so the figures hold with iref rising with vdd
iref vdd iref 50u

* 50 ohm source, quiet in the first run, a 100 ps pulse at 1 ns in the second
vsrc src 0 dc 0 pulse(0 {kick} 1n 20p 20p 100p 1)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout iref vdd 0 0 driver

.save v(rfout) v(vdd) i(vdd) i(l.xdut.xl1.l1) i(l.xdut.xl2.l1)
+ v(xdut.ld1) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.casc)
+ v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.ld2) v(xdut.xcore.g3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power-up. The gates settle with (Rb + 1/gm) (Cin + Cf + Cgs), 30 to 65 ns, so 600 ns after
* the ramp is more than seven time constants. Nothing in this run moves faster than the bias, and
* a 4 ns step gave the same currents and device voltages to five digits as 1 ns in less than
* half the time.
tran 4n 1.6u 0 4n
let ivdd = -i(vdd)
let vdd = v(vdd)
let out = v(rfout)
* drain currents of M1 and M2, carried by L1 and L2 alone
let id1 = i(l.xdut.xl1.l1)
let id2 = i(l.xdut.xl2.l1)
let ld1 = v(xdut.ld1)
let g1 = v(xdut.xcore.g1)
let s1 = v(xdut.xcore.s1)
let casc = v(xdut.xcore.casc)
let g2 = v(xdut.xcore.g2)
let s2 = v(xdut.xcore.s2)
let ld2 = v(xdut.ld2)
let g3 = v(xdut.xcore.g3)
wrdata ramp.txt ivdd vdd out id1 id2 ld1 g1 s1 casc g2 s2 ld2 g3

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

* Fast power-up. A 10 ns edge kicks G2 towards VDD through Cc and Cf2 and lifts it for a few
* hundred ns. The first run takes the edge and the D1 and D2 ringing at a 10 ps step, and the
* second the whole recovery of the gates at 100 ps. In `signoff sim signoff/driver.toml power`
* at tt and ff_cold on the extracted core, every peak but M2's slowly rising VDS came within
* 16 ns of the start, and the split gave the same figures to four digits as one 1 us run at
* 10 ps, in 99 s against 448 s.
alterparam start = 0
alterparam kick = 0
alterparam rise = 10n
reset
tran 10p 50n 0 10p
let ivdd = -i(vdd)
let vdd = v(vdd)
let ld1 = v(xdut.ld1)
let g1 = v(xdut.xcore.g1)
let s1 = v(xdut.xcore.s1)
let casc = v(xdut.xcore.casc)
let g2 = v(xdut.xcore.g2)
let s2 = v(xdut.xcore.s2)
let ld2 = v(xdut.ld2)
let g3 = v(xdut.xcore.g3)
wrdata powerup.txt ivdd vdd ld1 g1 s1 casc g2 s2 ld2 g3

reset
tran 100p 1u 0 100p
let ivdd = -i(vdd)
let vdd = v(vdd)
let ld1 = v(xdut.ld1)
let g1 = v(xdut.xcore.g1)
let s1 = v(xdut.xcore.s1)
let casc = v(xdut.xcore.casc)
let g2 = v(xdut.xcore.g2)
let s2 = v(xdut.xcore.s2)
let ld2 = v(xdut.ld2)
let g3 = v(xdut.xcore.g3)
wrdata settle.txt ivdd vdd ld1 g1 s1 casc g2 s2 ld2 g3
.endc

.end
