* Stage 2: cascode with series R-C shunt feedback
.subckt stage2 g d vdd vss sub

* input device
* 100 fingers of 2 um at 9.3 mA: 47 uA/um, gm/ID 7.2 S/A, fT 42 GHz, gm about 67 mS.
* High current density buys output swing, since class A sets P1dB by the drain current.
xm2 casc g vss sub sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58

* cascode, gate at VDD
* Same size as M2. Its VDS is its own VGS (about 1.0 V with body effect), which sets the trough room at D2.
xm3 d vdd casc sub sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58

* feedback, sets the output match
* 827 ohm at typical (head 115 + body 712)
xrf2 g fb sub sky130_fd_pr__res_high_po w=2.85 l=6
* 6 pF, blocks VDD at D2 from the gate bias
xcf2 fb d sky130_fd_pr__cap_mim_m3_1 w=54 l=54

.ends stage2
