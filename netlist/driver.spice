* chroma-span driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* The values come from sparam sweeps on the extracted core at all five corners (signoff sim,
* --samples 0). The ripple within each band is set by S21's slope in band 3 at ss_cold, which
* none of the three brought below 1.0 dB.

* L1 tunes out the interstage node: M1's drain and Cc's top plate, and through Cc stage 2's
* input with the bottom plates of Cc and Cf2. At 5 nH the worst ripple is 1.07 dB (ss_cold).
* 4.5 nH took 0.06 dB off it for 0.6 to 0.9 dB of S11, and 5.5 nH added 0.03 dB.
xl1 vdd1 ld1 inductor l=5n
* L2 feeds D2 and tunes out its capacitance. 5 nH took 0.16 dB off the ss_cold ripple against
* 7 nH, for 0.4 dB of S22 at ss_hot.
xl2 vdd ld2 inductor l=5n
* series arm of the output match
* 2.2 nH holds S22 at -5.7 dB (ss_hot). 1.8 nH took 0.06 dB off the worst ripple for 0.2 dB of
* S22, and 2.7 nH bought 0.2 dB of S22 for 0.2 dB more ripple.
xlm ld2 lm inductor l=2.2n
.ends driver
