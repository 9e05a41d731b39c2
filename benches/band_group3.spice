* chroma-span band group 3: bands 7 to 9, 6.336 to 7.920 GHz

.param band_low=6.336e9 band_high=7.92e9 band_points=159
.param centre1=6.6e9 centre2=7.128e9 centre3=7.656e9 tone=7.128e9
.param wide_low=0.1e9 wide_high=40e9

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

* RF pin of the integration model. Until the core is drawn, each pin meets its port directly
* through a 0 V source.
.subckt rf_pin pin port die
vpin pin port 0
.ends rf_pin
