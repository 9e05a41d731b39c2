* chroma-span driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* Values picked from sparam sweeps on the extracted core at all five corners (build/wt_layout_sw_*).
* The ripple within each band is set by the slope of S21 in band 3 at ss_cold, which none of
* the three moves below about 1.0 dB.

* L1 tunes out the interstage node: M1's drain, Cc's top plate, and through Cc stage 2's input
* with the bottom plates of Cc and Cf2. 5 nH put the worst ripple at 1.07 dB (ss_cold); 4.5 nH
* cost 0.6 dB of S11 at every corner, and 5.5 nH 0.04 dB more ripple.
xl1 vdd1 ld1 inductor l=5n
* L2 feeds D2 and tunes out its capacitance. 5 nH took 0.4 dB off the ss_cold ripple against
* 7 nH, for 0.8 dB of S22 at ss_hot.
xl2 vdd ld2 inductor l=5n
* series arm of the output match
* 2.2 nH held S22 at -5.7 dB (ss_hot) with 0.1 dB more ripple than 1.8 nH; 2.7 nH bought
* 0.5 dB of S22 for 0.2 dB more ripple.
xlm ld2 lm inductor l=2.2n
.ends driver
