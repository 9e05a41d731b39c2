* chroma-span core: both gain stages, bias, coupling, match and decoupling capacitors
* The inductors L1, L2 and Lm stay outside the core and land on ld1, ld2 and lm. vss1 carries
* stage 1, the bias, Cdec1 and the substrate, vss2 stage 2's sources, Cm, the decoupling and
* M3's gate return.
.subckt core rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2

* input coupling
* 6 pF, 8 ohm at 3.168 GHz. Its bottom plate sits on rfin, where 50 ohm swamps it.
xcin g1 rfin sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* stage 1
xstage1 g1 ld1 vss1 s1 stage1

* stage 1 supply drop
* Four 305 ohm legs give 76 ohm, so M1's drain idles near 1.35 V (1.44 V VDS at ff_cold). Its
* swing on top of that sets the largest allowed input of -6 dBm.
xr1s_a vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_b vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_c vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_d vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
* AC ground of L1, 6 pF
xcdec1 vdd1 vss1 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* interstage coupling
* 5 pF against stage 2's 0.4 pF input. The bottom plate goes on g2, where stage 2's shunt
* feedback keeps the impedance lower than at M1's drain. At RF the 8 ohm of Cc ties both sides
* together, so this plate and Cf2's load the interstage node, and L1 is tuned with them.
xcc ld1 g2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* stage 2
xstage2 g2 ld2 g3 vss2 vss1 casc s2 stage2

* cascode gate
* 740 ohm and 6 pF put the corner near 36 MHz. The capacitor returns to vss2, so M3's gate
* current stays off the package's supply inductance.
xrg3 vdd g3 vss1 sky130_fd_pr__res_high_po w=1.41 l=2
xcg3 g3 vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* vdd decoupling to vss2
* 30 pF holds vdd at AC ground against the package's 1.3 nH in band. The pair resonates near
* 0.8 GHz, so two of the five squares sit behind 6.5 ohm to damp it.
xcdec_a vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_b vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_c vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_d damp vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcdec_e damp vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* Three 19.6 ohm legs. l = 0.51 is the shortest body that passes Magic's rules, so each leg is
* widened to keep its value.
xrdamp_a vdd damp vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrdamp_b vdd damp vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrdamp_c vdd damp vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51

* output L-match, shunt Cm at D2 and series Lm outside
* 0.35 pF steps the 50 ohm port up towards D2. A 14 um square took S22 to -9.4 dB at ss_hot but
* the ss_cold ripple to 1.29 dB and S21 at ss_hot to 10.5 dB.
xcm ld2 cm sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* 6.5 ohm lowers the match's Q, which keeps K up at ff_cold.
xrcm_a cm vss2 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrcm_b cm vss2 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51
xrcm_c cm vss2 vss1 sky130_fd_pr__res_high_po w=30.16 l=0.51

* output snubber
* Past the band Lm isolates D2, so without this the output looks almost lossless near 20 GHz.
* 49 ohm and 0.1 pF load it there and cost little in band.
xrsnub lm snub vss1 sky130_fd_pr__res_high_po w=12.07 l=0.51
xcsnub snub vss2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output coupling, 6 pF
xcout lm rfout sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* bias
xbias iref g1 g2 vdd vss1 bias

.ends core
