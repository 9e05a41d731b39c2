* chroma-span output compression at the centre of the band group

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

.save v(rfout) v(xdut.ld1) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.casc)
+ v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.ld2) v(xdut.xcore.g3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 14 steps: -30, -26, -22, -18 and -16 dBm, then 1 dB steps from -14 dBm up to the largest
* allowed input of -6 dBm. Every corner's gain crosses 1 dB of compression between -12 and -8 dBm
* of input, and no figure reads a step past -6 dBm, so the sweep stops there. A design whose P1dB
* input moves past -6 dBm fails op1db with "the sweep stops short of compression" and needs the
* sweep extended. Each step runs 30 cycles at 40 points a cycle: 1,200 output points and at most
* about 2,400 time steps.
* The tone pulls G2 down by about 15 mV through Cc, and Rb2 brings it back only over 100 to
* 250 ns, so each 30-cycle run reads the fast-envelope compression that an OFDM signal sees,
* about 1 dB below the steady CW figure.
let period = 1/tone
let tstep = period/40
let tstop = 30*period
echo "index pin_dbm freq_hz" > steps.txt
let index = 0
let pin = -30
while pin < -5.5
  let amp = sqrt(8*50*1e-3*10^(pin/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rfout) v(xdut.ld1) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.casc) v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.ld2) v(xdut.xcore.g3)
  * node voltages against vss1, the ground of every body
  let out = v(rfout)
  let ld1 = v(xdut.ld1)
  let g1 = v(xdut.xcore.g1)
  let s1 = v(xdut.xcore.s1)
  let casc = v(xdut.xcore.casc)
  let g2 = v(xdut.xcore.g2)
  let s2 = v(xdut.xcore.s2)
  let ld2 = v(xdut.ld2)
  let g3 = v(xdut.xcore.g3)
  wrdata comp_{$&index}.txt out ld1 g1 s1 casc g2 s2 ld2 g3
  echo "$&index $&pin $&tone" >> steps.txt
  let index = index + 1
  let pin = pin + 1
  if pin < -14.5
    let pin = pin + 1
  end
  if pin < -18.5
    let pin = pin + 2
  end
end
.endc

.end
