* chroma-span band-group-3 core: both gain stages, bias, coupling, match and decoupling capacitors
* The inductors L1, L2 and Lm stay outside the core and land on ld1, ld2 and lm. vss1 carries
* stage 1, the bias, Cdec1 and the substrate, vss2 stage 2's sources, Cm, the decoupling and
* M3's gate return. The coupling, feedback and decoupling capacitors keep band group 1's
* reactances at twice the frequency.
.subckt core rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2

* input coupling, 3 pF: 8.4 ohm at 6.336 GHz
xcin g1 rfin cap_cmim w=45u l=45u

* stage 1 and its supply filter
xstage1 g1 ld1 vss1 s1 stage1
* Two 19.4 ohm legs give 9.7 ohm, which isolates stage 1's supply for 0.11 V at tt. At 1.08 V
* there is no room for band group 1's larger drop, and at 1.32 V M1 stays well under its rating.
xr1s_a vdd vdd1 vss1 rppd w=10u l=0.5u
xr1s_b vdd vdd1 vss1 rppd w=10u l=0.5u
* 3 pF: the AC ground of L1
xcdec1 vdd1 vss1 cap_cmim w=45u l=45u

* interstage coupling, 2.5 pF
xcc g2 ld1 cap_cmim w=41u l=41u

* stage 2
xstage2 g2 ld2 g3 vss2 vss1 casc s2 stage2

* cascode gate
* M3's gate returns to vss2 through its own 3 pF. 740 ohm from vdd puts the corner near 70 MHz.
xrg3 vdd g3 vss1 rppd w=1u l=2.6u
xcg3 g3 vss2 cap_cmim w=45u l=45u

* vdd decoupling to vss2
* 15 pF is 1.5 ohm in band. With the package's 1.3 nH it resonates near 1.1 GHz at about 9 ohm,
* so two of the five squares sit behind 8.8 ohm to damp it.
xcdec_a vdd vss2 cap_cmim w=45u l=45u
xcdec_b vdd vss2 cap_cmim w=45u l=45u
xcdec_c vdd vss2 cap_cmim w=45u l=45u
xcdec_d damp vss2 cap_cmim w=45u l=45u
xcdec_e damp vss2 cap_cmim w=45u l=45u
xrdamp vdd damp vss1 rppd w=22u l=0.5u

* output L-match, shunt C at D2 and series Lm outside
* 0.28 pF with Lm = 1.5 nH, band group 1's match scaled by the ratio of the band centres.
* 6.5 ohm in series with Cm lowers the match's Q, as in band group 1.
xcm ld2 cm cap_cmim w=13.7u l=13.7u
xrcm cm vss2 vss1 rppd w=30u l=0.5u
* output snubber, 48 ohm and 50 fF
xrsnub lm snub vss1 rppd w=4u l=0.5u
xcsnub snub vss2 cap_cmim w=5.8u l=5.8u

* output coupling, 3 pF
xcout lm rfout cap_cmim w=45u l=45u

* bias
xbias iref g1 g2 vdd vss1 bias

.ends core
