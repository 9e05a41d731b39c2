* chroma-span core: both gain stages, bias, coupling and match capacitors
* The inductors L1, L2 and Lm stay outside the core and land on ld1, ld2 and lm.
.subckt core rfin rfout ld1 vdd1 ld2 lm iref vdd vss1 vss2

* input coupling, 6 pF: 8 ohm at 3.168 GHz
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* stage 1 and its supply drop
xstage1 g1 ld1 vss1 stage1
* Four 305 ohm legs in parallel give 76 ohm. At 4.4 mA they drop 0.34 V, so M1's drain stays
* under 1.95 V at 1.98 V.
xr1s_a vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_b vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_c vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
xr1s_d vdd vdd1 vss1 sky130_fd_pr__res_high_po w=5.73 l=4.1
* 6 pF: the AC ground of L1
xcdec1 vdd1 vss1 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* interstage coupling, 5 pF against stage 2's 0.4 pF input
xcc ld1 g2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* stage 2
xstage2 g2 ld2 vdd vss2 vss1 stage2
* VDD decoupling at the cascode gate, 6 pF
xcdec vdd vss2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* output L-match, shunt C at D2 and series Lm outside
* 0.5 pF with Lm = 1.5 nH steps the 50 ohm port up to about 65 - j20 ohm at D2 at 3.96 GHz
* (hand calculation, L2 and device capacitance left out).
xcm ld2 vss2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* output coupling, 6 pF
xcout lm rfout sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* bias
xbias iref g1 g2 vdd vss1 bias

* estimated wire loads, removed once the core is drawn
cw_g1 g1 vss1 20f
cw_d1 ld1 vss1 20f
cw_g2 g2 vss1 20f
cw_d2 ld2 vss1 30f
cw_lm lm vss1 15f

.ends core
