* chroma-span band-group-3 driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* L1 tunes out D1's capacitance (M1's drain, Cc's bottom plate and stage 2's input)
xl1 vdd1 ld1 inductor l=2n
* L2 feeds D2 and tunes out its capacitance. 1.2 nH drops 5.4 ohm, about 80 mV at tt.
xl2 vdd ld2 inductor l=1.2n
* series arm of the output match
xlm ld2 lm inductor l=1.5n
.ends driver
