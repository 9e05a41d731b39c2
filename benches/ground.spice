* chroma-span ground tolerance: one common inductance from the joined grounds to board ground

.include ../netlist/driver.spice

* The supply branch of the integration model stays. With an ideal supply the decoupling and the
* ground inductance form a tank, and the sweep would describe that tank, not the driver.
vboard board 0 {vdd}
lsupply board supply_mid 1n
rsupply supply_mid vdd 0.2
iref board iref 50u

* vss1 and vss2 joined, one inductance to board ground, swept below
lground joined 0 5p

* both ports on board ground, straight at the core's pins: the pads and bonds of the RF pins
* are left out, so this is a stress case and not the supported connection
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout iref vdd joined joined driver

.control
set num_threads=1

* 5 pH steps up to 300 pH, three times the stretch aim
echo "index inductance_h" > ground.txt
let index = 0
let inductance = 5e-12
while inductance < 300.5e-12
  alter lground = $&inductance
  sp dec 50 $&wide_low $&wide_high
  let Rbase = 50
  wrs2p ground_{$&index}.s2p
  echo "$&index $&inductance" >> ground.txt
  let index = index + 1
  let inductance = inductance + 5e-12
end
.endc

.end
