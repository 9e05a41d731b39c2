* Stage 2: cascode with series R-C shunt feedback and source degeneration
.subckt stage2 g d vdd vss sub casc source

* Sources return on vss (the metal-only vss2 pin), bodies sit on sub (vss1, the substrate).
* casc and source are ports only so that benches can probe M2's drain and source by the same
* names on the schematic and on the extraction.

* input device
* 100 fingers of 2 um at 9.4 mA: 47 uA/um, gm about 67 mS (gm/ID 7.1 S/A), fT near 42 GHz.
* High current density buys output swing, since class A sets P1dB by the drain current.
xm2 casc g source sub sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58

* source degeneration
* Four 19.6 ohm legs give 4.9 ohm (gm Rs about 0.33, 46 mV of headroom). Each leg is drawn at
* l = 0.51, the shortest body that Magic's rules accept, and widened to keep its value.
xrs2_a source vss sub sky130_fd_pr__res_high_po w=30.16 l=0.51
xrs2_b source vss sub sky130_fd_pr__res_high_po w=30.16 l=0.51
xrs2_c source vss sub sky130_fd_pr__res_high_po w=30.16 l=0.51
xrs2_d source vss sub sky130_fd_pr__res_high_po w=30.16 l=0.51

* cascode
* Same size as M2. Its gate sits at vdd through the core's RC, and D2 sits one L2 drop below
* vdd (30 ohm of a 12 nH L2 at 9.4 mA, 0.28 V), so VDS3 is VGS3 less that drop. That sets the
* trough room at D2.
xm3 d vdd casc sub sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58

* feedback, sets the output match
* The capacitor sits at the gate with its bottom plate on g, away from D2.
* 6 pF, blocks VDD at D2 from the gate bias
xcf2 fb g sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* About 750 ohm at typical (head 115 + body 635). Shortened from l = 8 to lower the output
* resistance at D2 for S22. With L2 and the match re-centred it costs 0.2 dB of S21 at ss_hot.
* l = 5.4 rather than 5.25 adds 0.06 dB, which holds S21 at ss_hot at 10.75 dB with the drawn
* source and ground metal in series.
xrf2 fb d sub sky130_fd_pr__res_high_po w=2.85 l=5.4

.ends stage2
