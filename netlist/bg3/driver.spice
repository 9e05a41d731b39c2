* chroma-span band-group-3 driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* L1 tunes out D1's capacitance (M1's drain, Cc's bottom plate and stage 2's input). Band group
* 1's 5.5 nH scaled by the square of the centre ratio gives 1.7 nH. 2 nH was kept untuned,
* since S21 is flat within 0.4 dB in each band at every corner.
xl1 vdd1 ld1 inductor l=2n
* L2 feeds D2 and tunes out its capacitance. Scaling would give 2.2 nH, but its DC drop comes out
* of M3's room at ff_hot, so it is 1.2 nH: 5.4 ohm, about 80 mV at tt.
xl2 vdd ld2 inductor l=1.2n
* series arm of the output match
xlm ld2 lm inductor l=1.5n
.ends driver
