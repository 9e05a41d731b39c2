* chroma-span core: both gain stages, bias, coupling, match and decoupling capacitors
* The inductors L1, L2 and Lm stay outside the core and land on ld1, ld2 and lm. vss1 carries
* stage 1, the bias, Cdec1 and the substrate, vss2 stage 2's sources, Cm, the decoupling and
* M3's gate return.
.subckt core rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2

* input coupling, 6 pF: 8 ohm at 3.168 GHz
xcin g1 rfin sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* stage 1 and its supply drop
xstage1 g1 ld1 vss1 s1 stage1
* Four 305 ohm legs in parallel give 76 ohm. At 5 mA they drop 0.38 V, and with L1's DC drop
* M1's drain idles at 1.35 V at tt and 1.46 V at ff_cold, under the 1.95 V rating.
xr1s_a vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_b vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_c vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_d vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
* 6 pF: the AC ground of L1
xcdec1 vdd1 vss1 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* interstage coupling, 5 pF against stage 2's 0.4 pF input
xcc ld1 g2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* stage 2
xstage2 g2 ld2 g3 vss2 vss1 casc s2 stage2

* cascode gate
* M3's gate returns to vss2 through its own 6 pF, so its RF current never flows through the
* package's supply inductance. 740 ohm from vdd puts the corner near 36 MHz.
xrg3 vdd g3 vss1 sky130_fd_pr__res_high_po w=1.41 l=2
xcg3 g3 vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* vdd decoupling to vss2
* 30 pF keeps vdd an AC ground against the package's 1.3 nH in band. With that inductance it
* resonates near 0.8 GHz at about 6.6 ohm, so two of the five squares sit behind 6.5 ohm to
* damp it.
xcdec_a vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_b vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_c vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_d damp vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_e damp vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* The l = 0.51 resistors here are the shortest res_high_po that passes Magic's rules (a 0.35 um
* body), each widened to keep the value it had at l = 0.5.
xrdamp_a vdd damp vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrdamp_b vdd damp vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrdamp_c vdd damp vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51

* output L-match, shunt C at D2 and series Lm outside
* 0.5 pF with Lm = 2.7 nH steps the 50 ohm port up to about 92 - j26 ohm at D2 at 3.96 GHz
* (hand calculation with the snubber, L2 and device capacitance left out). Lm was re-centred
* with estimated bottom-plate and wire loads, which the extracted layout now replaces.
* The 6.5 ohm in series with Cm lowers the Q of the match. Without it K falls from 3.16 to
* 2.63 at ff_cold and S22 rises by 0.5 to 1.2 dB (scratch sparam runs on the schematic). It
* adds no loss near 20 GHz, where Lm
* isolates D2 from the port, so the snubber below does that.
xcm ld2 cm sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xrcm_a cm vss2 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrcm_b cm vss2 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrcm_c cm vss2 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
* output snubber
* Past the band Lm isolates D2, so without this the output port looks almost lossless near
* 20 GHz (abs(S22) -0.1 dB, mu 1.01). 49 ohm and 0.1 pF take it to -2.6 to -4.3 dB and mu 1.35
* to 1.64 over the corners, for 0.1 to 0.2 dB of S21 in band.
xrsnub lm snub vss1 sky130_fd_pr__res_high_po w=12.07 l=0.51
xcsnub snub vss2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output coupling, 6 pF
xcout lm rfout sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* bias
xbias iref g1 g2 vdd vss1 bias

.ends core
