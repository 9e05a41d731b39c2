* chroma-span model bench: small-signal gain from a -25 dBm tone at the centre of the band group

* the corner's models, the band group and the driver around the core, from the configuration
.include header.spice
.include cells.spice

* -25 dBm available from 50 ohm: sqrt(8 x 50 x 3.162 uW) = 35.57 mV open circuit
.param amp=35.566e-3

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

* 30 cycles at 40 points a cycle, the last 70 % read, as in each step of the tones deck. Twice
* as many cycles moved the gain by less than 0.001 dB.
let period = 1/tone
let tstep = period/40
let tstop = 30*period
tran $&tstep $&tstop 0 $&tstep
linearize v(rfout)
let out = v(rfout)
wrdata gain.txt out
echo "index pin_dbm freq_hz" > gain_steps.txt
echo "0 -25 $&tone" >> gain_steps.txt
.endc

.end
