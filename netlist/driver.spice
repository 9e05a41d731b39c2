* chroma-span driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* L1 resonates D1 near 3.4 GHz
xl1 vdd1 ld1 inductor l=6.5n
* L2 feeds D2 and tunes out its capacitance
xl2 vdd ld2 inductor l=8n
* series arm of the output match
xlm ld2 lm inductor l=1.5n
.ends driver
