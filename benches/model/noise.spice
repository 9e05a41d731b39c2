* chroma-span model bench: output noise from 1.584 to 9.504 GHz

.include header.spice
.include cells.spice
.include netlist/inductor.spice
.include netlist/driver.spice

* KLU gives wrong .noise results, so this deck runs on the sparse solver
.option sparse

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Both terminations are noiseless, so onoise is what the driver itself adds at its output and
* inoise is that noise referred to the source's open-circuit voltage.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

xdut rfin rfout iref vdd 0 0 driver

.control
set wr_singlescale
set wr_vecnames
* 79.2 MHz steps put both band-group edges on the grid
noise v(rfout) vsrc lin 101 1.584e9 9.504e9
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.txt onoise inoise
.endc

.end
