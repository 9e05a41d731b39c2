* chroma-span driver: the core with its three lumped inductors
.subckt driver rfin rfout iref vdd vss1 vss2
xcore rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2 core

* The values come from sparam sweeps on the extracted core at all five corners (signoff sim,
* --samples 0), swept together with Rf2 and Cm and with 0.1 and 0.05 ohm of source metal in
* series with Rs1 and Rs2, then checked on the drawn core with its own metal figures. S22 is
* worst at 3.168 GHz at ss_hot and the ripple within a band at ss_cold, and L2, Lm and Cm trade
* the one against the other.

* L1 tunes out the interstage node: M1's drain and Cc's top plate, and through Cc stage 2's
* input with the bottom plates of Cc and Cf2. 4.5 nH took S11 to -6.7 dB at ss_cold, and 5.5 or
* 6 nH gave up 0.25 to 0.5 dB of S22 and 0.1 to 0.15 dB of S21 at ss_hot.
xl1 vdd1 ld1 inductor l=5n
* L2 feeds D2 and tunes out its capacitance. From 10 to 12 nH each nH bought about 0.3 dB of S22
* at ss_hot and a little S21, for 0.05 dB of ripple. Its 30 ohm puts D2 0.28 V below vdd, which
* leaves M3 0.68 V of VDS at ff_hot, so it was taken no further.
xl2 vdd ld2 inductor l=12n
* series arm of the output match
* 3.3 nH gives S22 of -8.37 dB (ss_hot) with Rf2 at l = 5.4. Around 3.2 nH with Rf2 at l = 5.25,
* 3.0 nH gave back 0.25 dB of S22 and 3.4 nH took the ss_cold ripple to 1.07 dB.
xlm ld2 lm inductor l=3.3n
.ends driver
