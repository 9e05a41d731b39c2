* chroma-span whole driver, one tone at each band centre

.include ../netlist/driver.spice

* -25 dBm available from 50 ohm: 35.6 mV open-circuit amplitude
.param amp=35.566e-3 ftone=centre1

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* 50 ohm source and load
vsrc src 0 dc 0 sin(0 {amp} {ftone})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout iref vdd 0 0 driver

.save v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each tone runs alone, because three tones together put third-order products on the
* measured bins (in band group 1, 3.432 + 4.488 - 3.960 = 3.960 GHz).
compose tones values $&centre1 $&centre2 $&centre3
echo "index freq_hz pin_dbm" > tones.txt
let index = 0
while index < 3
  let ftone = tones[index]
  let tstep = 1/(ftone*40)
  let tstop = 30/ftone
  alterparam ftone = $&ftone
  reset
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rfout)
  let out = v(rfout)
  wrdata tone_{$&index}.txt out
  echo "$&index $&ftone -25" >> tones.txt
  let index = index + 1
end
.endc

.end
