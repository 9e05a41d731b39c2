* chroma-span with its integration model of grounds and supply

.include ../netlist/driver.spice

.param kick=0

* board supply, 1 nH bond to vdd; iref comes from the board supply
vboard board 0 {vdd}
lsupply board supply_mid 1n
rsupply supply_mid vdd 0.2
iref board iref 50u

* on-chip straps to the die ground, down-bonds to board ground
lstrap1 vss1 strap1_mid 20p
rstrap1 strap1_mid die 0.05
lstrap2 vss2 strap2_mid 20p
rstrap2 strap2_mid die 0.05
lbond die bond_mid 0.3n
rbond bond_mid 0 0.1

* ports: the input (on-chip mixer) on the die ground, the output (antenna filter) on board ground
v1 in_port die dc 0 ac 1 pulse(0 {kick} 1n 20p 20p 100p 1) portnum 1 z0 50
v2 out_port 0 dc 0 ac 1 portnum 2 z0 50

* pads and bonds of the RF pins, from the band group's file
xpin_in rfin in_port die rf_pin
xpin_out rfout out_port die rf_pin

xdut rfin rfout iref vdd vss1 vss2 driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the band in 10 MHz steps, and the stability sweep
sp lin $&band_points $&band_low $&band_high
let Rbase = 50
wrs2p band.s2p
sp dec 50 $&wide_low $&wide_high
let Rbase = 50
wrs2p wide.s2p

* Kick from the operating point, as in the power bench: 100 ps, 0.2 V open circuit behind the
* port's 50 ohm, with a 10 ps step so that a mode up to 10 GHz is not damped numerically
alterparam kick = 0.2
reset
save v(out_port) v(vdd) v(xdut.ld1) v(xdut.ld2) v(xdut.xcore.g1) v(xdut.xcore.g2)
tran 10p 101n 0 10p
linearize v(out_port) v(xdut.ld1) v(xdut.ld2) v(xdut.xcore.g1) v(xdut.xcore.g2) v(vdd)
let out = v(out_port)
let d1 = v(xdut.ld1)
let d2 = v(xdut.ld2)
let g1 = v(xdut.xcore.g1)
let g2 = v(xdut.xcore.g2)
let supply = v(vdd)
wrdata kick.txt out d1 d2 g1 g2 supply
.endc

.end
