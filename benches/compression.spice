* chroma-span output compression at the centre of the band group

* The band group, the driver and its inductors come from the configuration's [spice] include.
* This copy of the driver only shows signoff which cells the deck reaches. The configuration's
* copy is read first, and ngspice keeps the first definition of a subcircuit.
.include ../netlist/driver.spice

.param amp=0.01

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* 50 ohm source and load
vsrc src 0 dc 0 sin(0 {amp} {tone})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout iref vdd 0 0 driver

.save v(rfout) v(xdut.ld1) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.ld2)
+ v(xdut.xcore.casc) v(xdut.xcore.g3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 31 steps from -30 to 0 dBm. Each runs 30 cycles at 40 points a cycle: 1,200 output points
* and at most about 2,400 time steps.
* The bias nodes settle over tens of ns, so they stay at their idle value through each run and
* the figure is the fast-envelope compression that an OFDM signal sees.
let period = 1/tone
let tstep = period/40
let tstop = 30*period
echo "index pin_dbm freq_hz" > steps.txt
let index = 0
let pin = -30
while pin < 0.5
  let amp = sqrt(8*50*1e-3*10^(pin/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rfout) v(xdut.ld1) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.ld2) v(xdut.xcore.casc) v(xdut.xcore.g3)
  let out = v(rfout)
  let vds1 = v(xdut.ld1)
  let vdg1 = v(xdut.ld1) - v(xdut.xcore.g1)
  let vds2 = v(xdut.xcore.casc)
  let vdg2 = v(xdut.xcore.casc) - v(xdut.xcore.g2)
  let vds3 = v(xdut.ld2) - v(xdut.xcore.casc)
  let vdg3 = v(xdut.ld2) - v(xdut.xcore.g3)
  wrdata comp_{$&index}.txt out vds1 vdg1 vds2 vdg2 vds3 vdg3
  echo "$&index $&pin $&tone" >> steps.txt
  let index = index + 1
  let pin = pin + 1
end
.endc

.end
