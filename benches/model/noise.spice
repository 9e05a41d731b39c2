* chroma-span model bench: output noise over the band and an octave either side

* the corner's models, the band group and the driver around the core, from the configuration
.include header.spice
.include cells.spice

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
* The sweep spans the S21 fit's range in steps of a twentieth of the band (79.2 MHz). Half the
* low edge is a whole number of band widths (one in band group 1, two in band group 3), so both
* band edges land on the grid.
let fit_low = band_low/2
let fit_high = 2*band_high
let noise_step = (band_high - band_low)/20
let noise_points = nint((fit_high - fit_low)/noise_step) + 1
noise v(rfout) vsrc lin $&noise_points $&fit_low $&fit_high
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.txt onoise inoise
.endc

.end
