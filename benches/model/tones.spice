* chroma-span model bench: single-tone steps at the centre of the band group

* the corner's models, the band group and the driver around the core, from the configuration
.include header.spice
.include cells.spice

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
set wr_singlescale
set wr_vecnames

* 33 steps from -30 to +2 dBm available, 30 cycles each at 40 points a cycle. As in the
* compression bench, G2 has only begun to recover from the tone's pull through Cc when each
* run ends, so the curves are the fast-envelope ones that an OFDM signal sees.
let period = 1/tone
let tstep = period/40
let tstop = 30*period
echo "index pin_dbm freq_hz" > steps.txt
let index = 0
let pin = -30
while pin < 2.5
  let amp = sqrt(8*50*1e-3*10^(pin/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rfout)
  let out = v(rfout)
  wrdata tone_{$&index}.txt out
  echo "$&index $&pin $&tone" >> steps.txt
  let index = index + 1
  let pin = pin + 1
end
.endc

.end
