* chroma-span driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* L1 tunes out D1's capacitance (M1's drain, Cc's bottom plate and stage 2's input)
xl1 vdd1 ld1 inductor l=5.5n
* L2 feeds D2 and tunes out its capacitance. 7 nH gave the highest S21 at ss_hot with the
* package's supply branch in place (6 and 8 nH were 0.1 dB lower).
xl2 vdd ld2 inductor l=7n
* series arm of the output match
xlm ld2 lm inductor l=2.7n
.ends driver
