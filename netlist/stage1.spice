* Stage 1: common source with series R-C shunt feedback and source degeneration
.subckt stage1 g d vss source

* input device
* 60 fingers of 2 um at 5.0 mA: 42 uA/um, gm about 40 mS (gm/ID 8.0 S/A), fT near 38 GHz.
* The replica in the bias block is a 3-finger slice of it.
* Diffusion per finger 2 um x 0.29 um, inner regions shared. The layout adds a dummy finger
* at each end, shorted to the source, which LVS drops.
xm1 d g source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=60
+ ad=17.4 as=17.98 pd=137.4 ps=141.98

* source degeneration
* Two 19.6 ohm legs give 9.8 ohm, so gm Rs is about 0.4 and the stage's gm falls to 29 mS.
* The hot corners lose 20 % of gm at constant current, and the degeneration takes part of that
* out of the gain. Each leg is drawn at l = 0.51, the shortest body that Magic's rules accept,
* and widened to keep its value.
xrs1_a source vss vss sky130_fd_pr__res_high_po w=30.16 l=0.51
xrs1_b source vss vss sky130_fd_pr__res_high_po w=30.16 l=0.51

* feedback, Rin = Rf1/(1 + Av1)
* The capacitor sits at the gate with its bottom plate on g, so its plate (about 46 fF from
* Magic's tech file) loads the matched input rather than D1.
* 6 pF: 8 ohm at 3.168 GHz, small beside Rf1
xcf1 fb g sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* 285 ohm at typical (head 115 + body 170) against Av1 of 2.2 to 2.4 in band
xrf1 fb d vss sky130_fd_pr__res_high_po w=2.85 l=1.25

.ends stage1
