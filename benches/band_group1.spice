* chroma-span band group 1: bands 1 to 3, 3.168 to 4.752 GHz

.param band_low=3.168e9 band_high=4.752e9 band_points=159
.param centre1=3.432e9 centre2=3.96e9 centre3=4.488e9 tone=3.96e9
.param wide_low=0.1e9 wide_high=20e9

* the same values as vectors for .control
.csparam band_low=band_low
.csparam band_high=band_high
.csparam band_points=band_points
.csparam centre1=centre1
.csparam centre2=centre2
.csparam centre3=centre3
.csparam tone=tone
.csparam wide_low=wide_low
.csparam wide_high=wide_high

* RF pin of the integration model: a 150 fF pad from the core's pin to the die ground and a
* 0.8 nH bond with 0.1 ohm from the pad to the port
.subckt rf_pin pin port die
cpad pin die 150f
lbond pin bond_mid 0.8n
rbond bond_mid port 0.1
.ends rf_pin
