* chroma-span steady CW compression at the centre of the band group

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

.save v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each step holds the tone for 1 us, so the gate shift that the tone causes through Cc (100 to
* 250 ns) has settled. Only the last 120 ns are kept, which hold the two windows that the post
* script compares, 100 ns apart.
let period = 1/tone
let tstep = period/40
let tstop = 1u
let tstart = tstop - 120n

* 4 dB steps in the small-signal range, 1 dB steps from -14 dBm where the output compresses
echo "index pin_dbm freq_hz stop_s" > steps.txt
let index = 0
let pin = -30
while pin < -1.5
  let amp = sqrt(8*50*1e-3*10^(pin/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(rfout)
  let out = v(rfout)
  wrdata cw_{$&index}.txt out
  echo "$&index $&pin $&tone $&tstop" >> steps.txt
  let index = index + 1
  if pin < -14.5
    let pin = pin + 4
  else
    let pin = pin + 1
  end
end
.endc

.end
