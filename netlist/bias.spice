* chroma-span bias block

* Each replica carries a degeneration resistor scaled from its RF device's, so the mirror
* ratio holds with the RF sources lifted by Rs1 and Rs2. They are drawn at l = 0.51 like Rs1 and
* Rs2, the shortest body that Magic's rules accept, and widened to keep their values.

* Diffusion areas and perimeters assume 0.29 um long source and drain strips,
* shared between neighbouring fingers, with the gate edge counted in the
* perimeter. An even finger count puts the drain on the inner strips.

* Each replica is drawn with a dummy finger at both ends of its diffusion, like its RF device,
* so the stress on its active fingers matches. LVS drops the shorted dummies.

* The mirror devices are sized for about 1.6 % sigma on each replica current
* (1.8 % at ss, -40 C) from Vth mismatch. The replicas themselves are small,
* so their own mismatch to M1 and M2 is larger and is not covered here.

.subckt bias iref vb1 vb2 vdd vss

* reference diode
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 50 uA, 40 um2 for matching

* mirror to the M1 replica
xsink1 pmirror1 iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 1:1 copy of the reference
xpdiode1 pmirror1 pmirror1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 50 uA, wide to hold VSG under 1.3 V
* M1 sits at 1.35 V against its replica's 0.94 V, and DIBL lifts it about 11 % above the
* finger ratio, so 225 uA sets M1 near 5.0 mA in the driver.
xpsource1 replica1 pmirror1 vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=36
+ ad=26.1 as=27.55 pd=190.44 ps=201.02  $ 1:4.5 of the diode, 225 uA
xreplica1 replica1 replica1 rsource1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
+ ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 1:20 slice of M1, 37 uA/um
* The third finger ends on a drain, so the right-hand dummy shares that stripe. Its far side and
* gate go to the source, as every other dummy's do, which leaves it an off device here.
xreplica1_end replica1 rsource1 rsource1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58
xrdegen1 rsource1 vss vss sky130_fd_pr__res_high_po w=3.02 l=0.51  $ 190 ohm, 20 times Rs1
xrb1 replica1 vb1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5  $ 5 kohm, about 70 ns with Cin and Cf1 at G1
xfilter1 replica1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

* mirror to the M2 replica
xsink2 pmirror2 iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 1:1 copy of the reference
xpdiode2 pmirror2 pmirror2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 50 uA, wide to hold VSG under 1.3 V
xpsource2 replica2 pmirror2 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=64
+ ad=46.4 as=47.85 pd=338.56 ps=349.14  $ 1:8 of the diode, 400 uA
xreplica2 replica2 replica2 rsource2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 1:25 slice of M2, 50 uA/um
xrdegen2 rsource2 vss vss sky130_fd_pr__res_high_po w=4.53 l=0.51  $ 128 ohm, 25 times Rs2
xrb2 replica2 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5  $ 5 kohm, about 60 ns with Cc and Cf2 at G2
xfilter2 replica2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

.ends bias
